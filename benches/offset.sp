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
.include ../netlist/column.spice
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

* COLUMN WITH TWO EQUAL CELLS
* The drawn column senses two equal cells of the schematic, one on its bitline and one on its
* reference line, with its own rows and reference cell held off and its write driver off. The
* lines and the sense amplifier are the extracted ones, and xcolumn.bl and xcolumn.blr are the
* extracted netlist's names for them. A drawn cell of the column's own would not be equal to
* the cell on the reference line, since its storage node couples to the bitline beside it.
xcolumn vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss pre_n vclamp sen sae bpulse vss blrst vss vss one zero vdd vdd vss hembi_column
xtest xcolumn.bl wlen vss hembi_cell
xother xcolumn.blr wlen vss hembi_cell

* STORAGE PRESET
vpreset preset 0 pwl(0 {vdd} 150n {vdd} {150n+edge} 0)
vtestlevel testlevel 0 {base+delta}
votherlevel otherlevel 0 {base}
xsettest xtest.storage preset testlevel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsetother xother.storage preset otherlevel vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.control
set num_threads=1
save v(vdd) v(xcolumn.d) v(xcolumn.db) v(xcolumn.q) v(xcolumn.qb) v(sae) v(xtest.storage) v(xother.storage)
let tend = 240e-9
let tdecide = 220e-9

let low = -0.04
let high = 0.04
let steps = 8
let tstep = 50e-12
let tmax = 1e-9
set positive = xcolumn.q
set negative = xcolumn.qb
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
save v(vdd) v(xcolumn.d) v(xcolumn.db) v(sae)
tran 50p $search_end 0 $search_max
let vh = v(vdd)[0]/2
meas tran saerise when v(sae)=$&vh rise=1 td=200n
let before = saerise - 50e-12
set before = "$&before"
meas tran dplus find v(xcolumn.d) at=$before
meas tran dbplus find v(xcolumn.db) at=$before
let ddplus = dplus - dbplus
set ddplus = "$&ddplus"
echo "d_before_sae_v = $&dplus"
echo "db_before_sae_v = $&dbplus"

let minus = $offset - 0.005
set minus = "$&minus"
alterparam delta = $minus
reset
tran 50p $search_end 0 $search_max
meas tran dminus find v(xcolumn.d) at=$before
meas tran dbminus find v(xcolumn.db) at=$before
let gain = ($ddplus - (dminus - dbminus))/0.01
echo "gain = $&gain"
.endc
.end
