.subckt didt_coil line_in line_out coilp coiln
R1 line_in line_mid 0.14
L1 line_mid line_out 1.04n
L2 coilp coil_mid 52.3n
R2 coil_mid coiln 212
K12 L1 L2 0.25
.ends didt_coil
