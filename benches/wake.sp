hembi wake-up, enable to the first correct read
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
.include ../build/seq/hembi_seq_events.spice
.param vdd=1.8
.param period=50n edge=0.2n

* STEP CONTROL
* As in the access deck, so that no latch decision falls inside a single time step.
* klu: the KLU solver. On macro_patterns at tt it factored the matrix of the sixteen drawn
* columns six times faster than the default solver, on nearly the same time points (doc/failures.md).
.option chgtol=1e-15 bypass=1 klu

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* WORD HELD IN ROW 0 BEFORE ENABLE
* The storage nodes go by the extracted column's names (xcell0_storage for xcell0.storage).
.ic v(xmacro.xcolumn0.xcell0_storage)=0 v(xmacro.xcolumn1.xcell0_storage)=1.0 v(xmacro.xcolumn2.xcell0_storage)=0 v(xmacro.xcolumn3.xcell0_storage)=1.0 v(xmacro.xcolumn4.xcell0_storage)=1.0 v(xmacro.xcolumn5.xcell0_storage)=0 v(xmacro.xcolumn6.xcell0_storage)=1.0 v(xmacro.xcolumn7.xcell0_storage)=0 v(xmacro.xcolumn8.xcell0_storage)=0 v(xmacro.xcolumn9.xcell0_storage)=1.0 v(xmacro.xcolumn10.xcell0_storage)=0 v(xmacro.xcolumn11.xcell0_storage)=1.0 v(xmacro.xcolumn12.xcell0_storage)=1.0 v(xmacro.xcolumn13.xcell0_storage)=0 v(xmacro.xcolumn14.xcell0_storage)=1.0 v(xmacro.xcolumn15.xcell0_storage)=0

* HOST PROGRAM
ahost [h_run h_en h_srf h_cs h_we h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15] host
.model host d_source(input_file="$ROOT/build/stimuli/wake.txt")

* 32 KHZ CLOCK
vslow slow_source 0 pulse(0 {vdd} 3u 1n 1n 15.26u 30.52u)
rslow slow_source clk_32k 1k

.include macro_host.sp

.control
set num_threads=1
* The host's event-driven parts make ngspice cut trtol to 1 for the whole circuit; put back
* the analog default of 7, as the access bench runs.
set xtrtol=7
save v(vdd) v(clk) v(ready) v(en) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
tran 20p 0.8u 0 1n
let vh = v(vdd)[0]/2
let period = 50e-9
let expected_word = 23130
.endc
.include measure/wake.ctl
.end
