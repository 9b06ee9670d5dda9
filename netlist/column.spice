.subckt hembi_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl drst pre_n vclamp sen sae bpulse wde blrst wsel din d db vdd vddb vss
* ARRAY
xcell0 bl wl0 vss hembi_cell
xcell1 bl wl1 vss hembi_cell
xcell2 bl wl2 vss hembi_cell
xcell3 bl wl3 vss hembi_cell
xcell4 bl wl4 vss hembi_cell
xcell5 bl wl5 vss hembi_cell
xcell6 bl wl6 vss hembi_cell
xcell7 bl wl7 vss hembi_cell
xcell8 bl wl8 vss hembi_cell
xcell9 bl wl9 vss hembi_cell
xcell10 bl wl10 vss hembi_cell
xcell11 bl wl11 vss hembi_cell
xcell12 bl wl12 vss hembi_cell
xcell13 bl wl13 vss hembi_cell
xcell14 bl wl14 vss hembi_cell
xcell15 bl wl15 vss hembi_cell

* REFERENCE LINE
xref blr dwl drst vss hembi_refcell
xrefreset blr blrst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SENSE
xsa bl blr d db body vclamp sen sae vdd vss hembi_sa
xpre d db pre_n vdd hembi_pre
xbody body bpulse vddb vss hembi_bodydrv

* DATA SELECT
xselp wsel_n wsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xseln wsel_n wsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoip1 upper wsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoip2 upper din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoip3 data wsel_n upper vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoip4 data d upper vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoin1 data wsel lower1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoin2 lower1 din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoin3 data wsel_n lower2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoin4 lower2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbalancep vdd db vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ gate loads on db to match the select's on d
xbalancen vss db vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WRITE
xwrite bl data wde blrst vdd vss hembi_wdrv

* WIRE ESTIMATES
cbl bl vss 10f $ bitline, 70 um of metal 1 over 16 cells
cblr blr vss 10f $ reference line, drawn alongside the bitline
cd d vss 3f $ sense node to the output latch
cdb db vss 3f
.ends
