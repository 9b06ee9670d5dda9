.subckt hembi_macro clk en ref_en act wr burst row_sel0 row_sel1 row_sel2 row_sel3 row_sel4 row_sel5 row_sel6 row_sel7 row_sel8 row_sel9 row_sel10 row_sel11 row_sel12 row_sel13 row_sel14 row_sel15 din_q0 din_q1 din_q2 din_q3 din_q4 din_q5 din_q6 din_q7 din_q8 din_q9 din_q10 din_q11 din_q12 din_q13 din_q14 din_q15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 vdd vdd_wl vdd_timing vdd_bias vdd_out vdd_body vss
* LOGIC INPUT BUFFERS
xbufclk clk vss vss vdd_out vdd_out clk_b sky130_fd_sc_hd__buf_4
xbufact act vss vss vdd_out vdd_out act_b sky130_fd_sc_hd__buf_2
xbufwr wr vss vss vdd_out vdd_out wr_b sky130_fd_sc_hd__buf_4 $ also the data select of all 16 columns
xbufburst burst vss vss vdd_out vdd_out burst_b sky130_fd_sc_hd__buf_2
xbufref ref_en vss vss vdd_out vdd_out ref_en_b sky130_fd_sc_hd__buf_2
xbufen en vss vss vdd_out vdd_out en_b sky130_fd_sc_hd__buf_2
xbufsel0 row_sel0 vss vss vdd_out vdd_out sel0 sky130_fd_sc_hd__buf_1
xbufsel1 row_sel1 vss vss vdd_out vdd_out sel1 sky130_fd_sc_hd__buf_1
xbufsel2 row_sel2 vss vss vdd_out vdd_out sel2 sky130_fd_sc_hd__buf_1
xbufsel3 row_sel3 vss vss vdd_out vdd_out sel3 sky130_fd_sc_hd__buf_1
xbufsel4 row_sel4 vss vss vdd_out vdd_out sel4 sky130_fd_sc_hd__buf_1
xbufsel5 row_sel5 vss vss vdd_out vdd_out sel5 sky130_fd_sc_hd__buf_1
xbufsel6 row_sel6 vss vss vdd_out vdd_out sel6 sky130_fd_sc_hd__buf_1
xbufsel7 row_sel7 vss vss vdd_out vdd_out sel7 sky130_fd_sc_hd__buf_1
xbufsel8 row_sel8 vss vss vdd_out vdd_out sel8 sky130_fd_sc_hd__buf_1
xbufsel9 row_sel9 vss vss vdd_out vdd_out sel9 sky130_fd_sc_hd__buf_1
xbufsel10 row_sel10 vss vss vdd_out vdd_out sel10 sky130_fd_sc_hd__buf_1
xbufsel11 row_sel11 vss vss vdd_out vdd_out sel11 sky130_fd_sc_hd__buf_1
xbufsel12 row_sel12 vss vss vdd_out vdd_out sel12 sky130_fd_sc_hd__buf_1
xbufsel13 row_sel13 vss vss vdd_out vdd_out sel13 sky130_fd_sc_hd__buf_1
xbufsel14 row_sel14 vss vss vdd_out vdd_out sel14 sky130_fd_sc_hd__buf_1
xbufsel15 row_sel15 vss vss vdd_out vdd_out sel15 sky130_fd_sc_hd__buf_1
xbufdin0 din_q0 vss vss vdd_out vdd_out din0 sky130_fd_sc_hd__buf_1
xbufdin1 din_q1 vss vss vdd_out vdd_out din1 sky130_fd_sc_hd__buf_1
xbufdin2 din_q2 vss vss vdd_out vdd_out din2 sky130_fd_sc_hd__buf_1
xbufdin3 din_q3 vss vss vdd_out vdd_out din3 sky130_fd_sc_hd__buf_1
xbufdin4 din_q4 vss vss vdd_out vdd_out din4 sky130_fd_sc_hd__buf_1
xbufdin5 din_q5 vss vss vdd_out vdd_out din5 sky130_fd_sc_hd__buf_1
xbufdin6 din_q6 vss vss vdd_out vdd_out din6 sky130_fd_sc_hd__buf_1
xbufdin7 din_q7 vss vss vdd_out vdd_out din7 sky130_fd_sc_hd__buf_1
xbufdin8 din_q8 vss vss vdd_out vdd_out din8 sky130_fd_sc_hd__buf_1
xbufdin9 din_q9 vss vss vdd_out vdd_out din9 sky130_fd_sc_hd__buf_1
xbufdin10 din_q10 vss vss vdd_out vdd_out din10 sky130_fd_sc_hd__buf_1
xbufdin11 din_q11 vss vss vdd_out vdd_out din11 sky130_fd_sc_hd__buf_1
xbufdin12 din_q12 vss vss vdd_out vdd_out din12 sky130_fd_sc_hd__buf_1
xbufdin13 din_q13 vss vss vdd_out vdd_out din13 sky130_fd_sc_hd__buf_1
xbufdin14 din_q14 vss vss vdd_out vdd_out din14 sky130_fd_sc_hd__buf_1
xbufdin15 din_q15 vss vss vdd_out vdd_out din15 sky130_fd_sc_hd__buf_1

* TIMING AND BIAS
xtiming clk_b act_b wr_b burst_b wlen dwl_enable pre_n sen sae bpulse strobe wde blrst vdd_timing vss hembi_timing
xbias ref_en_b en_b vclamp vdd_bias vss hembi_bias

* WORDLINE DRIVERS
xwldrv0 sel0 wlen wl0 vdd_wl vss hembi_wldrv
xwldrv1 sel1 wlen wl1 vdd_wl vss hembi_wldrv
xwldrv2 sel2 wlen wl2 vdd_wl vss hembi_wldrv
xwldrv3 sel3 wlen wl3 vdd_wl vss hembi_wldrv
xwldrv4 sel4 wlen wl4 vdd_wl vss hembi_wldrv
xwldrv5 sel5 wlen wl5 vdd_wl vss hembi_wldrv
xwldrv6 sel6 wlen wl6 vdd_wl vss hembi_wldrv
xwldrv7 sel7 wlen wl7 vdd_wl vss hembi_wldrv
xwldrv8 sel8 wlen wl8 vdd_wl vss hembi_wldrv
xwldrv9 sel9 wlen wl9 vdd_wl vss hembi_wldrv
xwldrv10 sel10 wlen wl10 vdd_wl vss hembi_wldrv
xwldrv11 sel11 wlen wl11 vdd_wl vss hembi_wldrv
xwldrv12 sel12 wlen wl12 vdd_wl vss hembi_wldrv
xwldrv13 sel13 wlen wl13 vdd_wl vss hembi_wldrv
xwldrv14 sel14 wlen wl14 vdd_wl vss hembi_wldrv
xwldrv15 sel15 wlen wl15 vdd_wl vss hembi_wldrv

xwldrvref vdd_wl dwl_enable dwl vdd_wl vss hembi_wldrv $ reference wordline through the same driver, so it rises with the row

* COLUMNS
xcolumn0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din0 one0 zero0 vdd vdd_body vss hembi_column
xcolumn1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din1 one1 zero1 vdd vdd_body vss hembi_column
xcolumn2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din2 one2 zero2 vdd vdd_body vss hembi_column
xcolumn3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din3 one3 zero3 vdd vdd_body vss hembi_column
xcolumn4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din4 one4 zero4 vdd vdd_body vss hembi_column
xcolumn5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din5 one5 zero5 vdd vdd_body vss hembi_column
xcolumn6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din6 one6 zero6 vdd vdd_body vss hembi_column
xcolumn7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din7 one7 zero7 vdd vdd_body vss hembi_column
xcolumn8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din8 one8 zero8 vdd vdd_body vss hembi_column
xcolumn9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din9 one9 zero9 vdd vdd_body vss hembi_column
xcolumn10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din10 one10 zero10 vdd vdd_body vss hembi_column
xcolumn11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din11 one11 zero11 vdd vdd_body vss hembi_column
xcolumn12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din12 one12 zero12 vdd vdd_body vss hembi_column
xcolumn13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din13 one13 zero13 vdd vdd_body vss hembi_column
xcolumn14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din14 one14 zero14 vdd vdd_body vss hembi_column
xcolumn15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 dwl pre_n vclamp sen sae bpulse wde blrst wr_b din15 one15 zero15 vdd vdd_body vss hembi_column

* OUTPUT LATCHES
xdout0 one0 zero0 strobe dout0 vdd_out vss hembi_dout
xdout1 one1 zero1 strobe dout1 vdd_out vss hembi_dout
xdout2 one2 zero2 strobe dout2 vdd_out vss hembi_dout
xdout3 one3 zero3 strobe dout3 vdd_out vss hembi_dout
xdout4 one4 zero4 strobe dout4 vdd_out vss hembi_dout
xdout5 one5 zero5 strobe dout5 vdd_out vss hembi_dout
xdout6 one6 zero6 strobe dout6 vdd_out vss hembi_dout
xdout7 one7 zero7 strobe dout7 vdd_out vss hembi_dout
xdout8 one8 zero8 strobe dout8 vdd_out vss hembi_dout
xdout9 one9 zero9 strobe dout9 vdd_out vss hembi_dout
xdout10 one10 zero10 strobe dout10 vdd_out vss hembi_dout
xdout11 one11 zero11 strobe dout11 vdd_out vss hembi_dout
xdout12 one12 zero12 strobe dout12 vdd_out vss hembi_dout
xdout13 one13 zero13 strobe dout13 vdd_out vss hembi_dout
xdout14 one14 zero14 strobe dout14 vdd_out vss hembi_dout
xdout15 one15 zero15 strobe dout15 vdd_out vss hembi_dout

* WIRE ESTIMATES
* The columns are drawn, so the lines that cross them (wordlines, control lines, vclamp) carry
* their extracted wire inside each column. What is left is the run from the timing and bias
* blocks to the first column, and from each column to its output latch.
cdwlenable dwl_enable vss 15f $ timing block to the reference wordline driver
cwlen wlen vss 30f $ wordline enable to the 16 drivers
cpre_n pre_n vss 10f $ timing block to the first column
csen sen vss 10f $ timing block to the first column
csae sae vss 10f $ timing block to the first column
cbpulse bpulse vss 10f $ timing block to the first column
cstrobe strobe vss 30f $ timing block along the 16 output latches
cwde wde vss 10f $ timing block to the first column
cblrst blrst vss 10f $ timing block to the first column
cwr_b wr_b vss 10f $ input buffer to the first column
cvclamp vclamp vss 10f $ bias block to the first column
cone0 one0 vss 3f $ column to its output latch
czero0 zero0 vss 3f
cone1 one1 vss 3f $ column to its output latch
czero1 zero1 vss 3f
cone2 one2 vss 3f $ column to its output latch
czero2 zero2 vss 3f
cone3 one3 vss 3f $ column to its output latch
czero3 zero3 vss 3f
cone4 one4 vss 3f $ column to its output latch
czero4 zero4 vss 3f
cone5 one5 vss 3f $ column to its output latch
czero5 zero5 vss 3f
cone6 one6 vss 3f $ column to its output latch
czero6 zero6 vss 3f
cone7 one7 vss 3f $ column to its output latch
czero7 zero7 vss 3f
cone8 one8 vss 3f $ column to its output latch
czero8 zero8 vss 3f
cone9 one9 vss 3f $ column to its output latch
czero9 zero9 vss 3f
cone10 one10 vss 3f $ column to its output latch
czero10 zero10 vss 3f
cone11 one11 vss 3f $ column to its output latch
czero11 zero11 vss 3f
cone12 one12 vss 3f $ column to its output latch
czero12 zero12 vss 3f
cone13 one13 vss 3f $ column to its output latch
czero13 zero13 vss 3f
cone14 one14 vss 3f $ column to its output latch
czero14 zero14 vss 3f
cone15 one15 vss 3f $ column to its output latch
czero15 zero15 vss 3f
.ends
