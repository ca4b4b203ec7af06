* Subcircuit lines in the form of the kit's standard-cell SPICE, bodies left out.
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_nor2b_1 Y A B_N
+ VDD VSS
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_odd Y A VSS VDD
.ends
