bulrush_comparator systematic offset: the drawn cell, its inputs sampled onto 5 pF and floating
* No mismatch: the threshold measures what the extracted wiring (and the cell's own asymmetries,
* the latch's held state, the kick returned onto the sampling capacitors) moves. Each input is
* sampled onto 5 pF (the array's top plate) from VCM +- vos/2 through a 100 ohm switch that opens
* at 40 ns (80 time constants: settled); CLK rises at 50 ns on two floating plates, so the pair's
* kick returns onto them as in the converter. OUTP is read at 88 ns, one decision per step.
* Bisection of vos over +-3 mV in 12 steps: 1.5 uV, far under the 0.3 mV row.
* Numerics: reltol 1e-4 with a 20 ps step ceiling. Check on the extracted cell at tt (netlist of
* `signoff run -j 2 signoff/bulrush_comparator.toml`): -0.0022 mV here, -0.0022 mV with reltol
* 1e-5 and -0.0022 mV with a 10 ps step and ceiling (the same last step of the bisection each).
* Prints offset_mv (signed, V(INP) - V(INN) at the threshold) and offset_abs_mv (the row's figure).

.include cir/bulrush_comparator.sp

.param vos = 0

VDD  vdd 0 {vdd}
VSS  vss 0 0
VCLK clk 0 PULSE(0 {vdd} 50n 0.2n 0.2n 40n 200n)
VSMP smp 0 PWL(0 {vdd} 40n {vdd} 40.2n 0)
VIP  inp_s 0 {vcm + vos/2}
VIN  inn_s 0 {vcm - vos/2}
SIP  inp_s inp smp 0 sampsw
SIN  inn_s inn smp 0 sampsw
CIP  inp 0 5p
CIN  inn 0 5p
.model sampsw sw vt=0.9 vh=0.1 ron=100 roff=1e15

XDUT inp inn clk outp outn rdy vdd vss bulrush_comparator
CLP outp 0 5f
CLN outn 0 5f
CLR rdy 0 5f

.options reltol=1e-4

.control
set num_threads=1
save v(vdd) v(outp) v(inp) v(inn)
let lo = -0.003
let hi = 0.003
let it = 0
let nok = 0
while it lt 12
  let mid = (lo + hi)/2
  alterparam vos = $&mid
  reset
  tran 20p 90n 0 20p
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
if abs(offset) lt 2.99
  if nok = 12
    let offset_mv = offset
    let offset_abs_mv = abs(offset)
    echo offset_mv = $&offset_mv
    echo offset_abs_mv = $&offset_abs_mv
  end
end
.endc
.end
