dco tuning bench

.include $ROOT/spice/dco.sp

* supply
* The run starts from the operating point with the tank unbalanced, so that the open coarse
* plates already sit at their bias and only the oscillation has to build up.
vdd vdd 0 {vdd}
.ic v(xdco.p)=0.7 v(xdco.n)=0.3

* band bits, each source the complement of its bit, behind a kit inverter
* Every band is held long enough to settle from the largest bit that it toggles and is then
* measured over its last 1.6 ns, so the steps are not evenly spaced.
vb0 sb0 0 pwl(
+ 0 {vdd} 24.575n {vdd} 24.625n 0 27.575n 0 27.625n {vdd} 30.875n {vdd} 30.925n 0
+ 33.875n 0 33.925n {vdd} 37.975n {vdd} 38.025n 0 40.975n 0 41.025n {vdd} 44.275n {vdd} 44.325n 0
+ 47.275n 0 47.325n {vdd} 52.875n {vdd} 52.925n 0 55.875n 0 55.925n {vdd} 59.175n {vdd} 59.225n 0
+ 62.175n 0 62.225n {vdd} 66.275n {vdd} 66.325n 0 69.275n 0 69.325n {vdd} 72.575n {vdd} 72.625n 0
+ 75.575n 0 75.625n {vdd} 83.175n {vdd} 83.225n 0 86.175n 0 86.225n {vdd} 89.475n {vdd} 89.525n 0
+ 92.475n 0 92.525n {vdd} 96.575n {vdd} 96.625n 0 99.575n 0 99.625n {vdd} 102.875n {vdd} 102.925n 0
+ 105.875n 0 105.925n {vdd} 111.475n {vdd} 111.525n 0 114.475n 0 114.525n {vdd}
+ 117.775n {vdd} 117.825n 0 120.775n 0 120.825n {vdd} 124.875n {vdd} 124.925n 0
+ 127.875n 0 127.925n {vdd} 131.175n {vdd} 131.225n 0)
vb1 sb1 0 pwl(
+ 0 0 16.975n 0 17.025n {vdd} 27.575n {vdd} 27.625n 0 33.875n 0 33.925n {vdd} 40.975n {vdd} 41.025n 0
+ 47.275n 0 47.325n {vdd} 55.875n {vdd} 55.925n 0 62.175n 0 62.225n {vdd} 69.275n {vdd} 69.325n 0
+ 75.575n 0 75.625n {vdd} 86.175n {vdd} 86.225n 0 92.475n 0 92.525n {vdd} 99.575n {vdd} 99.625n 0
+ 105.875n 0 105.925n {vdd} 114.475n {vdd} 114.525n 0 120.775n 0 120.825n {vdd}
+ 127.875n {vdd} 127.925n 0)
vb2 sb2 0 pwl(
+ 0 {vdd} 33.875n {vdd} 33.925n 0 47.275n 0 47.325n {vdd} 62.175n {vdd} 62.225n 0
+ 75.575n 0 75.625n {vdd} 92.475n {vdd} 92.525n 0 105.875n 0 105.925n {vdd} 120.775n {vdd} 120.825n 0)
vb3 sb3 0 pwl(
+ 0 {vdd} 47.275n {vdd} 47.325n 0 75.575n 0 75.625n {vdd} 105.875n {vdd} 105.925n 0)
vb4 sb4 0 pwl(
+ 0 0 16.975n 0 17.025n {vdd} 75.575n {vdd} 75.625n 0)
xib0 b0 sb0 vdd 0 sg13g2_inv_1
xib1 b1 sb1 vdd 0 sg13g2_inv_1
xib2 b2 sb2 vdd 0 sg13g2_inv_1
xib3 b3 sb3 vdd 0 sg13g2_inv_1
xib4 b4 sb4 vdd 0 sg13g2_inv_1

* fine code, all zeros here and all ones in the second run
vfine sfine 0 {vdd}
xifine fall sfine vdd 0 sg13g2_inv_1

* prop code 0, 31 and 0 at band 18 (3.2 GHz at tt), then 16 for the sweep
vqlow sqlow 0 pwl(
+ 0 {vdd} 8.975n {vdd} 9.025n 0 12.975n 0 13.025n {vdd})
vqtop sqtop 0 pwl(
+ 0 {vdd} 8.975n {vdd} 9.025n 0 12.975n 0 13.025n {vdd} 16.975n {vdd} 17.025n 0)
xiqlow qlow sqlow vdd 0 sg13g2_inv_1
xiqtop qtop sqtop vdd 0 sg13g2_inv_1

xdco b0 b1 b2 b3 b4 fall fall fall fall fall fall fall fall fall fall fall
+ qlow qlow qlow qlow qtop ckv ckvb outp outn vdd 0 dco

* next stages: PHY load, divider clock input
cphy_p outp 0 250f
cphy_n outn 0 250f
xlck ckv_load ckv vdd 0 sg13g2_inv_4
xlckb ckvb_load ckvb vdd 0 sg13g2_inv_4

.option method=trap
.control

* core current from the tail and reference devices
save v(xdco.p) v(xdco.n) v(b0) v(b1) v(b2) v(b3) v(b4) v(qlow) v(qtop) v(fall)
+ @n.xdco.xcore.xmt.nsg13_lv_pmos[ids] @n.xdco.xcore.xmr.nsg13_lv_pmos[ids]

* fine code 0
tran 6p 134.200n 0 6p
let vd = v(xdco.p) - v(xdco.n)
let vc = (v(xdco.p) + v(xdco.n)) / 2
let icore = @n.xdco.xcore.xmt.nsg13_lv_pmos[ids] + @n.xdco.xcore.xmr.nsg13_lv_pmos[ids]
wrdata tuning_fine0.txt vd vc icore v(b0) v(b1) v(b2) v(b3) v(b4) v(qlow) v(qtop) v(fall)

* fine code 2047
alter vfine dc=0
tran 6p 134.200n 0 6p
let vd = v(xdco.p) - v(xdco.n)
let vc = (v(xdco.p) + v(xdco.n)) / 2
let icore = @n.xdco.xcore.xmt.nsg13_lv_pmos[ids] + @n.xdco.xcore.xmr.nsg13_lv_pmos[ids]
wrdata tuning_fine1.txt vd vc icore v(b0) v(b1) v(b2) v(b3) v(b4) v(qlow) v(qtop) v(fall)
.endc
.end
