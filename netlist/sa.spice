.subckt hembi_sa bl blr d db body vclamp sen sae vdd vss
* CLAMP PAIR
xclamp mid vclamp source vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16 $ W 4 / L 0.5 keeps the clamp offset near 3.5 mV at the storage node, two fingers halve the drain on mid
xclampb midb vclamp sourceb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16

* DRAIN SWITCHES
* Open with sen, before sae fires, so that neither regeneration nor the precharge that follows
* reaches the clamp's channel and, through its gate, the shared vclamp line. While sen is high
* they sit as cascodes at the clamp drain (mid near VDD less a threshold) and pass its current.
xcasc d sen mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcascb db sen midb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ISOLATION
xisolate source sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolateb sourceb sen blr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LATCH NMOS IN ISOLATED WELL
xlatch d db tail body sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2 for matching
xlatchb db d tail body sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwell body vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=20 perim=18 $ well of 4 x 5 um around the pair

* TAIL
xtail tail sae vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LATCH PMOS BEHIND HEADER
xpull d db header vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W 1 has the winner at 0.91 to 0.98 VDD by the strobe (access, five corners); wider PMOS take signal off the sense nodes before sae
xpullb db d header vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xheader header sae_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ off until sae, so the pair adds no offset while both nodes fall
xsaep sae_n sae vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaen sae_n sae vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
