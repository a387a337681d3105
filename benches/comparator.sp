bulrush_comparator block bench: decision time, RDY completion and lag, energy, idle current
* One transient of eleven decisions at the 12 MHz decision clock, then CLK held low for 2.5 us.
* Cycle k (k = 1..11), expected decision and the one before it:
*   k    1    2     3     4     5     6    7    8    9   10   11
*   vd  +50 +0.59 -0.59 -0.59 +0.59 +0.1 -0.1 -0.1 +0.1 -50  +50   (mV, V(INP)-V(INN))
*   dec  1    1     0     0     1     1    0    0    1    0    1
*   prev -    1     1     0     0     1    1    0    0    1    0
* so every small input (0.25 LSB = 0.59 mV and 0.1 mV, each sign) follows a decision of 1 and of 0.
* Inputs: ideal sources behind 1 kohm into 5 pF a side (the array's top plate), so kickback is
* seen and settles (tau 5 ns) before the next edge; the input steps 2 ns after CLK falls.
* Outputs loaded with 5 fF each (logic bridges).

.include cir/bulrush_comparator.sp

.param tper = 83.333n
.param t0   = 50n

VDD  vdd 0 {vdd}
VSS  vss 0 0

* CLK: 0/VDD, 1 ns edges, 50% duty, eleven rising edges from t0, then held low
VCKI cki 0 PULSE(0 1 {t0} 1n 1n {tper/2-1n} {tper})
BCLK clk 0 V = {vdd} * v(cki) * (time < t0 + 10.5*tper ? 1 : 0)

* differential input vd(t) in volts, stepping 2 ns after each CLK fall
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
RIP ip inp 1k
RIN in inn 1k
CIP inp 0 5p
CIN inn 0 5p

XDUT inp inn clk outp outn rdy vdd vss bulrush_comparator
CLP outp 0 5f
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
compose pv values 9 1 1 0 0 1 1 0 0 1 0
compose sm values 0 1 1 1 1 2 2 2 2 0 0
* input magnitude of each case in mV (its sign is that of the expected decision)
compose casemv values 50 0.59 0.59 0.59 0.59 0.1 0.1 0.1 0.1 50 50

let nwrong = 0
let nglitch = 0
let nmiss = 0
let tdmax = 0
let td25 = 0
let tdsmall = 0
let lagmin = 1000
let nlag = 0
let tfallmax = 0
let esum = 0
let necnt = 0
let k = 0
while k lt 11
  let tr = t0 + k*tper + 0.5e-9
  let tf = tr + tper/2
  let tend = tf - 1e-9
  let edec = ev[k]
  let kc = k + 1
  let tdec = -1
  let p = pv[k]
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
    * outputs at the RDY crossing must already show the new decision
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
    if dp ne edec
      let nwrong = nwrong + 1
      echo cycle $&kc OUTP at RDY wrong
    end
    if dn = edec
      let nwrong = nwrong + 1
      echo cycle $&kc OUTN at RDY wrong
    end
    * RDY must stay high once risen: a dip below VDD/2 later in the evaluation is a fault
    let trdyp = trdy + 0.2e-9
    let rmin = -1
    meas tran rmin min v(rdy) from=$&trdyp to=$&tend
    if rmin lt vh
      let nwrong = nwrong + 1
      echo cycle $&kc RDY fell during evaluation
    end
    * outputs before the decision: the previous one must be held through reset
    let opb = -100
    meas tran opb find v(outp) at=$&tr
    let pb = opb gt vh
    if k gt 0
      if pb ne p
        let nwrong = nwrong + 1
        echo cycle $&kc previous decision not held
      end
    end
    if k gt 0
      if p ne edec
        * decision changes: lag from the later of OUTP/OUTN crossing VDD/2 to RDY
        let tpx = -1
        let tnx = -1
        meas tran tpx when v(outp)=$&vh cross=1 from=$&tr to=$&tend
        meas tran tnx when v(outn)=$&vh cross=1 from=$&tr to=$&tend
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
      else
        * decision held: OUTP and OUTN must not cross VDD/2 in this evaluation
        let opmin = -1
        let onmax = -1
        if edec gt 0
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
  end
  * final decision just before reset
  let opf = -100
  meas tran opf find v(outp) at=$&tend
  if opf lt -50
    let nwrong = nwrong + 1
  end
  let dpf = opf gt vh
  if dpf ne edec
    let nwrong = nwrong + 1
    echo cycle $&kc final decision wrong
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
  let kc = k + 1
  let vdm = (2*edec - 1)*casemv[k]
  echo cycle $&kc vd_mV $&vdm dec $&edec tdec_ns $&tdec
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
echo rdy_fall_ns = $&rdy_fall_ns
echo e_dec_pj = $&e_dec_pj
echo i_idle_ua = $&i_idle_ua
echo kick_cm_mv = $&kick_cm_mv
echo kick_dm_uv = $&kick_dm_uv
echo kick_res_uv = $&kick_res_uv
echo measured = $&measured
.endc
.end
