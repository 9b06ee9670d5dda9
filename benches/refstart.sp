hembi_bias start-up from zero current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias.spice
.param vdd=1.8

vsup vdd 0 {vdd}
xdut ref_en ref_en vclamp vdd 0 hembi_bias

* ENABLE EDGE
ven en_src 0 pwl(0 0 100n 0 100.2n {vdd})
ren en_src ref_en 1k

* CLAMP LOAD
vdrain ldrain_src 0 {vdd}
rdrain ldrain_src ldrain 100
vsource lsource_src 0 0.3
rsource lsource_src lsource 100
xl0 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl2 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl3 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl4 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl5 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl6 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl7 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl8 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl9 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl10 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl11 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl12 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl13 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl14 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl15 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl16 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl17 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl18 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl19 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl20 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl21 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl22 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl23 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl24 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl25 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl26 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl27 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl28 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl29 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl30 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xl31 ldrain vclamp lsource 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwire vclamp 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
set num_threads=1
save v(vdd) v(ref_en) v(vclamp) v(xdut.vcl) i(vsup) @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 1.1u 0 0.5n

let iref = @m.xdut.xm2.msky130_fd_pr__nfet_01v8[id]
let isup = -i(vsup)
meas tran vdd_v find v(vdd) at=50n
let half = vdd_v / 2
meas tran t_en when v(ref_en)=$&half rise=1
meas tran off_a find isup at=90n
meas tran iref_a find iref at=1.1u
meas tran vclamp_v find v(vclamp) at=1.1u
meas tran vcl_v find v(xdut.vcl) at=1.1u
meas tran supply_a find isup at=1.1u
let iref_ratio = iref / iref_a
meas tran t90 when iref_ratio=0.9 cross=last
let vclamp_error = abs(v(vclamp) - vclamp_v)
meas tran tsettle when vclamp_error=5m cross=last

let start_ns = (t90 - t_en) * 1e9
let vclamp_settle_ns = (tsettle - t_en) * 1e9
let iref_ua = iref_a * 1e6
let supply_ua = supply_a * 1e6
let off_na = off_a * 1e9
echo "start_ns = $&start_ns"
echo "vclamp_settle_ns = $&vclamp_settle_ns"
echo "iref_ua = $&iref_ua"
echo "vclamp_v = $&vclamp_v"
echo "vcl_v = $&vcl_v"
echo "supply_ua = $&supply_ua"
echo "off_na = $&off_na"
.endc
.end
