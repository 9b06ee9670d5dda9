hembi sense amplifier offset at the storage node, bisection
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../netlist/cell.spice
.include ../netlist/refcell.spice
.include ../netlist/sa.spice
.include ../netlist/pre.spice
.include ../netlist/bodydrv.spice
.include ../netlist/wdrv.spice
.include ../netlist/timing.spice
.include ../netlist/bias.spice
.param mc_mm_switch=1
.param vdd=1.8
.param base=0.1 delta=0
.param start=200n period=50n edge=0.2n
* The sense nodes sit near 1.7 V while the decision turns on a few millivolts between them, so
* the default relative tolerance (1e-3, 1.7 mV on each node) moved single samples by 2 to 4 mV
* with the bisection's bounds and the maximum step. At 1e-4 two samples came within 0.31 mV of
* their figures at 1e-5 (1 ns and 200 ps maximum step), and equal to them with this deck's timing
* (doc/failures.md).
.option reltol=1e-4

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* CLOCK AND CONTROL
vclk clk_src 0 pulse(0 {vdd} {start-2*period} {edge} {edge} {period/2-edge} {period}) $ two cycles before the read; an idle clock only costs time points
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
vact act_src 0 pwl(0 0 {start+0.5n} 0 {start+0.5n+edge} {vdd} {start+50.5n} {vdd} {start+50.5n+edge} 0)
xactbuf act_src vss vss vdd vdd act sky130_fd_sc_hd__buf_2
vref ref_src 0 pwl(0 0 10n 0 {10n+edge} {vdd})
xrefbuf ref_src vss vss vdd vdd ref_en sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
xenbuf en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xtiming clk act vss vss wlen dwl pre_n sen sae bpulse strobe wde blrst vdd vss hembi_timing
xbias ref_en en vclamp vdd vss hembi_bias

* BITLINE WITH THE TEST CELL
xtest bl wlen vss hembi_cell
xcell1 bl wl_idle vss hembi_cell
xcell2 bl wl_idle vss hembi_cell
xcell3 bl wl_idle vss hembi_cell
xcell4 bl wl_idle vss hembi_cell
xcell5 bl wl_idle vss hembi_cell
xcell6 bl wl_idle vss hembi_cell
xcell7 bl wl_idle vss hembi_cell
xcell8 bl wl_idle vss hembi_cell
xcell9 bl wl_idle vss hembi_cell
xcell10 bl wl_idle vss hembi_cell
xcell11 bl wl_idle vss hembi_cell
xcell12 bl wl_idle vss hembi_cell
xcell13 bl wl_idle vss hembi_cell
xcell14 bl wl_idle vss hembi_cell
xcell15 bl wl_idle vss hembi_cell
vidle wl_idle 0 0
xwrite bl vss vss blrst vdd vss hembi_wdrv
cbl bl vss 10f $ bitline wire, as in the column

* REFERENCE LINE WITH AN EQUAL CELL
xother blr wlen vss hembi_cell
xdummy blr vss vdd vss hembi_refcell
xrefreset blr blrst vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
cblr blr vss 10f

* SENSE AMPLIFIER
xsa bl blr d db q qb body vclamp sen sae vdd vss hembi_sa
xpre d db pre_n vdd hembi_pre
xbody body bpulse vdd vss hembi_bodydrv
cd d vss 1f $ sense node wire, as in the column
cdb db vss 1f

* LATCH OUTPUT INVERTERS, AS IN THE COLUMN
xonep one qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xonen one qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzerop zero q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xzeron zero q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* STORAGE PRESET
vpreset preset 0 pwl(0 {vdd} 150n {vdd} {150n+edge} 0)
vtestlevel testlevel 0 {base+delta}
votherlevel otherlevel 0 {base}
xsettest xtest.storage preset testlevel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetother xother.storage preset otherlevel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(d) v(db) v(q) v(qb) v(sae) v(xtest.storage) v(xother.storage)
let tend = 240e-9
let tdecide = 220e-9

let low = -0.04
let high = 0.04
let steps = 8
let tstep = 50e-12
let tmax = 1e-9
set positive = q
set negative = qb
.endc
.include measure/bisect.ctl
.control
* GAIN AROUND THE TRIP POINT
* The sense-node difference just before sae, 5 mV either side of the trip point, gives the gain
* from storage node to sense node that divides the latch's own offset.
let plus = $offset + 0.005
set plus = "$&plus"
alterparam delta = $plus
reset
save v(vdd) v(d) v(db) v(sae)
tran 50p $search_end 0 $search_max
let vh = v(vdd)[0]/2
meas tran saerise when v(sae)=$&vh rise=1 td=200n
let before = saerise - 50e-12
set before = "$&before"
meas tran dplus find v(d) at=$before
meas tran dbplus find v(db) at=$before
let ddplus = dplus - dbplus
set ddplus = "$&ddplus"
echo "d_before_sae_v = $&dplus"
echo "db_before_sae_v = $&dbplus"

let minus = $offset - 0.005
set minus = "$&minus"
alterparam delta = $minus
reset
tran 50p $search_end 0 $search_max
meas tran dminus find v(d) at=$before
meas tran dbminus find v(db) at=$before
let gain = ($ddplus - (dminus - dbminus))/0.01
echo "gain = $&gain"
.endc
.end
