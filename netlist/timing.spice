.subckt hembi_timing clk act wr burst wlen dwl pre_n sen sae bpulse strobe wde blrst vdd vss
* INPUTS
xclkinn clock_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclkinp clock_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclkbufn clock clock_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkbufp clock clock_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwrinvn wr_n wr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwrinvp wr_n wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobeenp1 strobeen_1 wr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobeenp2 strobe_en burst strobeen_1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobeenn1 strobe_en wr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstrobeenn2 strobe_en burst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DELAY CHAIN
* The taps that time the falling clock edge (chain3, chain5) sit an even number of long-L
* stages after the clock, so both edges see the same delay. The act gate is a short-L stage
* for the same reason. act must settle before chain2 rises (1.3 ns at tt, 1.0 ns at ff_hot),
* otherwise a runt pulse runs down the chain and glitches sen and blrst.
xchain1n chain1 clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L sets the stage delay
xchain1p chain1 clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain2n chain2 chain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain2p chain2 chain1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain3n1 chain3 chain2 chain3_1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain3n2 chain3_1 act vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain3p1 chain3 chain2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain3p2 chain3 act vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain4n chain4 chain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain4p chain4 chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain5n chain5 chain4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain5p chain5 chain4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain6n chain6 chain5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain6p chain6 chain5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain7n chain7 chain6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain7p chain7 chain6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain8n chain8 chain7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain8p chain8 chain7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain9n chain9 chain8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.85 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain9p chain9 chain8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.85 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain10n chain10 chain9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.94 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain10p chain10 chain9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.94 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain11n chain11 chain10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.94 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain11p chain11 chain10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.94 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain12n chain12 chain11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.94 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain12p chain12 chain11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.94 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain13n chain13 chain12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.94 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain13p chain13 chain12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.94 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain14n chain14 chain13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.04 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain14p chain14 chain13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.04 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain15n chain15 chain14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.04 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain15p chain15 chain14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.04 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain16n chain16 chain15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain16p chain16 chain15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.98 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain17n chain17 chain16 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain17p chain17 chain16 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.98 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain18n chain18 chain17 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.98 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xchain18p chain18 chain17 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.98 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TAPS
xtap1n tap1 chain3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap1p tap1 chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap2n tap2 chain5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap2p tap2 chain5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap4n tap4 chain9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap4p tap4 chain9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap6n tap6 chain13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap6p tap6 chain13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap6invn tap6_n tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap6invp tap6_n tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap6laten tap6_late tap6_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap6latep tap6_late tap6_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap9invn tap9_n chain18 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap9invp tap9_n chain18 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtap9n tap9 tap9_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtap9p tap9 tap9_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* LINE RESETS
xreleasen1 release chain3 release_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleasen2 release_1 chain5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleasep1 release chain3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreleasep2 release chain5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblrstn blrst release vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xblrstp blrst release vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.29 ps=8.58

* PRECHARGE
xpregaten1 pre_gate chain8 pregate_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpregaten2 pregate_1 tap2 pregate_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpregaten3 pregate_2 wr_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpregatep1 pre_gate chain8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpregatep2 pre_gate tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpregatep3 pre_gate wr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpren pre_n pre_gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
xprep pre_n pre_gate vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.29 ps=6.58

* WORDLINE ENABLES
xwlengaten1 wlen_gate clock wlengate_1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwlengaten2 wlengate_1 tap4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwlengatep1 wlen_gate clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwlengatep2 wlen_gate tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwlenn wlen wlen_gate vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.65 ps=7.3
xwlenp wlen wlen_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
xdwlgaten1 dwl_gate clock dwlgate_1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdwlgaten2 dwlgate_1 tap4 dwlgate_2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdwlgaten3 dwlgate_2 wr_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdwlgatep1 dwl_gate clock vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdwlgatep2 dwl_gate tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdwlgatep3 dwl_gate wr_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdwln dwl dwl_gate vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=2.81 ps=5.62
xdwlp dwl dwl_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.29 ps=20.58

* BODY PULSE
xbodygaten1 body_gate tap4 bodygate_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbodygaten2 bodygate_1 tap9_n bodygate_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbodygaten3 bodygate_2 wr_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbodygatep1 body_gate tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbodygatep2 body_gate tap9_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbodygatep3 body_gate wr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* One pulse a row in a refresh burst too. A well raised once for the whole burst floats
* between rows and drifts with the coupled charge of every latch, so it is reset after each row.
* bpulse is low during the pulse, so each column needs only one inverter.
xbodyinvn body_high body_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbodyinvp body_high body_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbpulsen bpulse body_high vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xbpulsep bpulse body_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.29 ps=4.58

* CLAMP AND LATCH
* sae is also gated by the sen line itself, so the latch cannot fire while the clamp switches
* still conduct. At ff_hot the tap6_late delay alone is shorter than the sen edge.
* sae falls from tap2, two stages after the strobe and wde end on tap1, because the StrongARM
* resets q and qb as soon as sae falls and the output latch must have closed by then.
xsengaten1 sen_gate tap1 sengate_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsengaten2 sengate_1 tap6_n sengate_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsengaten3 sengate_2 wr_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsengatep1 sen_gate tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsengatep2 sen_gate tap6_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsengatep3 sen_gate wr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsenn sen sen_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xsenp sen sen_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
xsenlown sen_low sen vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed low, trips at 0.77 V
xsenlowp sen_low sen vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaegaten1 sae_gate tap2 saegate_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaegaten2 saegate_1 tap6_late saegate_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaegaten3 saegate_2 wr_n saegate_3 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaegaten4 saegate_3 sen_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaegatep1 sae_gate tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaegatep2 sae_gate tap6_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaegatep3 sae_gate wr_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaegatep4 sae_gate sen_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsaen sae sae_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xsaep sae sae_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.29 ps=8.58

* STROBE AND WRITE DRIVER
* The strobe follows sae through eight slow inverters, by which time the StrongARM has resolved
* and the column inverters have switched. sae itself waits for sen, so a strobe from a fixed tap
* could come before the latch in a corner where sen falls late. Four were enough for the
* schematic column. With the drawn column's wire on q and qb, q and qb were 0.16 VDD apart at
* the strobe at fs_hot with four (an earlier routing of the sense block), and on the present
* routing 0.37 with six and 0.60 with eight.
xsaedelay1n sae_delay1 sae vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay1p sae_delay1 sae vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaedelay2n sae_delay2 sae_delay1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay2p sae_delay2 sae_delay1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaedelay3n sae_delay3 sae_delay2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay3p sae_delay3 sae_delay2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaedelay4n sae_delay4 sae_delay3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay4p sae_delay4 sae_delay3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaedelay5n sae_delay5 sae_delay4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay5p sae_delay5 sae_delay4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaedelay6n sae_delay6 sae_delay5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay6p sae_delay6 sae_delay5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaedelay7n sae_delay7 sae_delay6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay7p sae_delay7 sae_delay6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsaedelay8n sae_late sae_delay7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsaedelay8p sae_late sae_delay7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xstrobegaten1 strobe_gate tap1 strobegate_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobegaten2 strobegate_1 sae_late strobegate_2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobegaten3 strobegate_2 strobe_en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobegatep1 strobe_gate tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobegatep2 strobe_gate sae_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstrobegatep3 strobe_gate strobe_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstroben strobe strobe_gate vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 nf=2 ad=0.3654 as=0.7308 pd=2.81 ps=5.62
xstrobep strobe strobe_gate vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.29 ps=20.58
xwdegaten1 wde_gate tap1 wdegate_1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwdegaten2 wdegate_1 tap9 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwdegatep1 wde_gate tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwdegatep2 wde_gate tap9 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwden wde wde_gate vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=2 ad=0.2175 as=0.435 pd=1.79 ps=3.58
xwdep wde wde_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.29 ps=8.58
.ends
