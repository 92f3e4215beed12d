.subckt toggle clk rst_n q dvdd vss
X_1_ stage_d_0 q dvdd vss sg13g2_inv_1
X_2_ q clk stage_d_0 _0_ dvdd vss sg13g2_dfrbpq_1
X_3_ stage_d_1 q rst_n dvdd vss sg13g2_nand2_1
X_4_ _0_ dvdd vss sg13g2_tiehi
.ends toggle
