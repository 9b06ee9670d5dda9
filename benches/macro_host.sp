* HOST DRIVERS
ahostdrive [h_run h_en h_srf h_cs h_we h_addr0 h_addr1 h_addr2 h_addr3 h_din0 h_din1 h_din2 h_din3 h_din4 h_din5 h_din6 h_din7 h_din8 h_din9 h_din10 h_din11 h_din12 h_din13 h_din14 h_din15] [run en srf cs we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15] hostdrive
.model hostdrive dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)

* HOST CLOCK, GATED BY RUN AND CLK_REQ
* The host runs its clock while the macro asks for it and the host's own program lets it.
* The host's oscillator is a ring that runs only while the clock is wanted or its gate is still
* open, so a stopped clock leaves the simulator no events in the long idle spans.
aclocksense [run clk_req] [d_run d_request] hostsense
.model hostsense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
awanted [d_run d_request] d_enable hostand
aoscillate [d_enable d_gate] d_oscillate hostor
.model hostor d_or(rise_delay=10p fall_delay=10p)
aring [d_oscillate d_free_n] d_free hostring
.model hostring d_and(rise_delay={period/2-10p} fall_delay={period/2-10p})
ainvert d_free d_free_n hostinvert
.model hostinvert d_inverter(rise_delay=10p fall_delay=10p)
agate d_enable d_free_n null null d_gate null hostlatch
.model hostlatch d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
aand [d_free d_gate] d_clock hostand
.model hostand d_and(rise_delay=10p fall_delay=10p)
aclockdrive [d_clock] [clock_gated] clockdrive
.model clockdrive dac_bridge(out_low=0 out_high={vdd} t_rise={edge} t_fall={edge})
rclock clock_gated clk 200

* SEQUENCER AND MACRO
xsequencer vdd vss clk_32k clk en srf cs we addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 clk_req ready row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 act wr burst ref_en din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 hembi_seq_events
xmacro clk en ref_en act wr burst row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vdd vdd vdd vdd vdd vss hembi_macro

* PIN LOADS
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
