.subckt hembi_sa bl blr d db q qb body vclamp sen sae vdd vss
* CLAMP PAIR
xclamp mid vclamp source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ W 4 / L 0.5 keeps the clamp offset near 3.5 mV at the storage node
xclampb midb vclamp sourceb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* DRAIN SWITCHES
* Open with sen. The offset deck without mismatch trips at +0.8 mV at the storage node with
* them and at +1.7 mV without them (tt), so they stay for the offset mean.
xcasc d sen mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascb db sen midb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SENSE-NODE CAPACITORS
* They take the sense node from about 13 to 20 fF. The signal charge is set by the cell, so the
* node costs no more to precharge, and the drop before sae and the input pair's kickback shrink.
* At ss_cold without them the reference side sat near 1.0 V and a zero's side near 0.5 V at sae,
* where the input pair barely conducts and the latch had not resolved by the strobe.
xsensecap d vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9
xsensecapb db vss sky130_fd_pr__cap_mim_m3_1 w=1.9 l=1.9

* ISOLATION
xisolate source sen bl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisolateb sourceb sen blr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STRONGARM IN ISOLATED WELL
* The sense nodes reach the latch only through the input gates, so they move by their signal
* alone. d above db (a stored one) pulls drain down first and leaves q high.
* Sense node about 20 fF a side, by hand: input gate 8.5, MIM 7, drain switch 1.5, precharge and
* equaliser 2, wire 1.
xtail tail sae vss body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput drain d tail body sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for matching
xinputb drainb db tail body sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross qb q drain body sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.3 halves their offset, which the input pair's gain divides again
xcrossb q qb drainb body sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwell body vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=12 perim=14 $ well of 3 x 4 um around tail, input and cross pairs

* CROSS PMOS
xpull qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET WHILE SAE IS LOW
xresetq q sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetqb qb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetdrain drain sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetdrainb drainb sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
