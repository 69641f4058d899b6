* CML output buffer: resistively loaded NMOS pair into the PHY load
.subckt cml_buffer p n outp outn vdd vss

* input coupling and gate bias
xcp p gn cap_cmim w=6u l=6u                     $ 55 fF, about 65 % of the tank swing reaches the pair
xcn n gp cap_cmim w=6u l=6u
xrp bias gp vss rhigh w=0.5u l=8u               $ 24 kohm, high-pass corner below 100 MHz
xrn bias gn vss rhigh w=0.5u l=8u

* reference branch, tapped for the gate bias
* rhigh falls by about a fifth from 27 to 125 C, which offsets the slow corner's loss of reference current.
xra vdd bias vss rhigh w=0.5u l=1u              $ 3.3 kohm, about 60 uA of reference
xrb bias ref vss rhigh w=0.5u l=1.9u            $ 5.9 kohm, gate bias about 1 V
xmr ref ref vss vss sg13_lv_nmos w=1u l=0.26u ad=0.34p as=0.34p pd=2.68u ps=2.68u          $ mirror unit, 1:96

* tail and pair
* The tail runs with about 0.15 V across it, at the edge of saturation, because the pair's gate
* bias can't rise further at 1.14 V without driving the pair into triode at the output troughs.
xmt tail ref vss vss sg13_lv_nmos w=96u l=0.26u ng=16 ad=18.24p as=20.04p pd=102.08u ps=114.68u   $ 96 units, about 4 mA at tt
xm1 outp gp tail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u   $ switches fully from 0.3 V of tank swing, 16 um keeps the input near 23 fF
xm2 outn gn tail vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u

* loads
xlp vdd outp vss rppd w=4u l=3u                 $ 210 ohm, pole near 2.8 GHz with the PHY load
xln vdd outn vss rppd w=4u l=3u

* estimated wire loads
cwp p vss 3f
cwn n vss 3f
cwgp gp vss 2f
cwgn gn vss 2f
cwt tail vss 5f
cwop outp vss 10f
cwon outn vss 10f
.ends cml_buffer
