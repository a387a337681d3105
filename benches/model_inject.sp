bulrush-adc model: the gain from the input to a pair of the comparator's reset nodes, by charge injection
* The reset NMOS hold XP, XN (and DP, DN) at VSS until CKB falls; as they let go, each node keeps
* kT/C of noise, frozen there like a charge placed on it. Here a charge +q on @NP@ and -q on @NN@
* is placed in 10 ps from 2 ps after CKB falls through 0.1 VDD (the time the comparator transient
* model_cmp.sp found, with the same CLK), and the input that cancels it is bisected: the gain
* A = (2 q / C) / V_cancel refers that node pair's reset kT/C to the input with whatever gain the
* integration and the start of regeneration give it, with no window to read. q puts 1 mV on
* each node (C from model_cnode.sp), so V_cancel is hundreds of uV against a systematic offset
* of about 1 uV; the bisection spans +-@RANGE_MV@ mV in @STEPS@ steps. Tolerances: reltol 1e-4,
* step at most 5 ps, as model_cmp.sp.
.include @HEADER@
.include @NETLIST@
@PROBE@
.param vin = 0
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 30n 100n)
Vip inp 0 {vcm + vin/2}
Vin inn 0 {vcm - vin/2}
X1 inp inn clk outp outn rdy vdd 0 xp xn dp dn bulrush_comparator_probe
CLP outp 0 5f
CLN outn 0 5f
Iqp 0 @NP@ pwl(0 0 @T0@ 0 @T1@ @I@ @T2@ @I@ @T3@ 0)
Iqn @NN@ 0 pwl(0 0 @T0@ 0 @T1@ @I@ @T2@ @I@ @T3@ 0)
.options reltol=1e-4
.control
set num_threads=1
save v(outp)
let lo = -@RANGE_MV@e-3
let hi = @RANGE_MV@e-3
let it = 0
let nok = 0
while it lt @STEPS@
  let mid = (lo + hi)/2
  alterparam vin = $&mid
  reset
  tran 2p 30n 0 5p
  let od = -100
  meas tran od find v(outp) at=29n
  if od gt -50
    let nok = nok + 1
  end
  if od gt @VDD@/2
    let hi = mid
  else
    let lo = mid
  end
  let it = it + 1
  destroy all
end
let vc = (lo + hi)/2
echo "inject = $&vc $&nok"
.endc
.end
