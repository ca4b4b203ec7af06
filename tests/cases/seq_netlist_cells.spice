* Subcircuit lines in the form of the kit's standard-cell SPICE, one device a cell standing in for its body.
.subckt sg13g2_buf_1 X A VDD VSS
XN0 X A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_nor2b_1 Y A B_N
+ VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1
+ m=1
.ends
.subckt sg13g2_dfrbp_1 Q Q_N CLK D RESET_B VDD VSS
XN0 Q D VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
XP0 L_HI VSS VDD VDD sg13_lv_pmos w=1.155u l=130.00n ng=1 m=1
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
* End of subcircuit definition.
.subckt sg13g2_odd Y A VSS VDD
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
