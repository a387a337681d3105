bulrush_comparator offset: bisection of the differential input to the decision threshold
* One decision per step (CLK rises at 50 ns, read at 88 ns) at a DC input vos about VCM from
* ideal sources; under mismatch each sample keeps its draw across the steps. Prints offset_mv.

.include cir/bulrush_comparator.sp

.param vos = 0

VDD  vdd 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PULSE(0 {vdd} 50n 1n 1n 40n 200n)
VIP  inp 0 {vcm + vos/2}
VIN  inn 0 {vcm - vos/2}

XDUT inp inn clk outp outn rdy vdd vss bulrush_comparator
CLP outp 0 5f
CLN outn 0 5f
CLR rdy 0 5f

.control
set num_threads=1
save v(vdd) v(outp)
* +-24 mV (six sigma of the plan's 3 mV) in 10 steps to 47 uV: the threshold moves by up to
* 0.12 mV between these tolerances and reltol 1e-4 with a 20 ps ceiling, so finer steps buy nothing
let lo = -0.024
let hi = 0.024
let it = 0
let nok = 0
while it lt 10
  let mid = (lo + hi)/2
  alterparam vos = $&mid
  reset
  * step at most 50 ps: at 0.1 ns the threshold moved by 1 to 2 mV
  tran 20p 90n 0 50p
  let vddm = -1
  let od = -100
  meas tran vddm find v(vdd) at=10n
  meas tran od find v(outp) at=88n
  if od gt -50
    let nok = nok + 1
  end
  if od gt vddm/2
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
  destroy all
end
let offset = (lo + hi)/2*1e3
echo offset_steps = $&nok
* a threshold at the end of the range is not measured: no offset_mv, so the run fails
if abs(offset) lt 23.9
  if nok = 10
    let offset_mv = offset
    echo offset_mv = $&offset_mv
  end
end
.endc
.end
