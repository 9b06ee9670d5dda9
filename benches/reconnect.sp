hembi vclamp line reconnected after a self-refresh sleep
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/bias.spice
.param vdd=1.8
.param edge=0.2n rise1=20n span=1u gap=1u
.param fall1={rise1+span} rise2={fall1+gap}

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* ENABLE AND REFERENCE ENABLE
* en rises once, so the first ref_en connects the empty line at once and sets primed. The second
* ref_en, after a sleep, is the start of a refresh burst.
ven en_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
xenbuf en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vref ref_src 0 pwl(0 0 {rise1} 0 {rise1+edge} {vdd} {fall1} {vdd} {fall1+edge} 0 {rise2} 0 {rise2+edge} {vdd})
xrefbuf ref_src vss vss vdd vdd ref_en sky130_fd_sc_hd__buf_2

xbias ref_en en vclamp vdd vss hembi_bias

* LINE LOAD
* Sixteen drawn columns between accesses take 16.6 fF each from vclamp (extracted column at tt,
* ramped line), and the run from the bias block to the first column is 10 fF. The capacitor
* stands in for the columns to keep the deck near 30 s a corner. A hand run of the whole macro
* at tt, with the columns, closed the switch 0.7 ns later than this deck (doc/failures.md).
cvclamp vclamp vss 276f

.control
set num_threads=1
save v(vdd) v(ref_en) v(vclamp) v(xbias.link) v(xbias.timer) i(vsupply)
* The start-up detector's node moves within a nanosecond, so the whole run keeps 0.05 ns.
tran 0.05n 3.62u 0 0.05n

meas tran vdd_v find v(vdd) at=10n
let vh = vdd_v / 2
let empty_v = vdd_v / 10
let t_on = -1
meas tran t_on when v(ref_en)=$&vh rise=2
set linknode = "xbias.link"
set timernode = "xbias.timer"
.endc
.include measure/reconnect.ctl

* LINE AT ROW 0
* The sequencer takes row 0 on the twelfth clock edge after ref_en, 550 ns after it at the
* earliest. The settled level is the line's at the end of the run, and the supply current is the
* mean over its last 500 ns.
.control
let t_row0 = t_on + 550e-9
let t_end = time[length(time) - 1]
meas tran v_row0 find v(vclamp) at=$&t_row0
meas tran v_settled find v(vclamp) at=$&t_end
let t_tail = t_end - 500e-9
meas tran supply_avg avg i(vsupply) from=$&t_tail to=$&t_end
let vclamp_row0_error_mv = abs(v_row0 - v_settled) * 1e3
let supply_ua = -supply_avg * 1e6
echo "vclamp_row0_error_mv = $&vclamp_row0_error_mv"
echo "supply_ua = $&supply_ua"
.endc
.end
