.subckt hembi_refcell blr dwl drst vss wref=2.3
* HALF CELL
xaccess blr dwl storage vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same device as the cell, so its channel charge on the wordline edge is common mode
xstore storage vss sky130_fd_pr__cap_mim_m3_1 w={wref} l={wref} $ 13 fF: half the zero signal once the channel charge is taken off both sides
xreset storage drst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* BITLINE DUMMY LOAD
xdummy blr vss vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.5 ad=1.95 as=1.95 pd=22.7 ps=22.7 $ drains of the 16 cells on the bitline
.ends
