* didt_window, extracted by Magic
.subckt didt_window vdd vss inp inn nbias en en_win flag_clr thr0 thr1 thr2 thr3 flag_hi flag_lo
Cw0 inp vss 3e-14
Cw1 inn vss 3.2e-14
Cw2 nbias vss 4e-15
.ends didt_window
