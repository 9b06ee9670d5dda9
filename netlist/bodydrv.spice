.subckt hembi_bodydrv body bpulse vdd vss
* PULSE INVERTER
* bpulse is low while the well is raised, so one inverter a column drives the kick.
xdrvp kick bpulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrvn kick bpulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MIM DIVIDER
xcouple kick body sky130_fd_pr__cap_mim_m3_1 w=2.05 l=2.05 $ sets 0.31 V at 1.8 V with the load MIM
xload body vss sky130_fd_pr__cap_mim_m3_1 w=4.13 l=4.13 $ over three times the well junction, so two MIMs set the ratio

* RESET
xreset body bpulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on bpulse itself, so it lets go one inverter delay before the kick rises
.ends
