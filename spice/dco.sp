* LC DCO with its clock and output buffers
.subckt dco b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 q0 q1 q2 q3 q4 ckv ckvb outp outn vdd vss
xcoil p n vss coil
xcore p n bias vdd vss dco_core
xcoarse p n b0 b1 b2 b3 b4 vdd vss dco_coarse
xfine p n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 q0 q1 q2 q3 q4 vdd vss dco_fine
xclkbuf p n ckv ckvb vdd vss dco_clkbuf
xcml p n outp outn vdd vss cml_buffer
.ends dco
