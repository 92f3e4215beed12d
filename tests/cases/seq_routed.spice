.subckt toggle clk rst_n q dvdd vss
Xinput1 net1 rst_n dvdd vss sg13g2_buf_1
Xq__DFF_PN0__1 net2 dvdd vss sg13g2_tiehi
Xq__DFF_PN0_ q_int clknet_0_clk stage_d net2 dvdd vss sg13g2_dfrbpq_1
Xclkbuf_0_clk clknet_0_clk clk dvdd vss sg13g2_buf_2
X_1_ stage_d q_int net1 dvdd vss sg13g2_nand2_1
Xoutput2 q q_int dvdd vss sg13g2_buf_1
XFILLER_0_0 dvdd vss sg13g2_fill_1
XFILLER_0_1 dvdd vss sg13g2_fill_2
.ends toggle
