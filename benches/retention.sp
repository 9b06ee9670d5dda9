hembi retention, 100 us with clocks stopped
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

* HOST PROGRAM
ahost [h_run h_en h_srf h_cs h_we h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15] host
.model host d_source(input_file="$ROOT/build/stimuli/retention.txt")

* 32 KHZ CLOCK
vslow clk_32k 0 0

.include macro_host.sp

.control
set num_threads=1
* The host's event-driven parts make ngspice cut trtol to 1 for the whole circuit; put back
* the analog default of 7, as the access bench runs.
set xtrtol=7
save v(vdd) v(clk) v(ready) v(en) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) 
tran 20p 102.4u 0 100n
let vh = v(vdd)[0]/2
let period = 50e-9
set wlprefix = "xmacro.wl"
let timed = 0
compose read_starts values 0.00010155 0.0001016 0.00010165 0.0001017 0.00010175 0.0001018 0.00010185 0.0001019 0.00010195 0.000102 0.00010205 0.0001021 0.00010215 0.0001022 0.00010225 0.0001023
compose expected_words values 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845
.endc
.include measure/reads.ctl
.end
