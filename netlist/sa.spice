.subckt hembi_sa bl blr d db q qb body vclamp sen sae vdd vss
* CLAMP PAIR
xclamp mid vclamp source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ W 4 / L 0.5 keeps the clamp offset near 3.5 mV at the storage node
xclampb midb vclamp sourceb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* DRAIN SWITCHES
* Open with sen. Kept for the offset: before the sense-node MIMs went in, the 30 samples at tt
* gave a sigma of 4.8 mV and a mean of -1.05 mV with them, 5.8 mV and -1.20 mV without them
* (offset bench, same seeds).
xcasc d sen mid vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcascb db sen midb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ISOLATION
xisolate source sen bl vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xisolateb sourceb sen blr vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* LOCAL SAE BUFFER
* The latch fires on a local copy of sae. Driven straight from the shared line (about 0.4 ns to
* rise at ff_hot), it read ones as zeros in the access bench at ff_hot with 110 mV at its inputs,
* where a single column with a fast sae decided right. The two inverters give every latch the
* same sharp edge whatever the line's load.
xsaeinvp sae_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaeinvn sae_n sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfirep fire sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xfiren fire sae_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STRONGARM IN ISOLATED WELL
* The well's junction to the deep n-well has no device here. Magic has no pw2dn device to
* extract, so the drawn column carries it as the extracted well-to-deep-n-well capacitance
* (about 5.9 fF for the 45 um2 well). It stays reverse biased by at least 1.2 V.
* The sense nodes reach the latch only through the input gates, so they move by their signal
* alone. d above db (a stored one) pulls drain down first and leaves q high.
* Sense node about 18 fF a side: input gate 8.5, drain switch 1, precharge and equaliser 2.5 by
* hand, and 5.9 fF of wire in the drawn column's extraction.
xtail tail fire vss body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput drain d tail body sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um2 for matching
xinputb drainb db tail body sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcross qb q drain body sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L 0.3 halves their offset, which the input pair's gain divides again
xcrossb q qb drainb body sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CROSS PMOS
xpull qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpullb q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESET WHILE SAE IS LOW
xresetq q fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetqb qb fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetdrain drain fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xresetdrainb drainb fire vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
