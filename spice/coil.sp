* tank coil, pi model (not drawn, the kit has no inductor)
.subckt coil p n vss
.param inductance={1.5n*coil_scale}
.param series_res={2*3.14159265*3.2g*inductance/10}

l1 p mid {inductance}
r1 mid n {series_res}  $ Q = 10 at 3.2 GHz

* oxide and substrate shunts, each end
c_ox_p p sub_p 60f  $ estimate, under 2 % of the tank capacitance
r_sub_p sub_p vss 400  $ estimate, costs about 7 % of the coil Q
c_sub_p sub_p vss 15f
c_ox_n n sub_n 60f
r_sub_n sub_n vss 400
c_sub_n sub_n vss 15f
.ends coil
