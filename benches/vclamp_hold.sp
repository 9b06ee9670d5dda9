hembi vclamp held over a self-refresh gap
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias.spice
.include ../netlist/sa.spice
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

* STEP CONTROL
* The start-up detector's node moves within a nanosecond as the switch closes, which a 20 ns step
* never sees. The edges of this pulse train, on a node of its own, put a time point every 0.05 ns
* from 5 ns before the second ref_en for 1 us, and the gap keeps its 20 ns step.
vstep step 0 pulse(0 1 {rise2-5n} 0.05n 0.05n 0.05n 0.2n 5000)
rstep step 0 1meg

* IDLE COLUMNS
* Between accesses the sense nodes are precharged, the bitlines reset and sen and sae low, so
* every clamp's drain and source float behind their switches as they do in self-refresh.
vsense sense_src 0 {vdd}
rsense sense_src sense 1k
vbl bl_src 0 0
rbl bl_src bl 1k
vsen sen_src 0 0
rsen sen_src sen 1k

* LINE LOAD
cvclamp vclamp vss 50f $ wire estimate of macro.spice
xsa0 bl bl sense sense q0 qb0 vss vclamp sen vss vdd vss hembi_sa
xsa1 bl bl sense sense q1 qb1 vss vclamp sen vss vdd vss hembi_sa
xsa2 bl bl sense sense q2 qb2 vss vclamp sen vss vdd vss hembi_sa
xsa3 bl bl sense sense q3 qb3 vss vclamp sen vss vdd vss hembi_sa
xsa4 bl bl sense sense q4 qb4 vss vclamp sen vss vdd vss hembi_sa
xsa5 bl bl sense sense q5 qb5 vss vclamp sen vss vdd vss hembi_sa
xsa6 bl bl sense sense q6 qb6 vss vclamp sen vss vdd vss hembi_sa
xsa7 bl bl sense sense q7 qb7 vss vclamp sen vss vdd vss hembi_sa
xsa8 bl bl sense sense q8 qb8 vss vclamp sen vss vdd vss hembi_sa
xsa9 bl bl sense sense q9 qb9 vss vclamp sen vss vdd vss hembi_sa
xsa10 bl bl sense sense q10 qb10 vss vclamp sen vss vdd vss hembi_sa
xsa11 bl bl sense sense q11 qb11 vss vclamp sen vss vdd vss hembi_sa
xsa12 bl bl sense sense q12 qb12 vss vclamp sen vss vdd vss hembi_sa
xsa13 bl bl sense sense q13 qb13 vss vclamp sen vss vdd vss hembi_sa
xsa14 bl bl sense sense q14 qb14 vss vclamp sen vss vdd vss hembi_sa
xsa15 bl bl sense sense q15 qb15 vss vclamp sen vss vdd vss hembi_sa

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
