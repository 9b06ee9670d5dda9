.subckt hembi_column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wsel din one zero vdd vddb vss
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
xref blr dwl blrst vss hembi_refcell $ its storage is reset with the lines, so no line of its own
xrefreset blr blrst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SENSE
xsa bl blr d db q qb body vclamp sen sae vdd vss hembi_sa
xpre d db pre_n vdd hembi_pre
xbody body bpulse vddb vss hembi_bodydrv

* LATCH OUTPUTS
* A minimum inverter on each of q and qb keeps the select and the output latch off the
* StrongARM's own nodes. Both rest low while sae is low.
xonep one qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonen one qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzerop zero q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzeron zero q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DATA SELECT
xselp wsel_n wsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xseln wsel_n wsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoip1 upper wsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoip2 upper din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoip3 data wsel_n upper vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoip4 data one upper vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xaoin1 data wsel lower1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoin2 lower1 din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoin3 data wsel_n lower2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xaoin4 lower2 one vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WRITE
xwrite bl data wde blrst vdd vss hembi_wdrv

.ends
