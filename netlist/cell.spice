.subckt hembi_cell bl wl vss
* ACCESS
xaccess bl wl storage vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one narrow finger: L 0.5 sets the off current for 100 us retention at ff 70 C, and the small gate keeps its channel charge well under the 6 fC signal

* STORAGE
xstore storage vss sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02 $ 20 fF
.ends
