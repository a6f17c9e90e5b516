.subckt small clk rst q hi vdd vss
Xu1 reset_n rst vdd vss sg13g2_inv_1
Xu2 q open_u2_Q_N clk state_0_ reset_n vdd vss sg13g2_dfrbp_1
Xu3 state_0_ rst q vdd vss sg13g2_nand2b_1
Xu4 hi vdd vss sg13g2_tiehi
.ends small
