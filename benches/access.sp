hembi read access on the macro, logic inputs from sources
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/cell.spice
.include ../netlist/refcell.spice
.include ../netlist/sa.spice
.include ../netlist/pre.spice
.include ../netlist/bodydrv.spice
.include ../netlist/wdrv.spice
.include ../netlist/wldrv.spice
.include ../netlist/timing.spice
.include ../netlist/bias.spice
.include ../netlist/dout.spice
.include ../netlist/column.spice
.include ../netlist/macro.spice
.param vdd=1.8
.param burst=450n start=1250n period=50n edge=0.2n

* STEP CONTROL
* At the default chgtol of 1e-14 the truncation-error check let the steps grow to about 0.25 ns
* before sae, and a StrongARM could regenerate inside one step and settle the wrong way. 1e-15
* keeps the quiet steps short. bypass skips the devices whose terminals did not move, which pays
* for part of the extra time points.
* klu: the KLU solver. On macro_patterns at tt it factored the matrix of the sixteen drawn
* columns six times faster than the default solver, on nearly the same time points (doc/failures.md).
.option chgtol=1e-15 bypass=1 klu

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* CLOCK AND REGISTERED LOGIC
* The sources stand in for the sequencer's flip-flops, which change 0.5 ns after the clock edge.
* The refresh burst (rows 0 to 15) starts 8 cycles after ref_en, as in self-refresh, and the
* two writes and four reads follow it. The burst's rows are the 16 back-to-back reads over which
* vclamp is judged.
* The clock starts two cycles before the burst, since an idle clock moves nothing that the
* reads depend on but costs the solver about 80 time points a cycle.
vclk clk_src 0 pulse(0 {vdd} {burst-2*period} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 200
vref ref_src 0 pwl(0 0 20n 0 {20n+edge} {vdd})
rref ref_src ref_en 1k
ven en_src 0 pwl(0 0 10n 0 {10n+edge} {vdd})
ren en_src en 1k
vact act_src 0 pwl(0 0 {burst+0.5n} 0 {burst+0.5n+edge} {vdd})
ract act_src act 1k
vwr wr_src 0 pwl(0 0 {start+0.5n} 0 {start+0.5n+edge} {vdd} {start+100.5n} {vdd} {start+100.5n+edge} 0)
rwr wr_src wr 1k
vburst burst_src 0 pwl(0 0 {burst+0.5n} 0 {burst+0.5n+edge} {vdd} {start+0.5n} {vdd} {start+0.5n+edge} 0)
rburst burst_src burst 1k
vrefresh0 refresh0 0 pulse(0 {vdd} {burst+0.5n} {edge} {edge} {period-edge} 1)
vrefresh1 refresh1 0 pulse(0 {vdd} {burst+period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh2 refresh2 0 pulse(0 {vdd} {burst+2*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh3 refresh3 0 pulse(0 {vdd} {burst+3*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh4 refresh4 0 pulse(0 {vdd} {burst+4*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh5 refresh5 0 pulse(0 {vdd} {burst+5*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh6 refresh6 0 pulse(0 {vdd} {burst+6*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh7 refresh7 0 pulse(0 {vdd} {burst+7*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh8 refresh8 0 pulse(0 {vdd} {burst+8*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh9 refresh9 0 pulse(0 {vdd} {burst+9*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh10 refresh10 0 pulse(0 {vdd} {burst+10*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh11 refresh11 0 pulse(0 {vdd} {burst+11*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh12 refresh12 0 pulse(0 {vdd} {burst+12*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh13 refresh13 0 pulse(0 {vdd} {burst+13*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh14 refresh14 0 pulse(0 {vdd} {burst+14*period+0.5n} {edge} {edge} {period-edge} 1)
vrefresh15 refresh15 0 pulse(0 {vdd} {burst+15*period+0.5n} {edge} {edge} {period-edge} 1)
vrow5 row5_src refresh5 pulse(0 {vdd} {start+0.5n} {edge} {edge} {period-edge} {2*period})
vrow6 row6_src refresh6 pulse(0 {vdd} {start+period+0.5n} {edge} {edge} {period-edge} {2*period})
vodd odd_src 0 pwl(0 0 {start+0.5n} 0 {start+0.5n+edge} {vdd} {start+50.5n} {vdd} {start+50.5n+edge} 0)
veven even_src 0 pwl(0 0 {start+50.5n} 0 {start+50.5n+edge} {vdd})
rrow0 refresh0 row_sel0 1k
rrow1 refresh1 row_sel1 1k
rrow2 refresh2 row_sel2 1k
rrow3 refresh3 row_sel3 1k
rrow4 refresh4 row_sel4 1k
rrow5 row5_src row_sel5 1k
rrow6 row6_src row_sel6 1k
rrow7 refresh7 row_sel7 1k
rrow8 refresh8 row_sel8 1k
rrow9 refresh9 row_sel9 1k
rrow10 refresh10 row_sel10 1k
rrow11 refresh11 row_sel11 1k
rrow12 refresh12 row_sel12 1k
rrow13 refresh13 row_sel13 1k
rrow14 refresh14 row_sel14 1k
rrow15 refresh15 row_sel15 1k
rdin0 even_src din_q0 1k
rdin1 odd_src din_q1 1k
rdin2 even_src din_q2 1k
rdin3 odd_src din_q3 1k
rdin4 even_src din_q4 1k
rdin5 odd_src din_q5 1k
rdin6 even_src din_q6 1k
rdin7 odd_src din_q7 1k
rdin8 even_src din_q8 1k
rdin9 odd_src din_q9 1k
rdin10 even_src din_q10 1k
rdin11 odd_src din_q11 1k
rdin12 even_src din_q12 1k
rdin13 odd_src din_q13 1k
rdin14 even_src din_q14 1k
rdin15 odd_src din_q15 1k

* MACRO AND PIN LOADS
xmacro clk en ref_en act wr burst row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vdd vdd vdd vdd vdd vss hembi_macro
cpin0 dout0 0 20f
cpin1 dout1 0 20f
cpin2 dout2 0 20f
cpin3 dout3 0 20f
cpin4 dout4 0 20f
cpin5 dout5 0 20f
cpin6 dout6 0 20f
cpin7 dout7 0 20f
cpin8 dout8 0 20f
cpin9 dout9 0 20f
cpin10 dout10 0 20f
cpin11 dout11 0 20f
cpin12 dout12 0 20f
cpin13 dout13 0 20f
cpin14 dout14 0 20f
cpin15 dout15 0 20f


* SHADOWS OF THE WELL DEVICES, COLUMN 0
* The drawn column's devices are renumbered by extraction, so their currents can't be probed by
* name. Each shadow is the schematic's device, driven by copies of the four terminal voltages of
* its drawn twin (two halves each), so it carries the same drain and junction currents and loads
* nothing.
etail_d shadow_tail 0 xmacro.xcolumn0.xsa_tail 0 1
etail_g shadow_fire 0 xmacro.xcolumn0.xsa_fire 0 1
etail_b shadow_body 0 xmacro.xcolumn0.body 0 1
einput_d shadow_drain 0 xmacro.xcolumn0.xsa_drain 0 1
einput_g shadow_d 0 xmacro.xcolumn0.d 0 1
einputb_d shadow_drainb 0 xmacro.xcolumn0.xsa_drainb 0 1
einputb_g shadow_db 0 xmacro.xcolumn0.db 0 1
xshadowtail shadow_tail shadow_fire vss shadow_body sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshadowinput shadow_drain shadow_d shadow_tail shadow_body sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshadowinputb shadow_drainb shadow_db shadow_tail shadow_body sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vdd) v(clk) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) v(xmacro.vclamp) v(xmacro.sae) v(xmacro.strobe) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
save v(xmacro.xcolumn0.bl) v(xmacro.xcolumn0.blr) v(xmacro.xcolumn0.d) v(xmacro.xcolumn0.db) v(xmacro.xcolumn0.q) v(xmacro.xcolumn0.qb) v(xmacro.xcolumn0.body) v(xmacro.xcolumn15.body)
save @m.xshadowtail.msky130_fd_pr__nfet_01v8[ibs] @m.xshadowinput.msky130_fd_pr__nfet_01v8[ibs] @m.xshadowinputb.msky130_fd_pr__nfet_01v8[ibs]
save @m.xshadowtail.msky130_fd_pr__nfet_01v8[id]
tran 20p 1.55u 0 1n

let vh = v(vdd)[0]/2
let t0 = 1250e-9
let period = 50e-9
set wlprefix = "xmacro.wl"
let timed = 1
compose read_starts values 1.35e-06 1.4e-06 1.45e-06 1.5e-06
compose expected_words values 43690 21845 43690 21845
compose cycle_starts start=450e-9 stop=1.5e-6 step=50e-9
.endc
.include measure/reads.ctl
.include measure/wordlines.ctl
.control
let vh = v(vdd)[0]/2
let t0 = 1250e-9
let tburst = 450e-9

* BITLINES AND SENSE NODES, COLUMN 0
* The line gap is taken where the wordline starts (10%), before either cell conducts. At the 50%
* point the reference cell, which stores a zero, already draws charge.
let tone = t0 + 3*50e-9
let tzero = t0 + 4*50e-9
meas tran wlone when v(xmacro.wl6)=$&vh rise=1 td=$&tone
meas tran wlzero when v(xmacro.wl5)=$&vh rise=1 td=$&tzero
meas tran bl_one_v find v(xmacro.xcolumn0.bl) at=$&wlone
meas tran blr_one_v find v(xmacro.xcolumn0.blr) at=$&wlone
meas tran bl_zero_v find v(xmacro.xcolumn0.bl) at=$&wlzero
meas tran blr_zero_v find v(xmacro.xcolumn0.blr) at=$&wlzero
let vstart = 0.1*v(vdd)[0]
meas tran wlonestart when v(xmacro.wl6)=$&vstart rise=1 td=$&tone
meas tran wlzerostart when v(xmacro.wl5)=$&vstart rise=1 td=$&tzero
meas tran blonestart find v(xmacro.xcolumn0.bl) at=$&wlonestart
meas tran blronestart find v(xmacro.xcolumn0.blr) at=$&wlonestart
meas tran blzerostart find v(xmacro.xcolumn0.bl) at=$&wlzerostart
meas tran blrzerostart find v(xmacro.xcolumn0.blr) at=$&wlzerostart
meas tran saeone when v(xmacro.sae)=$&vh rise=1 td=$&tone
meas tran saezero when v(xmacro.sae)=$&vh rise=1 td=$&tzero
let before = saeone - 50e-12
meas tran done find v(xmacro.xcolumn0.d) at=$&before
meas tran dbone find v(xmacro.xcolumn0.db) at=$&before
let before = saezero - 50e-12
meas tran dzero find v(xmacro.xcolumn0.d) at=$&before
meas tran dbzero find v(xmacro.xcolumn0.db) at=$&before
meas tran strobeone when v(xmacro.strobe)=$&vh rise=1 td=$&tone
meas tran strobezero when v(xmacro.strobe)=$&vh rise=1 td=$&tzero
meas tran qsone find v(xmacro.xcolumn0.q) at=$&strobeone
meas tran qbsone find v(xmacro.xcolumn0.qb) at=$&strobeone
meas tran qszero find v(xmacro.xcolumn0.q) at=$&strobezero
meas tran qbszero find v(xmacro.xcolumn0.qb) at=$&strobezero

* WINNER THROUGH REGENERATION
* q wins the one read and qb the zero read. The window runs from sae to the strobe.
meas tran winone min v(xmacro.xcolumn0.q) from=$&saeone to=$&strobeone
meas tran winzero min v(xmacro.xcolumn0.qb) from=$&saezero to=$&strobezero

* STROBE AGAINST LATCH RESET
* The StrongARM resets q and qb as soon as sae falls, so the strobe must have fallen first in
* every read.
let gaps = vector(4)
let k = 0
while k < 4
  let tk = read_starts[k]
  meas tran strobefall when v(xmacro.strobe)=$&vh fall=1 td=$&tk
  meas tran saefall when v(xmacro.sae)=$&vh fall=1 td=$&tk
  let gaps[k] = saefall - strobefall
  let k = k + 1
end

* BODY PULSE, READS AND BURST
* The well holds the tail, the input pair and the cross pair. The tail's source is at ground and
* the input pair's at the tail node, so these carry the largest body-to-source bias.
let tfrom = t0 + 2*50e-9
let tto = t0 + 6*50e-9
let tburstend = tburst + 16*50e-9
meas tran body0 max v(xmacro.xcolumn0.body) from=$&tfrom to=$&tto
meas tran body15 max v(xmacro.xcolumn15.body) from=$&tfrom to=$&tto
meas tran ibs0 max @m.xshadowtail.msky130_fd_pr__nfet_01v8[ibs] from=$&tfrom to=$&tto
meas tran ibs1 max @m.xshadowinput.msky130_fd_pr__nfet_01v8[ibs] from=$&tfrom to=$&tto
meas tran ibs2 max @m.xshadowinputb.msky130_fd_pr__nfet_01v8[ibs] from=$&tfrom to=$&tto
meas tran itail max @m.xshadowtail.msky130_fd_pr__nfet_01v8[id] from=$&tfrom to=$&tto
meas tran burst0 max v(xmacro.xcolumn0.body) from=$&tburst to=$&tburstend
meas tran burst15 max v(xmacro.xcolumn15.body) from=$&tburst to=$&tburstend
meas tran burstibs0 max @m.xshadowtail.msky130_fd_pr__nfet_01v8[ibs] from=$&tburst to=$&tburstend
meas tran burstibs1 max @m.xshadowinput.msky130_fd_pr__nfet_01v8[ibs] from=$&tburst to=$&tburstend
meas tran burstibs2 max @m.xshadowinputb.msky130_fd_pr__nfet_01v8[ibs] from=$&tburst to=$&tburstend
meas tran burstitail max @m.xshadowtail.msky130_fd_pr__nfet_01v8[id] from=$&tburst to=$&tburstend
meas tran vclmax max v(xmacro.vclamp) from=$&tburst to=$&tto
meas tran vclmin min v(xmacro.vclamp) from=$&tburst to=$&tto

* VCLAMP AT EACH ACCESS'S START
* Taken 1 ns after the clock edge of each burst row and read, before sen rises, so it shows what
* the accesses before left behind.
let vstarts = vector(20)
let k = 0
while k < 20
  let tk = tburst + k*50e-9 + 1e-9
  if k > 15
    let tk = read_starts[k - 16] + 1e-9
  end
  meas tran vclk find v(xmacro.vclamp) at=$&tk
  let vstarts[k] = vclk
  let k = k + 1
end

* FIGURES
let body_read_v = max(body0, body15)
let body_burst_v = max(burst0, burst15)
let body_peak_v = max(body_read_v, body_burst_v)
echo "body_read_v = $&body_read_v"
echo "body_burst_v = $&body_burst_v"
echo "body_peak_v = $&body_peak_v"
let junction_read_pct = 100*max(ibs0, max(ibs1, ibs2))/itail
let junction_burst_pct = 100*max(burstibs0, max(burstibs1, burstibs2))/burstitail
let junction_pct = max(junction_read_pct, junction_burst_pct)
echo "junction_read_pct = $&junction_read_pct"
echo "junction_burst_pct = $&junction_burst_pct"
echo "junction_pct = $&junction_pct"
let dd_one_mv = 1000*(done - dbone)
let dd_zero_mv = 1000*(dzero - dbzero)
let q_strobe_one_mv = 1000*(qsone - qbsone)
let q_strobe_zero_mv = 1000*(qszero - qbszero)
let vclamp_disturb_mv = 1000*(vclmax - vclmin)
let winner_min_v = min(winone, winzero)
let dd_min_mv = min(dd_one_mv, -dd_zero_mv)
let winner_strobe_frac = min(qsone, qbszero)/v(vdd)[0]
let latch_decided_frac = min(qsone - qbsone, qbszero - qszero)/v(vdd)[0]
let strobe_reset_gap_ns = 1e9*vecmin(gaps)
let vclamp_start_spread_mv = 1000*(vecmax(vstarts) - vecmin(vstarts))
echo "bl_one_v = $&bl_one_v"
echo "blr_one_v = $&blr_one_v"
echo "bl_zero_v = $&bl_zero_v"
echo "blr_zero_v = $&blr_zero_v"
let line_gap_one_mv = 1000*(blonestart - blronestart)
let line_gap_zero_mv = 1000*(blzerostart - blrzerostart)
let line_gap_mv = max(abs(line_gap_one_mv), abs(line_gap_zero_mv))
echo "line_gap_one_mv = $&line_gap_one_mv"
echo "line_gap_zero_mv = $&line_gap_zero_mv"
echo "line_gap_mv = $&line_gap_mv"
echo "dd_one_mv = $&dd_one_mv"
echo "dd_zero_mv = $&dd_zero_mv"
echo "dd_min_mv = $&dd_min_mv"
echo "q_strobe_one_mv = $&q_strobe_one_mv"
echo "q_strobe_zero_mv = $&q_strobe_zero_mv"
echo "winner_min_v = $&winner_min_v"
echo "winner_strobe_frac = $&winner_strobe_frac"
echo "latch_decided_frac = $&latch_decided_frac"
echo "strobe_reset_gap_ns = $&strobe_reset_gap_ns"
echo "vclamp_disturb_mv = $&vclamp_disturb_mv"
echo "vclamp_start_spread_mv = $&vclamp_start_spread_mv"
.endc
.end
