hembi macro with its sequencer through one self-refresh period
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
.include ../netlist/seq_rtl.spice
.param vdd=1.8
.param period=50n edge=0.2n
* Gear integration. The run still stops on a time step too small near 65 us, inside the first
* refresh burst, with either integration method (doc/failures.md).
.option method=gear

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* HOST PROGRAM
ahost [h_run h_en h_srf h_cs h_we h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15] host
.model host d_source(input_file="$ROOT/build/stimuli/srf.txt")
ahostdrive [h_run h_en h_srf h_cs h_we h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15] [run en srf cs we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15] hostdrive
.model hostdrive dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* HOST CLOCK, GATED BY CLK_REQ
* The free-running clock is digital, so a stopped clock leaves the analog solver no edges to follow.
vrate rate 0 1
aoscillator rate d_free hostclock
.model hostclock d_osc(cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=180 rise_delay=10p fall_delay=10p)
aclocksense [clk_req] [d_enable] hostsense
.model hostsense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ainvert d_free d_free_n hostinvert
.model hostinvert d_inverter(rise_delay=10p fall_delay=10p)
agate d_enable d_free_n null null d_gate null hostlatch
.model hostlatch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aand [d_free d_gate] d_clock hostand
.model hostand d_and(rise_delay=10p fall_delay=10p)
aclockdrive [d_clock] [clock_gated] clockdrive
.model clockdrive dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
rclock clock_gated clk 200
vslow slow_source 0 pulse(0 {vdd} 3u 1n 1n 15.26u 30.52u)
rslow slow_source clk_32k 1k

* SEQUENCER AND MACRO
xsequencer vdd vss clk_32k clk en srf cs we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 clk_req ready row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 act wr burst ref_en din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 hembi_seq_rtl
xmacro clk ref_en act wr burst row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vdd vdd vdd vdd vdd vss hembi_macro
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

.control
set num_threads=1
save v(vdd) v(clk) v(ready) v(en) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) 
tran 20p 95.1u 0 5n
let vh = v(vdd)[0]/2
let period = 50e-9
set wlprefix = "xmacro.wl"
let timed = 0
compose read_starts values 9.42e-05 9.425e-05 9.43e-05 9.435e-05 9.44e-05 9.445e-05 9.45e-05 9.455e-05 9.46e-05 9.465e-05 9.47e-05 9.475e-05 9.48e-05 9.485e-05 9.49e-05 9.495e-05
compose expected_words values 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845 43690 21845
.endc
.include measure/reads.ctl
.end
