hembi column alone, read access from the wordline to the latch outputs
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
.param vdd=1.8
.param start=600n period=50n edge=0.2n

* STEP CONTROL
* As in the access deck, so that no latch decision falls inside a single time step.
.option chgtol=1e-15 bypass=1

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* CLOCK AND CONTROL
* The sources stand in for the sequencer's flip-flops, which change 0.5 ns after the clock edge,
* and reach the blocks through kit buffers. The bias starts cold at 10 ns and settles by 0.52 us
* at the slowest corner, so the first write waits until 0.6 us. A one is written to row 0 and a
* zero to row 1, then both are read.
vclk clk_src 0 pulse(0 {vdd} {start-2*period} {edge} {edge} {period/2-edge} {period})
xclkbuf clk_src vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
ven en_src 0 pwl(0 0 5n 0 {5n+edge} {vdd})
xenbuf en_src vss vss vdd vdd en sky130_fd_sc_hd__buf_2
vref ref_src 0 pwl(0 0 10n 0 {10n+edge} {vdd})
xrefbuf ref_src vss vss vdd vdd ref_en sky130_fd_sc_hd__buf_2
vact act_src 0 pwl(0 0 {start+0.5n} 0 {start+0.5n+edge} {vdd})
xactbuf act_src vss vss vdd vdd act sky130_fd_sc_hd__buf_2
vwr wr_src 0 pwl(0 0 {start+0.5n} 0 {start+0.5n+edge} {vdd} {start+100.5n} {vdd} {start+100.5n+edge} 0)
xwrbuf wr_src vss vss vdd vdd wr sky130_fd_sc_hd__buf_4
vdin din_src 0 pwl(0 0 {start-49.5n} 0 {start-49.5n+edge} {vdd} {start+50.5n} {vdd} {start+50.5n+edge} 0)
xdinbuf din_src vss vss vdd vdd din sky130_fd_sc_hd__buf_1
vsel0 sel0_src 0 pulse(0 {vdd} {start+0.5n} {edge} {edge} {period-edge} {2*period})
xsel0buf sel0_src vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_1
vsel1 sel1_src 0 pulse(0 {vdd} {start+50.5n} {edge} {edge} {period-edge} {2*period})
xsel1buf sel1_src vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_1

* TIMING, BIAS AND WORDLINE DRIVERS
xtiming clk act wr vss wlen dwl_enable pre_n sen sae bpulse strobe wde blrst vdd vss hembi_timing
xbias ref_en en vclamp vdd vss hembi_bias
xwldrv0 sel0 wlen wl0 vdd vss hembi_wldrv
xwldrv1 sel1 wlen wl1 vdd vss hembi_wldrv
xwldrv2 vss wlen wl2 vdd vss hembi_wldrv
xwldrv3 vss wlen wl3 vdd vss hembi_wldrv
xwldrv4 vss wlen wl4 vdd vss hembi_wldrv
xwldrv5 vss wlen wl5 vdd vss hembi_wldrv
xwldrv6 vss wlen wl6 vdd vss hembi_wldrv
xwldrv7 vss wlen wl7 vdd vss hembi_wldrv
xwldrv8 vss wlen wl8 vdd vss hembi_wldrv
xwldrv9 vss wlen wl9 vdd vss hembi_wldrv
xwldrv10 vss wlen wl10 vdd vss hembi_wldrv
xwldrv11 vss wlen wl11 vdd vss hembi_wldrv
xwldrv12 vss wlen wl12 vdd vss hembi_wldrv
xwldrv13 vss wlen wl13 vdd vss hembi_wldrv
xwldrv14 vss wlen wl14 vdd vss hembi_wldrv
xwldrv15 vss wlen wl15 vdd vss hembi_wldrv
xwldrvref vdd dwl_enable dwl vdd vss hembi_wldrv

* COLUMN AND OUTPUT LATCH
xcolumn wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr din one zero vdd vdd vss hembi_column
xdout one zero strobe dout vdd vss hembi_dout
cpin dout 0 20f

* LINES OUTSIDE THE COLUMN
* The macro's estimates for the run from the timing block to the columns. The timing block here
* drives one column instead of sixteen, so its edges are faster than in the macro, whose own
* read_access row is taken on sixteen drawn columns.
cpre_n pre_n vss 10f
csen sen vss 10f
csae sae vss 10f
cbpulse bpulse vss 10f
cstrobe strobe vss 10f
cwde wde vss 10f
cblrst blrst vss 10f
cwr wr vss 10f
cvclamp vclamp vss 10f

.control
set num_threads=1
save v(vdd) v(wl0) v(wl1) v(one) v(zero) v(dout) v(sae) v(strobe) v(xcolumn.body) v(vclamp)
tran 20p 800n 0 1n

* READS
* Row 0 holds a one, so one rises and zero stays low; row 1 holds a zero.
let vh = v(vdd)[0]/2
let readone = 600e-9 + 2*50e-9
let readzero = 600e-9 + 3*50e-9
let endone = readone + 50e-9
let endzero = readzero + 50e-9
meas tran wlone when v(wl0)=$&vh rise=1 td=$&readone
meas tran dataone when v(one)=$&vh rise=1 td=$&wlone
meas tran wrongone max v(zero) from=$&wlone to=$&endone
meas tran wlzero when v(wl1)=$&vh rise=1 td=$&readzero
meas tran datazero when v(zero)=$&vh rise=1 td=$&wlzero
meas tran wrongzero max v(one) from=$&wlzero to=$&endzero
meas tran body_v max v(xcolumn.body) from=$&readone to=$&endzero
meas tran doutone find v(dout) at=$&endone
meas tran doutzero find v(dout) at=$&endzero

* FIGURES
* A read that resolves the wrong way, or not within its cycle, prints no access time.
let read_one_ns = 1e9*(dataone - wlone)
let read_zero_ns = 1e9*(datazero - wlzero)
let wrong = (wrongone gt vh) + (wrongzero gt vh) + (dataone gt endone) + (datazero gt endzero)
let wrong = wrong + (doutone lt vh) + (doutzero gt vh)
echo "wrong_reads = $&wrong"
if wrong = 0
  let read_ns = max(read_one_ns, read_zero_ns)
  echo "read_one_ns = $&read_one_ns"
  echo "read_zero_ns = $&read_zero_ns"
  echo "read_ns = $&read_ns"
end
echo "body_v = $&body_v"
.endc
.end
