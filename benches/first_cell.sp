first_cell bench: the first DIV2/3 cell on a CKV chirp with the second cell, dividing by 4 and then by 5
.include $ROOT/spice/div23.sp
.param f0=2.8e9 f1=5.6e9 tc=80n k={(f1-f0)/tc}
* tc is half the run, which the tran line below gives as 160n

vdd vdd 0 {vdd}

* CKV chirp from f0 to f1 twice, behind the kit inverters nearest the clock buffer's last two stages
* The phase is the integral of the frequency, so it stays continuous where the second chirp
* starts again from f0. The tanh squares the sine to edges of about 25 ps.
bck ck0 0 v = {vdd}/2*(1+tanh(3*sin(6.283185307*(f0*time + 0.5*k*(time < tc ? time*time : tc*tc + (time-tc)*(time-tc))))))
xck1 ck1 ck0 vdd 0 sg13g2_inv_4
xck2 ckv ck1 vdd 0 sg13g2_inv_8

* restart at the start and again where the modulus bit rises
vrs rs0 0 pwl(0 0 1n 0 1.02n {vdd} {tc-0.5n} {vdd} {tc-0.48n} 0 {tc+1n} 0 {tc+1.02n} {vdd})
xrs rst rs0 vdd 0 sg13g2_inv_1
xrsb rstb rst vdd 0 sg13g2_inv_1

* P low for the first chirp, high for the second
* The second cell always swallows, so its modulus output asks the first cell for a third CKV
* period once in every fo2 cycle, and the pair counts 4 and then 5.
vp ps 0 pwl(0 {vdd} {tc-0.5n} {vdd} {tc-0.48n} 0)
xp p ps vdd 0 sg13g2_inv_1
vlow low 0 0

xdut ckv mo2 p rst fo fob mo vdd 0 div23_tspc

* next stages: the second cell on fo and mo2, and the re-timer on mo, fo and fob
xcell2 fo vdd low rst rstb fo2 fob2 mo2 vdd 0 div23
xretimer mo ckv fo fob fob2 low low low low low rst fb vdd 0 retimer
cfb fb 0 15f

* wire between the cells until their parent is drawn
cwmo mo 0 1.0f
cwfo fo 0 1.5f
cwfob fob 0 0.8f

.option method=trap klu
.control
tran 2p 160n 0 5p
wrdata first_cell.dat v(ckv) v(fo2) v(p) v(rst)
.endc
.end
