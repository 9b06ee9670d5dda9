hembi vclamp held over a self-refresh gap
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias.spice
.param vdd=1.8
.param edge=0.2n rise1=20n span=3u gap=91.6u
.param fall1={rise1+span} rise2={fall1+gap}

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* ENABLE AND REFERENCE ENABLE
ven en_src 0 {vdd}
xenbuf en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vref ref_src 0 pwl(0 0 {rise1} 0 {rise1+edge} {vdd} {fall1} {vdd} {fall1+edge} 0 {rise2} 0 {rise2+edge} {vdd})
xrefbuf ref_src vss vss vdd vdd ref_en sky130_fd_sc_hd__buf_2

xbias ref_en en vclamp vdd vss hembi_bias

* IDLE COLUMNS
* Between accesses the sense nodes are precharged, the bitlines reset and sen low, so every
* clamp's drain and source float behind their switches as they do in self-refresh.
vsense sense_src 0 {vdd}
rsense sense_src sense 1k
vbl bl_src 0 0
rbl bl_src bl 1k
vsen sen_src 0 0
rsen sen_src sen 1k

* LINE LOAD
cvclamp vclamp vss 50f $ wire estimate of macro.spice
xclamp0 mid0 vclamp source0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc0 sense sen mid0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate0 source0 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp1 mid1 vclamp source1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc1 sense sen mid1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate1 source1 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp2 mid2 vclamp source2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc2 sense sen mid2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate2 source2 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp3 mid3 vclamp source3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc3 sense sen mid3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate3 source3 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp4 mid4 vclamp source4 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc4 sense sen mid4 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate4 source4 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp5 mid5 vclamp source5 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc5 sense sen mid5 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate5 source5 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp6 mid6 vclamp source6 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc6 sense sen mid6 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate6 source6 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp7 mid7 vclamp source7 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc7 sense sen mid7 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate7 source7 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp8 mid8 vclamp source8 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc8 sense sen mid8 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate8 source8 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp9 mid9 vclamp source9 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc9 sense sen mid9 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate9 source9 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp10 mid10 vclamp source10 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc10 sense sen mid10 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate10 source10 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp11 mid11 vclamp source11 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc11 sense sen mid11 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate11 source11 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp12 mid12 vclamp source12 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc12 sense sen mid12 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate12 source12 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp13 mid13 vclamp source13 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc13 sense sen mid13 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate13 source13 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp14 mid14 vclamp source14 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc14 sense sen mid14 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate14 source14 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp15 mid15 vclamp source15 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc15 sense sen mid15 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate15 source15 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp16 mid16 vclamp source16 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc16 sense sen mid16 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate16 source16 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp17 mid17 vclamp source17 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc17 sense sen mid17 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate17 source17 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp18 mid18 vclamp source18 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc18 sense sen mid18 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate18 source18 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp19 mid19 vclamp source19 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc19 sense sen mid19 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate19 source19 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp20 mid20 vclamp source20 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc20 sense sen mid20 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate20 source20 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp21 mid21 vclamp source21 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc21 sense sen mid21 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate21 source21 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp22 mid22 vclamp source22 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc22 sense sen mid22 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate22 source22 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp23 mid23 vclamp source23 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc23 sense sen mid23 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate23 source23 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp24 mid24 vclamp source24 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc24 sense sen mid24 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate24 source24 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp25 mid25 vclamp source25 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc25 sense sen mid25 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate25 source25 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp26 mid26 vclamp source26 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc26 sense sen mid26 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate26 source26 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp27 mid27 vclamp source27 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc27 sense sen mid27 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate27 source27 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp28 mid28 vclamp source28 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc28 sense sen mid28 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate28 source28 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp29 mid29 vclamp source29 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc29 sense sen mid29 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate29 source29 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp30 mid30 vclamp source30 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc30 sense sen mid30 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate30 source30 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp31 mid31 vclamp source31 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=2.58 ps=5.16
xcasc31 sense sen mid31 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xisolate31 source31 sen bl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vdd) v(ref_en) v(vclamp) v(xbias.hold)
* The 91.6 us gap sets the 20 ns maximum step.
tran 1n 97.62u 0 20n

meas tran vdd_v find v(vdd) at=10n
let half = vdd_v / 2
meas tran t_on1 when v(ref_en)=$&half rise=1
meas tran t_off when v(ref_en)=$&half fall=1
meas tran t_on2 when v(ref_en)=$&half rise=2

* ROW 0 AFTER 3 AND 8 CYCLES
* The settled level is taken at the end of the second on-span.
let t_row0 = t_on2 + 150e-9 + 0.2e-9
let t_row0_slow = t_on2 + 400e-9 + 0.2e-9
let t_end1 = t_off - 1e-9
let t_end2 = t_on2 + 2.99e-6
meas tran v_first find v(vclamp) at=$&t_end1
meas tran v_off find v(vclamp) at=$&t_off
meas tran v_gap_end find v(vclamp) at=$&t_on2
meas tran v_row0 find v(vclamp) at=$&t_row0
meas tran v_row0_slow find v(vclamp) at=$&t_row0_slow
meas tran v_settled find v(vclamp) at=$&t_end2

let t_link = -1
meas tran t_link when v(xbias.hold)=$&half fall=1 td=$&t_on2
let link_ns = (t_link - t_on2) * 1e9

let vclamp_row0_offset_mv = (v_row0 - v_settled) * 1e3
let vclamp_row0_error_mv = abs(vclamp_row0_offset_mv)
let vclamp_row0_slow_error_mv = abs(v_row0_slow - v_settled) * 1e3
let droop_mv = (v_off - v_gap_end) * 1e3
let settled_v = v_settled
let first_span_mv = (v_first - v_settled) * 1e3
echo "vclamp_row0_error_mv = $&vclamp_row0_error_mv"
echo "vclamp_row0_offset_mv = $&vclamp_row0_offset_mv"
echo "vclamp_row0_slow_error_mv = $&vclamp_row0_slow_error_mv"
echo "droop_mv = $&droop_mv"
echo "settled_v = $&settled_v"
echo "first_span_mv = $&first_span_mv"
if t_link > t_on2
  echo "link_ns = $&link_ns"
else
  echo "link check: the line switch did not close in the second on-span, no figure"
end
.endc
.end
