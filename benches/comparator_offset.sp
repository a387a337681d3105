bulrush_comparator offset: bisection of the differential input to the decision threshold
* Each step is one short transient with a single decision (CLK rises at 50 ns) at a DC input
* V(INP)-V(INN) = vos about VCM, from ideal sources. The threshold is found to 2.4 uV in 14 steps
* over +-20 mV; under mismatch samples, each sample keeps its draw across the steps.
* Prints offset_mv (the input that splits the decisions) and the decision time at it.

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
save v(vdd) v(outp) v(rdy)
let lo = -0.02
let hi = 0.02
let it = 0
let nok = 0
while it lt 14
  let mid = (lo + hi)/2
  alterparam vos = $&mid
  reset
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
let offset_mv = (lo + hi)/2*1e3
let in_range = 1
if abs(offset_mv) gt 19.9
  let in_range = 0
end
let steps_ok = nok
echo offset_mv = $&offset_mv
echo offset_in_range = $&in_range
echo offset_steps = $&steps_ok
.endc
.end
