buffers: dco_clkbuf and cml_buffer on a tank imitation at 3.12, 3.28 and 3.7 GHz
.param freq=3.28g amp=0.4

* one supply per cell, for its own power
vddc vddc 0 {vdd}
vddm vddm 0 {vdd}

* tank imitation
* Each side is a sine behind the tank's parallel resistance, with the common mode of the
* complementary core (0.52 V at tt). 0.4 V a side is below the 0.53 V the DCO reaches at tt.
vcm cm 0 {0.43*vdd}
vsp sp cm sin(0 {amp} {freq})
vsn sn cm sin(0 {-amp} {freq})
rsp sp p 300
rsn sn n 300

xclk p n ckv ckvb vddc 0 dco_clkbuf
xcml p n outp outn vddm 0 cml_buffer

* divider clock load
* CKV clocks the first DIV2/3 cell and the re-timer, which draw 44, 47 and 49 fF of charge-equivalent
* capacitance at slow, tt and fast when they count on it. We load CKV with the largest. CKVB drives
* no cell in the loop and carries only the wire inside the buffer.
cckv ckv 0 49f

* PHY load
cphyp outp 0 250f
cphyn outn 0 250f

.option method=trap
.control
let settle = 6n
let cycles = 16
let step = 0.5p
let swing_min = 1e3
let duty_worst = 50
let clk_mw = 0
let cml_min = 1e6
let cml_mw_max = 0
let cin_max = 0
let runs = 0

foreach f 3.12e9 3.28e9 3.7e9
  alterparam freq = $f
  reset
  let fr = $f
  let tstop = settle + cycles/fr + 20p
  tran $&step $&tstop $&settle 2p
  let tend = time[length(time)-1]
  if tend < tstop - 1p
    echo "error: transient at $f Hz ended early"
    break
  end

  * uniform samples over whole cycles
  linearize v(p) v(n) v(sp) v(sn) v(ckv) v(ckvb) v(outp) v(outn) i(vddc) i(vddm) v(vddc)
  let per = 1/(fr*step)
  let last = floor(cycles*per) - 1
  let vsup = v(vddc)[0]
  let half = vsup/2

  * clock swing, worst cycle of either output
  let k = 0
  while k < cycles
    let i1 = floor(k*per)
    let i2 = floor((k+1)*per) - 1
    let a = v(ckv)[i1,i2]
    let b = v(ckvb)[i1,i2]
    let sa = vecmax(a) - vecmin(a)
    let sb = vecmax(b) - vecmin(b)
    if sa < swing_min
      let swing_min = sa
    end
    if sb < swing_min
      let swing_min = sb
    end
    let k = k + 1
  end

  * clock duty at mid-supply, farthest from 50 %
  let dp = 100*mean(v(ckv)[0,last] gt half)
  let dn = 100*mean(v(ckvb)[0,last] gt half)
  if abs(dp - 50) > abs(duty_worst - 50)
    let duty_worst = dp
  end
  if abs(dn - 50) > abs(duty_worst - 50)
    let duty_worst = dn
  end

  * supply power
  let pc = -1000*vsup*mean(i(vddc)[0,last])
  let pm = -1000*vsup*mean(i(vddm)[0,last])
  if pc > clk_mw
    let clk_mw = pc
  end
  if pm > cml_mw_max
    let cml_mw_max = pm
  end

  * CML differential swing, worst cycle, PHY band only
  if fr < 3.5e9
    let k = 0
    while k < cycles
      let i1 = floor(k*per)
      let i2 = floor((k+1)*per) - 1
      let d = v(outp)[i1,i2] - v(outn)[i1,i2]
      let vpp = 1000*(vecmax(d) - vecmin(d))
      if vpp < cml_min
        let cml_min = vpp
      end
      let k = k + 1
    end
  end

  * input capacitance of both cells, each side
  * The imaginary part of the fundamental admittance seen from the tank node, divided by omega.
  * It counts the large-signal capacitance that detunes the tank, not the small-signal one.
  let rtank = @rsp[resistance]
  let t = time[0,last]
  let w = 2*pi*fr
  let c1 = cos(w*t)
  let s1 = sin(w*t)
  let vp = v(p)[0,last]
  let ip = (v(sp)[0,last] - vp)/rtank
  let vn = v(n)[0,last]
  let in = (v(sn)[0,last] - vn)/rtank
  let cp = 1e15*(mean(ip*c1)*mean(vp*s1) - mean(ip*s1)*mean(vp*c1))/(w*(mean(vp*c1)^2 + mean(vp*s1)^2))
  let cn = 1e15*(mean(in*c1)*mean(vn*s1) - mean(in*s1)*mean(vn*c1))/(w*(mean(vn*c1)^2 + mean(vn*s1)^2))
  if cp > cin_max
    let cin_max = cp
  end
  if cn > cin_max
    let cin_max = cn
  end

  let runs = runs + 1
  destroy all
end

* figures only when every frequency ran
if runs = 3
  echo "ckv_swing_v = $&swing_min"
  echo "ckv_duty_pct = $&duty_worst"
  echo "clkbuf_mw = $&clk_mw"
  echo "cml_vppd_mv = $&cml_min"
  echo "cml_mw = $&cml_mw_max"
  echo "cin_ff = $&cin_max"
end
.endc
.end
