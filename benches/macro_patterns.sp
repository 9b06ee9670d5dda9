hembi macro with its sequencer, checkerboard and inverse patterns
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
.model host d_source(input_file="$ROOT/build/stimuli/patterns.txt")

* 32 KHZ CLOCK
vslow slow_source 0 pulse(0 {vdd} 3u 1n 1n 15.26u 30.52u)
rslow slow_source clk_32k 1k

.include macro_host.sp

.control
set num_threads=1
* The host's event-driven parts make ngspice cut trtol to 1 for the whole circuit; put back
* the analog default of 7, as the access bench runs.
set xtrtol=7
save v(vdd) v(clk) v(ready) v(en) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) 
* A 5 ns maximum step: the words are judged, not edge times (the access bench keeps 1 ns). At
* tt it read every word as the 1 ns run did, in 12 instead of 20 CPU-minutes.
tran 20p 3.8u 0 5n
let vh = v(vdd)[0]/2
let period = 50e-9
set wlprefix = "xmacro.wl"
let timed = 0
compose read_starts values 1.4e-06 1.45e-06 1.5e-06 1.55e-06 1.6e-06 1.65e-06 1.7e-06 1.75e-06 1.8e-06 1.85e-06 1.9e-06 1.95e-06 2e-06 2.05e-06 2.1e-06 2.15e-06 3e-06 3.05e-06 3.1e-06 3.15e-06 3.2e-06 3.25e-06 3.3e-06 3.35e-06 3.4e-06 3.45e-06 3.5e-06 3.55e-06 3.6e-06 3.65e-06 3.7e-06 3.75e-06
compose expected_words values 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690
* Every write and read cycle of build/stimuli/patterns.txt (each line with cs high, half a
* period after its time): writes from 0.6 us and 2.2 us, reads from 1.4 us and 3.0 us.
compose cycle_starts values 6e-07 6.5e-07 7e-07 7.5e-07 8e-07 8.5e-07 9e-07 9.5e-07 1e-06 1.05e-06 1.1e-06 1.15e-06 1.2e-06 1.25e-06 1.3e-06 1.35e-06 1.4e-06 1.45e-06 1.5e-06 1.55e-06 1.6e-06 1.65e-06 1.7e-06 1.75e-06 1.8e-06 1.85e-06 1.9e-06 1.95e-06 2e-06 2.05e-06 2.1e-06 2.15e-06 2.2e-06 2.25e-06 2.3e-06 2.35e-06 2.4e-06 2.45e-06 2.5e-06 2.55e-06 2.6e-06 2.65e-06 2.7e-06 2.75e-06 2.8e-06 2.85e-06 2.9e-06 2.95e-06 3e-06 3.05e-06 3.1e-06 3.15e-06 3.2e-06 3.25e-06 3.3e-06 3.35e-06 3.4e-06 3.45e-06 3.5e-06 3.55e-06 3.6e-06 3.65e-06 3.7e-06 3.75e-06
.endc
.include measure/reads.ctl
.include measure/wordlines.ctl
.end
