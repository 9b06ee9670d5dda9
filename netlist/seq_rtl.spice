.subckt hembi_seq_rtl vdd vss clk_32k clk en srf cs we addr0 addr1 addr2 addr3 din0 din1 din2
+ din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 clk_req ready row_sel0
+ row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10
+ row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 act wr burst ref_en din_q0 din_q1 din_q2
+ din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14
+ din_q15

* INPUT BRIDGES
* Equal thresholds keep the bridge from passing an unknown level on a slow
* edge, which Icarus would take as two rising edges (0 to x, then x to 1).
ainputs [clk_32k clk en srf cs we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10
+ din9 din8 din7 din6 din5 din4 din3 din2 din1 din0]
+ [l_clk_32k l_clk l_en l_srf l_cs l_we l_addr3 l_addr2 l_addr1 l_addr0 l_din15 l_din14 l_din13
+ l_din12 l_din11 l_din10 l_din9 l_din8 l_din7 l_din6 l_din5 l_din4 l_din3 l_din2 l_din1 l_din0] threshold
.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p

* SEQUENCER
* Ports follow the module's declaration order, and the Icarus shim maps every
* vector most significant bit first.
asequencer [l_clk_32k l_clk l_en l_srf l_cs l_we l_addr3 l_addr2 l_addr1 l_addr0 l_din15
+ l_din14 l_din13 l_din12 l_din11 l_din10 l_din9 l_din8 l_din7 l_din6 l_din5 l_din4 l_din3
+ l_din2 l_din1 l_din0]
+ [q_clk_req q_ready q_row_sel15 q_row_sel14 q_row_sel13 q_row_sel12 q_row_sel11 q_row_sel10
+ q_row_sel9 q_row_sel8 q_row_sel7 q_row_sel6 q_row_sel5 q_row_sel4 q_row_sel3 q_row_sel2
+ q_row_sel1 q_row_sel0 q_act q_wr q_burst q_ref_en q_din_q15 q_din_q14 q_din_q13 q_din_q12
+ q_din_q11 q_din_q10 q_din_q9 q_din_q8 q_din_q7 q_din_q6 q_din_q5 q_din_q4 q_din_q3 q_din_q2
+ q_din_q1 q_din_q0] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/hembi_seq.vvp"] delay=50p

* OUTPUT BRIDGES
* Each output leaves through 500 ohm, about a flip-flop's output resistance, so that no bridge
* drives a kit buffer's gate directly.
aoutputs [q_clk_req q_ready q_row_sel15 q_row_sel14 q_row_sel13 q_row_sel12 q_row_sel11 q_row_sel10 q_row_sel9 q_row_sel8 q_row_sel7 q_row_sel6 q_row_sel5 q_row_sel4 q_row_sel3 q_row_sel2 q_row_sel1 q_row_sel0 q_act q_wr q_burst q_ref_en q_din_q15 q_din_q14 q_din_q13 q_din_q12 q_din_q11 q_din_q10 q_din_q9 q_din_q8 q_din_q7 q_din_q6 q_din_q5 q_din_q4 q_din_q3 q_din_q2 q_din_q1 q_din_q0] [o_clk_req o_ready o_row_sel15 o_row_sel14 o_row_sel13 o_row_sel12 o_row_sel11 o_row_sel10 o_row_sel9 o_row_sel8 o_row_sel7 o_row_sel6 o_row_sel5 o_row_sel4 o_row_sel3 o_row_sel2 o_row_sel1 o_row_sel0 o_act o_wr o_burst o_ref_en o_din_q15 o_din_q14 o_din_q13 o_din_q12 o_din_q11 o_din_q10 o_din_q9 o_din_q8 o_din_q7 o_din_q6 o_din_q5 o_din_q4 o_din_q3 o_din_q2 o_din_q1 o_din_q0] level
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
rout_clk_req o_clk_req clk_req 500
rout_ready o_ready ready 500
rout_row_sel15 o_row_sel15 row_sel15 500
rout_row_sel14 o_row_sel14 row_sel14 500
rout_row_sel13 o_row_sel13 row_sel13 500
rout_row_sel12 o_row_sel12 row_sel12 500
rout_row_sel11 o_row_sel11 row_sel11 500
rout_row_sel10 o_row_sel10 row_sel10 500
rout_row_sel9 o_row_sel9 row_sel9 500
rout_row_sel8 o_row_sel8 row_sel8 500
rout_row_sel7 o_row_sel7 row_sel7 500
rout_row_sel6 o_row_sel6 row_sel6 500
rout_row_sel5 o_row_sel5 row_sel5 500
rout_row_sel4 o_row_sel4 row_sel4 500
rout_row_sel3 o_row_sel3 row_sel3 500
rout_row_sel2 o_row_sel2 row_sel2 500
rout_row_sel1 o_row_sel1 row_sel1 500
rout_row_sel0 o_row_sel0 row_sel0 500
rout_act o_act act 500
rout_wr o_wr wr 500
rout_burst o_burst burst 500
rout_ref_en o_ref_en ref_en 500
rout_din_q15 o_din_q15 din_q15 500
rout_din_q14 o_din_q14 din_q14 500
rout_din_q13 o_din_q13 din_q13 500
rout_din_q12 o_din_q12 din_q12 500
rout_din_q11 o_din_q11 din_q11 500
rout_din_q10 o_din_q10 din_q10 500
rout_din_q9 o_din_q9 din_q9 500
rout_din_q8 o_din_q8 din_q8 500
rout_din_q7 o_din_q7 din_q7 500
rout_din_q6 o_din_q6 din_q6 500
rout_din_q5 o_din_q5 din_q5 500
rout_din_q4 o_din_q4 din_q4 500
rout_din_q3 o_din_q3 din_q3 500
rout_din_q2 o_din_q2 din_q2 500
rout_din_q1 o_din_q1 din_q1 500
rout_din_q0 o_din_q0 din_q0 500
.ends
