hembi self-refresh power, sequencer at transistor level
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
.include ../build/seq/hembi_seq.spice
.param vdd=1.8
.param period=50n edge=0.2n
.param tick3=1.3u tick4=4u tick5=5u high=0.2u
.csparam tick3={tick3} tick4={tick4} tick5={tick5}
* Gear integration. The trapezoidal rule rings by hundreds of microamperes in the sequencer's
* supply branch in idle, which spoils the window edges of the energy sums.
* klu: the KLU solver. On macro_patterns at tt it factored the matrix of the sixteen drawn
* columns six times faster than the default solver, on nearly the same time points (doc/failures.md).
.option method=gear klu

* SUPPLIES
vsupply vdd 0 {vdd}
vss vss 0 0

* SUPPLY BRANCHES
varray vdd vdd_array 0
vwl vdd vdd_wl 0
vtiming vdd vdd_timing 0
vbias vdd vdd_bias 0
vout vdd vdd_out 0
vbody vdd vdd_body 0
vseq vdd vdd_seq 0

* CHECKERBOARD HELD IN THE ARRAY BEFORE ENABLE
* The storage nodes go by the extracted column's names (xcell0_storage for xcell0.storage).
.ic v(xmacro.xcolumn0.xcell0_storage)=0 v(xmacro.xcolumn1.xcell0_storage)=1.0 v(xmacro.xcolumn2.xcell0_storage)=0 v(xmacro.xcolumn3.xcell0_storage)=1.0
.ic v(xmacro.xcolumn4.xcell0_storage)=0 v(xmacro.xcolumn5.xcell0_storage)=1.0 v(xmacro.xcolumn6.xcell0_storage)=0 v(xmacro.xcolumn7.xcell0_storage)=1.0
.ic v(xmacro.xcolumn8.xcell0_storage)=0 v(xmacro.xcolumn9.xcell0_storage)=1.0 v(xmacro.xcolumn10.xcell0_storage)=0 v(xmacro.xcolumn11.xcell0_storage)=1.0
.ic v(xmacro.xcolumn12.xcell0_storage)=0 v(xmacro.xcolumn13.xcell0_storage)=1.0 v(xmacro.xcolumn14.xcell0_storage)=0 v(xmacro.xcolumn15.xcell0_storage)=1.0
.ic v(xmacro.xcolumn0.xcell1_storage)=1.0 v(xmacro.xcolumn1.xcell1_storage)=0 v(xmacro.xcolumn2.xcell1_storage)=1.0 v(xmacro.xcolumn3.xcell1_storage)=0
.ic v(xmacro.xcolumn4.xcell1_storage)=1.0 v(xmacro.xcolumn5.xcell1_storage)=0 v(xmacro.xcolumn6.xcell1_storage)=1.0 v(xmacro.xcolumn7.xcell1_storage)=0
.ic v(xmacro.xcolumn8.xcell1_storage)=1.0 v(xmacro.xcolumn9.xcell1_storage)=0 v(xmacro.xcolumn10.xcell1_storage)=1.0 v(xmacro.xcolumn11.xcell1_storage)=0
.ic v(xmacro.xcolumn12.xcell1_storage)=1.0 v(xmacro.xcolumn13.xcell1_storage)=0 v(xmacro.xcolumn14.xcell1_storage)=1.0 v(xmacro.xcolumn15.xcell1_storage)=0
.ic v(xmacro.xcolumn0.xcell2_storage)=0 v(xmacro.xcolumn1.xcell2_storage)=1.0 v(xmacro.xcolumn2.xcell2_storage)=0 v(xmacro.xcolumn3.xcell2_storage)=1.0
.ic v(xmacro.xcolumn4.xcell2_storage)=0 v(xmacro.xcolumn5.xcell2_storage)=1.0 v(xmacro.xcolumn6.xcell2_storage)=0 v(xmacro.xcolumn7.xcell2_storage)=1.0
.ic v(xmacro.xcolumn8.xcell2_storage)=0 v(xmacro.xcolumn9.xcell2_storage)=1.0 v(xmacro.xcolumn10.xcell2_storage)=0 v(xmacro.xcolumn11.xcell2_storage)=1.0
.ic v(xmacro.xcolumn12.xcell2_storage)=0 v(xmacro.xcolumn13.xcell2_storage)=1.0 v(xmacro.xcolumn14.xcell2_storage)=0 v(xmacro.xcolumn15.xcell2_storage)=1.0
.ic v(xmacro.xcolumn0.xcell3_storage)=1.0 v(xmacro.xcolumn1.xcell3_storage)=0 v(xmacro.xcolumn2.xcell3_storage)=1.0 v(xmacro.xcolumn3.xcell3_storage)=0
.ic v(xmacro.xcolumn4.xcell3_storage)=1.0 v(xmacro.xcolumn5.xcell3_storage)=0 v(xmacro.xcolumn6.xcell3_storage)=1.0 v(xmacro.xcolumn7.xcell3_storage)=0
.ic v(xmacro.xcolumn8.xcell3_storage)=1.0 v(xmacro.xcolumn9.xcell3_storage)=0 v(xmacro.xcolumn10.xcell3_storage)=1.0 v(xmacro.xcolumn11.xcell3_storage)=0
.ic v(xmacro.xcolumn12.xcell3_storage)=1.0 v(xmacro.xcolumn13.xcell3_storage)=0 v(xmacro.xcolumn14.xcell3_storage)=1.0 v(xmacro.xcolumn15.xcell3_storage)=0
.ic v(xmacro.xcolumn0.xcell4_storage)=0 v(xmacro.xcolumn1.xcell4_storage)=1.0 v(xmacro.xcolumn2.xcell4_storage)=0 v(xmacro.xcolumn3.xcell4_storage)=1.0
.ic v(xmacro.xcolumn4.xcell4_storage)=0 v(xmacro.xcolumn5.xcell4_storage)=1.0 v(xmacro.xcolumn6.xcell4_storage)=0 v(xmacro.xcolumn7.xcell4_storage)=1.0
.ic v(xmacro.xcolumn8.xcell4_storage)=0 v(xmacro.xcolumn9.xcell4_storage)=1.0 v(xmacro.xcolumn10.xcell4_storage)=0 v(xmacro.xcolumn11.xcell4_storage)=1.0
.ic v(xmacro.xcolumn12.xcell4_storage)=0 v(xmacro.xcolumn13.xcell4_storage)=1.0 v(xmacro.xcolumn14.xcell4_storage)=0 v(xmacro.xcolumn15.xcell4_storage)=1.0
.ic v(xmacro.xcolumn0.xcell5_storage)=1.0 v(xmacro.xcolumn1.xcell5_storage)=0 v(xmacro.xcolumn2.xcell5_storage)=1.0 v(xmacro.xcolumn3.xcell5_storage)=0
.ic v(xmacro.xcolumn4.xcell5_storage)=1.0 v(xmacro.xcolumn5.xcell5_storage)=0 v(xmacro.xcolumn6.xcell5_storage)=1.0 v(xmacro.xcolumn7.xcell5_storage)=0
.ic v(xmacro.xcolumn8.xcell5_storage)=1.0 v(xmacro.xcolumn9.xcell5_storage)=0 v(xmacro.xcolumn10.xcell5_storage)=1.0 v(xmacro.xcolumn11.xcell5_storage)=0
.ic v(xmacro.xcolumn12.xcell5_storage)=1.0 v(xmacro.xcolumn13.xcell5_storage)=0 v(xmacro.xcolumn14.xcell5_storage)=1.0 v(xmacro.xcolumn15.xcell5_storage)=0
.ic v(xmacro.xcolumn0.xcell6_storage)=0 v(xmacro.xcolumn1.xcell6_storage)=1.0 v(xmacro.xcolumn2.xcell6_storage)=0 v(xmacro.xcolumn3.xcell6_storage)=1.0
.ic v(xmacro.xcolumn4.xcell6_storage)=0 v(xmacro.xcolumn5.xcell6_storage)=1.0 v(xmacro.xcolumn6.xcell6_storage)=0 v(xmacro.xcolumn7.xcell6_storage)=1.0
.ic v(xmacro.xcolumn8.xcell6_storage)=0 v(xmacro.xcolumn9.xcell6_storage)=1.0 v(xmacro.xcolumn10.xcell6_storage)=0 v(xmacro.xcolumn11.xcell6_storage)=1.0
.ic v(xmacro.xcolumn12.xcell6_storage)=0 v(xmacro.xcolumn13.xcell6_storage)=1.0 v(xmacro.xcolumn14.xcell6_storage)=0 v(xmacro.xcolumn15.xcell6_storage)=1.0
.ic v(xmacro.xcolumn0.xcell7_storage)=1.0 v(xmacro.xcolumn1.xcell7_storage)=0 v(xmacro.xcolumn2.xcell7_storage)=1.0 v(xmacro.xcolumn3.xcell7_storage)=0
.ic v(xmacro.xcolumn4.xcell7_storage)=1.0 v(xmacro.xcolumn5.xcell7_storage)=0 v(xmacro.xcolumn6.xcell7_storage)=1.0 v(xmacro.xcolumn7.xcell7_storage)=0
.ic v(xmacro.xcolumn8.xcell7_storage)=1.0 v(xmacro.xcolumn9.xcell7_storage)=0 v(xmacro.xcolumn10.xcell7_storage)=1.0 v(xmacro.xcolumn11.xcell7_storage)=0
.ic v(xmacro.xcolumn12.xcell7_storage)=1.0 v(xmacro.xcolumn13.xcell7_storage)=0 v(xmacro.xcolumn14.xcell7_storage)=1.0 v(xmacro.xcolumn15.xcell7_storage)=0
.ic v(xmacro.xcolumn0.xcell8_storage)=0 v(xmacro.xcolumn1.xcell8_storage)=1.0 v(xmacro.xcolumn2.xcell8_storage)=0 v(xmacro.xcolumn3.xcell8_storage)=1.0
.ic v(xmacro.xcolumn4.xcell8_storage)=0 v(xmacro.xcolumn5.xcell8_storage)=1.0 v(xmacro.xcolumn6.xcell8_storage)=0 v(xmacro.xcolumn7.xcell8_storage)=1.0
.ic v(xmacro.xcolumn8.xcell8_storage)=0 v(xmacro.xcolumn9.xcell8_storage)=1.0 v(xmacro.xcolumn10.xcell8_storage)=0 v(xmacro.xcolumn11.xcell8_storage)=1.0
.ic v(xmacro.xcolumn12.xcell8_storage)=0 v(xmacro.xcolumn13.xcell8_storage)=1.0 v(xmacro.xcolumn14.xcell8_storage)=0 v(xmacro.xcolumn15.xcell8_storage)=1.0
.ic v(xmacro.xcolumn0.xcell9_storage)=1.0 v(xmacro.xcolumn1.xcell9_storage)=0 v(xmacro.xcolumn2.xcell9_storage)=1.0 v(xmacro.xcolumn3.xcell9_storage)=0
.ic v(xmacro.xcolumn4.xcell9_storage)=1.0 v(xmacro.xcolumn5.xcell9_storage)=0 v(xmacro.xcolumn6.xcell9_storage)=1.0 v(xmacro.xcolumn7.xcell9_storage)=0
.ic v(xmacro.xcolumn8.xcell9_storage)=1.0 v(xmacro.xcolumn9.xcell9_storage)=0 v(xmacro.xcolumn10.xcell9_storage)=1.0 v(xmacro.xcolumn11.xcell9_storage)=0
.ic v(xmacro.xcolumn12.xcell9_storage)=1.0 v(xmacro.xcolumn13.xcell9_storage)=0 v(xmacro.xcolumn14.xcell9_storage)=1.0 v(xmacro.xcolumn15.xcell9_storage)=0
.ic v(xmacro.xcolumn0.xcell10_storage)=0 v(xmacro.xcolumn1.xcell10_storage)=1.0 v(xmacro.xcolumn2.xcell10_storage)=0 v(xmacro.xcolumn3.xcell10_storage)=1.0
.ic v(xmacro.xcolumn4.xcell10_storage)=0 v(xmacro.xcolumn5.xcell10_storage)=1.0 v(xmacro.xcolumn6.xcell10_storage)=0 v(xmacro.xcolumn7.xcell10_storage)=1.0
.ic v(xmacro.xcolumn8.xcell10_storage)=0 v(xmacro.xcolumn9.xcell10_storage)=1.0 v(xmacro.xcolumn10.xcell10_storage)=0 v(xmacro.xcolumn11.xcell10_storage)=1.0
.ic v(xmacro.xcolumn12.xcell10_storage)=0 v(xmacro.xcolumn13.xcell10_storage)=1.0 v(xmacro.xcolumn14.xcell10_storage)=0 v(xmacro.xcolumn15.xcell10_storage)=1.0
.ic v(xmacro.xcolumn0.xcell11_storage)=1.0 v(xmacro.xcolumn1.xcell11_storage)=0 v(xmacro.xcolumn2.xcell11_storage)=1.0 v(xmacro.xcolumn3.xcell11_storage)=0
.ic v(xmacro.xcolumn4.xcell11_storage)=1.0 v(xmacro.xcolumn5.xcell11_storage)=0 v(xmacro.xcolumn6.xcell11_storage)=1.0 v(xmacro.xcolumn7.xcell11_storage)=0
.ic v(xmacro.xcolumn8.xcell11_storage)=1.0 v(xmacro.xcolumn9.xcell11_storage)=0 v(xmacro.xcolumn10.xcell11_storage)=1.0 v(xmacro.xcolumn11.xcell11_storage)=0
.ic v(xmacro.xcolumn12.xcell11_storage)=1.0 v(xmacro.xcolumn13.xcell11_storage)=0 v(xmacro.xcolumn14.xcell11_storage)=1.0 v(xmacro.xcolumn15.xcell11_storage)=0
.ic v(xmacro.xcolumn0.xcell12_storage)=0 v(xmacro.xcolumn1.xcell12_storage)=1.0 v(xmacro.xcolumn2.xcell12_storage)=0 v(xmacro.xcolumn3.xcell12_storage)=1.0
.ic v(xmacro.xcolumn4.xcell12_storage)=0 v(xmacro.xcolumn5.xcell12_storage)=1.0 v(xmacro.xcolumn6.xcell12_storage)=0 v(xmacro.xcolumn7.xcell12_storage)=1.0
.ic v(xmacro.xcolumn8.xcell12_storage)=0 v(xmacro.xcolumn9.xcell12_storage)=1.0 v(xmacro.xcolumn10.xcell12_storage)=0 v(xmacro.xcolumn11.xcell12_storage)=1.0
.ic v(xmacro.xcolumn12.xcell12_storage)=0 v(xmacro.xcolumn13.xcell12_storage)=1.0 v(xmacro.xcolumn14.xcell12_storage)=0 v(xmacro.xcolumn15.xcell12_storage)=1.0
.ic v(xmacro.xcolumn0.xcell13_storage)=1.0 v(xmacro.xcolumn1.xcell13_storage)=0 v(xmacro.xcolumn2.xcell13_storage)=1.0 v(xmacro.xcolumn3.xcell13_storage)=0
.ic v(xmacro.xcolumn4.xcell13_storage)=1.0 v(xmacro.xcolumn5.xcell13_storage)=0 v(xmacro.xcolumn6.xcell13_storage)=1.0 v(xmacro.xcolumn7.xcell13_storage)=0
.ic v(xmacro.xcolumn8.xcell13_storage)=1.0 v(xmacro.xcolumn9.xcell13_storage)=0 v(xmacro.xcolumn10.xcell13_storage)=1.0 v(xmacro.xcolumn11.xcell13_storage)=0
.ic v(xmacro.xcolumn12.xcell13_storage)=1.0 v(xmacro.xcolumn13.xcell13_storage)=0 v(xmacro.xcolumn14.xcell13_storage)=1.0 v(xmacro.xcolumn15.xcell13_storage)=0
.ic v(xmacro.xcolumn0.xcell14_storage)=0 v(xmacro.xcolumn1.xcell14_storage)=1.0 v(xmacro.xcolumn2.xcell14_storage)=0 v(xmacro.xcolumn3.xcell14_storage)=1.0
.ic v(xmacro.xcolumn4.xcell14_storage)=0 v(xmacro.xcolumn5.xcell14_storage)=1.0 v(xmacro.xcolumn6.xcell14_storage)=0 v(xmacro.xcolumn7.xcell14_storage)=1.0
.ic v(xmacro.xcolumn8.xcell14_storage)=0 v(xmacro.xcolumn9.xcell14_storage)=1.0 v(xmacro.xcolumn10.xcell14_storage)=0 v(xmacro.xcolumn11.xcell14_storage)=1.0
.ic v(xmacro.xcolumn12.xcell14_storage)=0 v(xmacro.xcolumn13.xcell14_storage)=1.0 v(xmacro.xcolumn14.xcell14_storage)=0 v(xmacro.xcolumn15.xcell14_storage)=1.0
.ic v(xmacro.xcolumn0.xcell15_storage)=1.0 v(xmacro.xcolumn1.xcell15_storage)=0 v(xmacro.xcolumn2.xcell15_storage)=1.0 v(xmacro.xcolumn3.xcell15_storage)=0
.ic v(xmacro.xcolumn4.xcell15_storage)=1.0 v(xmacro.xcolumn5.xcell15_storage)=0 v(xmacro.xcolumn6.xcell15_storage)=1.0 v(xmacro.xcolumn7.xcell15_storage)=0
.ic v(xmacro.xcolumn8.xcell15_storage)=1.0 v(xmacro.xcolumn9.xcell15_storage)=0 v(xmacro.xcolumn10.xcell15_storage)=1.0 v(xmacro.xcolumn11.xcell15_storage)=0
.ic v(xmacro.xcolumn12.xcell15_storage)=1.0 v(xmacro.xcolumn13.xcell15_storage)=0 v(xmacro.xcolumn14.xcell15_storage)=1.0 v(xmacro.xcolumn15.xcell15_storage)=0

* HOST PROGRAM
ahost [h_run h_en h_srf h_cs h_we h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15] host
.model host d_source(input_file="$ROOT/build/stimuli/srf_power.txt")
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

* TIMER CLOCK
* Two quick ticks release the timer's reset, the third starts the burst, and the last two are
* the ticks of the period that fall outside the burst. Each tick is measured in a window of its
* own, so the ticks need not come at 32.768 kHz.
vslow slow_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.3u {vdd} 0.301u 0 0.4u 0 0.401u {vdd} 0.5u {vdd} 0.501u 0
+ {tick3} 0 {tick3+1n} {vdd} {tick3+high} {vdd} {tick3+high+1n} 0
+ {tick4} 0 {tick4+1n} {vdd} {tick4+high} {vdd} {tick4+high+1n} 0
+ {tick5} 0 {tick5+1n} {vdd} {tick5+high} {vdd} {tick5+high+1n} 0)
rslow slow_source clk_32k 1k

* SEQUENCER AND MACRO
xsequencer vdd_seq vss clk_32k clk en srf cs we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 clk_req ready row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 act wr burst ref_en din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 hembi_seq
xmacro clk en ref_en act wr burst row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd_array vdd_wl vdd_timing vdd_bias vdd_out vdd_body vss hembi_macro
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
* The host's digital parts make ngspice cut trtol from 7 to 1 for the whole circuit; put back the
* analog default. On four burst rows of the macro alone it reads the
* array and body energies 1.3% and 2.3% low against reltol 1e-4 at a 1 ns step (trtol 1: 0.2%
* and 0.7% low).
set xtrtol=7
save v(vdd) v(clk_req) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15) i(varray) i(vwl) i(vtiming) i(vbias) i(vout) i(vbody) i(vseq)
tran 1n 8.1u 0 5n

* WINDOWS
let supply_volts = v(vdd)[0]
let period = 3/32768
let burst_start = tick3 - 0.1e-6
let burst_stop = tick3 + 2.4e-6
let tick_start = vector(2)
let tick_stop = vector(2)
let tick_start[0] = tick4 - 0.1e-6
let tick_stop[0] = tick4 + 0.6e-6
let tick_start[1] = tick5 - 0.1e-6
let tick_stop[1] = tick5 + 0.6e-6
let idle_start = tick5 + 1e-6
let idle_stop = tick5 + 3e-6
set supplies = ( varray vwl vtiming vbias vout vbody vseq )
set request = clk_req

* BURST ROWS
* Every row must be refreshed once in the burst window, so that the energy is that of a whole
* burst: each wordline's high time is taken from the integral of its voltage.
let rows_refreshed = 0
let wl_areas = vector(16)
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wl_peak max v(xmacro.wl{$row}) from=$&burst_start to=$&burst_stop
  meas tran wl_area integ v(xmacro.wl{$row}) from=$&burst_start to=$&burst_stop
  if wl_peak > supply_volts/2
    let rows_refreshed = rows_refreshed + 1
  end
  let wl_areas[$row] = wl_area/supply_volts
end
let wl_high_min_ns = 1e9*vecmin(wl_areas)
let wl_high_max_ns = 1e9*vecmax(wl_areas)
echo "rows_refreshed = $&rows_refreshed"
echo "wl_high_min_ns = $&wl_high_min_ns"
echo "wl_high_max_ns = $&wl_high_max_ns"
.endc
.include measure/energy.ctl
.end
