bulrush_comparator block bench: decision time, RDY completion and lag, energy, idle current
* Eleven decisions at the 12 MHz decision clock, each judged against the decision it ends with,
* then CLK held low for 2.5 us (idle current).

.include cir/bulrush_comparator.sp

.param tper = 83.333n
.param t0   = 50n

VDD  vdd 0 {vdd}
VSS  vss 0 0

* CLK: 0/VDD, 1 ns edges, 50% duty, eleven rising edges from t0, then held low (cut once the
* eleventh fall has ended, so that fall is timed as the other ten)
VCKI cki 0 PULSE(0 1 {t0} 1n 1n {tper/2-1n} {tper})
BCLK clk 0 V = {vdd} * v(cki) * (time < t0 + 10.5*tper + 2n ? 1 : 0)

* differential input vd(t) in volts, stepping 2 ns after each CLK fall. Cycle k = 1..11:
*   vd  +50 +0.59 -0.59 -0.59 +0.59 +0.1 -0.1 -0.1 +0.1 -50 +50 mV, sign 1 1 0 0 1 1 0 0 1 0 1,
* so every small input (0.25 LSB = 0.59 mV and 0.1 mV, each sign) follows a decision of 1 and of 0
VVD vd 0 PWL(
+ 0 50m
+ {t0+0*tper+tper/2+2n} 50m     {t0+0*tper+tper/2+3n} 0.59m
+ {t0+1*tper+tper/2+2n} 0.59m   {t0+1*tper+tper/2+3n} -0.59m
+ {t0+2*tper+tper/2+2n} -0.59m  {t0+2*tper+tper/2+3n} -0.59m
+ {t0+3*tper+tper/2+2n} -0.59m  {t0+3*tper+tper/2+3n} 0.59m
+ {t0+4*tper+tper/2+2n} 0.59m   {t0+4*tper+tper/2+3n} 0.1m
+ {t0+5*tper+tper/2+2n} 0.1m    {t0+5*tper+tper/2+3n} -0.1m
+ {t0+6*tper+tper/2+2n} -0.1m   {t0+6*tper+tper/2+3n} -0.1m
+ {t0+7*tper+tper/2+2n} -0.1m   {t0+7*tper+tper/2+3n} 0.1m
+ {t0+8*tper+tper/2+2n} 0.1m    {t0+8*tper+tper/2+3n} -50m
+ {t0+9*tper+tper/2+2n} -50m    {t0+9*tper+tper/2+3n} 50m )
BIP ip 0 V = {vcm} + 0.5*v(vd)
BIN in 0 V = {vcm} - 0.5*v(vd)
RIP ip inp 1k $ behind 1 kohm into 5 pF a side (the array's top plate): the kick is seen and settles (tau 5 ns) before the next edge
RIN in inn 1k
CIP inp 0 5p
CIN inn 0 5p

XDUT inp inn clk outp outn rdy vdd vss bulrush_comparator
CLP outp 0 5f $ logic bridges
CLN outn 0 5f
CLR rdy 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn) v(rdy) v(inp) v(inn) v(vd) i(vdd)
tran 10p 3.45u 0 50p

let tper = 83.333e-9
let t0 = 50e-9
let vddm = -1
meas tran vddm find v(vdd) at=10n
let vh = vddm/2
compose ev values 1 1 0 0 1 1 0 0 1 0 1
compose sm values 0 1 1 1 1 2 2 2 2 0 0
* input magnitude of each case in mV (its sign is ev)
compose casemv values 50 0.59 0.59 0.59 0.59 0.1 0.1 0.1 0.1 50 50

let nwrong = 0
let nglitch = 0
let nmiss = 0
let nsmall = 0
let tdmax = 0
let td25 = 0
let tdsmall = 0
let lagmin = 1000
let nlag = 0
let tfallmax = 0
let esum = 0
let necnt = 0
let dprev = -1
let k = 0
while k lt 11
  let tr = t0 + k*tper + 0.5e-9
  let tf = tr + tper/2
  let tend = tf - 1e-9
  let edec = ev[k]
  let kc = k + 1
  let tdec = -1
  * the decision this cycle ends with: OUTP/OUTN held just before reset
  let opf = -100
  let onf = -100
  meas tran opf find v(outp) at=$&tend
  meas tran onf find v(outn) at=$&tend
  if opf lt -50
    let nwrong = nwrong + 1
  end
  if onf lt -50
    let nwrong = nwrong + 1
  end
  let dfin = opf gt vh
  let dfinn = onf gt vh
  if dfinn = dfin
    let nwrong = nwrong + 1
    echo cycle $&kc OUTP and OUTN not complementary at the end of evaluation
  end
  * the sign is judged from 0.25 LSB (0.59 mV) up; at 0.1 mV the offset may decide
  if casemv[k] ge 0.59
    if dfin ne edec
      let nwrong = nwrong + 1
      echo cycle $&kc final decision against the input sign
    end
  else
    if dfin ne edec
      let nsmall = nsmall + 1
    end
  end
  * RDY rise (decision time)
  let trdy = -1
  meas tran trdy when v(rdy)=$&vh rise=1 from=$&tr to=$&tf
  if trdy lt 0
    let nmiss = nmiss + 1
    let nwrong = nwrong + 1
    echo cycle $&kc no RDY rise
  else
    let tdec = (trdy - tr)*1e9
    if tdec gt tdmax
      let tdmax = tdec
    end
    if sm[k] = 1
      if tdec gt td25
        let td25 = tdec
      end
    end
    if sm[k] = 2
      if tdec gt tdsmall
        let tdsmall = tdec
      end
    end
    * outputs at the RDY crossing must already show the decision the cycle ends with
    let opv = -100
    let onv = -100
    meas tran opv find v(outp) at=$&trdy
    meas tran onv find v(outn) at=$&trdy
    if opv lt -50
      let nwrong = nwrong + 1
    end
    if onv lt -50
      let nwrong = nwrong + 1
    end
    let dp = opv gt vh
    let dn = onv gt vh
    if dp ne dfin
      let nwrong = nwrong + 1
      echo cycle $&kc OUTP at RDY not the final decision
    end
    if dn = dfin
      let nwrong = nwrong + 1
      echo cycle $&kc OUTN at RDY not the final decision
    end
    * RDY must stay high once risen: a dip below VDD/2 later in the evaluation is a fault
    let trdyp = trdy + 0.2e-9
    let rmin = -1
    meas tran rmin min v(rdy) from=$&trdyp to=$&tend
    if rmin lt vh
      let nwrong = nwrong + 1
      echo cycle $&kc RDY fell during evaluation
    end
  end
  if k gt 0
    * outputs as evaluation starts: the previous cycle's decision, held through reset
    let opb = -100
    let onb = -100
    meas tran opb find v(outp) at=$&tr
    meas tran onb find v(outn) at=$&tr
    let pb = opb gt vh
    let nb = onb gt vh
    if pb ne dprev
      let nwrong = nwrong + 1
      echo cycle $&kc previous decision not held (OUTP)
    end
    if nb = dprev
      let nwrong = nwrong + 1
      echo cycle $&kc previous decision not held (OUTN)
    end
    if dprev ne dfin
      * decision changes: lag from the later of OUTP/OUTN crossing VDD/2 to RDY
      let tpx = -1
      let tnx = -1
      meas tran tpx when v(outp)=$&vh cross=1 from=$&tr to=$&tend
      meas tran tnx when v(outn)=$&vh cross=1 from=$&tr to=$&tend
      if tpx lt 0
        let nwrong = nwrong + 1
        echo cycle $&kc OUTP changed outside the evaluation
      end
      if tnx lt 0
        let nwrong = nwrong + 1
        echo cycle $&kc OUTN changed outside the evaluation
      end
      if trdy gt 0
        if tpx gt 0
          if tnx gt 0
            let tset = tpx
            if tnx gt tpx
              let tset = tnx
            end
            let lag = (trdy - tset)*1e9
            let nlag = nlag + 1
            if lag lt lagmin
              let lagmin = lag
            end
            echo cycle $&kc lag_ns $&lag
          end
        end
      end
    else
      * decision held: OUTP and OUTN must not cross VDD/2 in this evaluation
      let opmin = -1
      let onmax = -1
      if dfin gt 0
        meas tran opmin min v(outp) from=$&tr to=$&tend
        meas tran onmax max v(outn) from=$&tr to=$&tend
      else
        meas tran opmin min v(outn) from=$&tr to=$&tend
        meas tran onmax max v(outp) from=$&tr to=$&tend
      end
      if opmin lt vh
        let nglitch = nglitch + 1
        echo cycle $&kc output glitched low
      end
      if onmax gt vh
        let nglitch = nglitch + 1
        echo cycle $&kc output glitched high
      end
    end
  end
  * RDY fall after CLK falls
  let tfe = tf + 20e-9
  let trf = -1
  meas tran trf when v(rdy)=$&vh fall=1 from=$&tf to=$&tfe
  if trf lt 0
    let nwrong = nwrong + 1
    echo cycle $&kc RDY did not fall
  else
    let tfl = (trf - tf)*1e9
    if tfl gt tfallmax
      let tfallmax = tfl
    end
  end
  * energy per decision over the whole clock cycle, 0.25 LSB cases
  if sm[k] = 1
    let qd = 1
    let ta = tr - 1.5e-9
    let tb = ta + tper
    meas tran qd integ i(vdd) from=$&ta to=$&tb
    if qd lt 1
      let esum = esum - qd*vddm
      let necnt = necnt + 1
    end
  end
  let vdm = (2*edec - 1)*casemv[k]
  echo cycle $&kc vd_mV $&vdm dec $&dfin tdec_ns $&tdec
  let dprev = dfin
  let k = k + 1
end

* kickback: peak common-mode and differential disturbance in cycle 3 (-0.59 mV), and the
* differential error left at the next decision (cycle 4 has the same input)
let ta = t0 + 2*tper
let tb = ta + tper/2
let vdif = v(inp)-v(inn)
let vcmi = (v(inp)+v(inn))/2
let vcm0 = -1
meas tran vcm0 find vcmi at=45n
let vcmd = abs(vcmi - vcm0)
let kcm = -1
let kdp = -1
let kdn = 1
meas tran kcm max vcmd from=$&ta to=$&tb
meas tran kdp max vdif from=$&ta to=$&tb
meas tran kdn min vdif from=$&ta to=$&tb
let tnx4 = t0 + 3*tper - 0.5e-9
let kres = 1
meas tran kres find vdif at=$&tnx4

* idle current: CLK low from the last fall (t0 + 10.5 tper) to 3.45 us; the last 1 us
let iid = 1
meas tran iid avg i(vdd) from=2.45u to=3.45u

* every figure checked as measured in this run
let ok = 1
if nlag lt 1
  let ok = 0
end
if necnt lt 4
  let ok = 0
end
if iid gt 0.99
  let ok = 0
end
if kres gt 0.99
  let ok = 0
end
if kcm lt 0
  let ok = 0
end
let t_dec_ns = tdmax
let t_dec_025_ns = td25
let t_dec_small_ns = tdsmall
let rdy_lag_ns = lagmin
let rdy_wrong = nwrong
let rdy_miss = nmiss
let out_glitch = nglitch
let dec_01_against_sign = nsmall
let rdy_fall_ns = tfallmax
let e_dec_pj = esum/necnt*1e12
let i_idle_ua = -iid*1e6
let kick_cm_mv = (kcm)*1e3
let kick_dm_uv = (kdp - kdn)*1e6
let kick_res_uv = (kres + 0.59e-3)*1e6
let measured = ok
echo t_dec_ns = $&t_dec_ns
echo t_dec_025_ns = $&t_dec_025_ns
echo t_dec_small_ns = $&t_dec_small_ns
echo rdy_lag_ns = $&rdy_lag_ns
echo rdy_wrong = $&rdy_wrong
echo rdy_miss = $&rdy_miss
echo out_glitch = $&out_glitch
echo dec_01_against_sign = $&dec_01_against_sign
echo rdy_fall_ns = $&rdy_fall_ns
echo e_dec_pj = $&e_dec_pj
echo i_idle_ua = $&i_idle_ua
echo kick_cm_mv = $&kick_cm_mv
echo kick_dm_uv = $&kick_dm_uv
echo kick_res_uv = $&kick_res_uv
echo measured = $&measured
.endc
.end
