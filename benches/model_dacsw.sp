bulrush-adc model: switch capacitance of each bottom plate (charge run of bulrush_dacsw)
* One cap at a time, in its own window of @TW_NS@ ns (window 0: nothing moves, the baseline),
* runs the cycle VCM -> +1 -> VCM -> -1 -> VCM, so each of its two plates visits VREF once.
* Each plate carries a small fixed linear load C_L, whose VREF charge C_L (VREF - VCM) a visit
* the model bench subtracts; what is left is the switch's own
* charge (junctions, overlaps, channel charge and gate kick, as the cell draws it), read as an
* equivalent capacitance to ground C_sw = q / (VREF - VCM). VREF, VCM ideal: the charge does not
* depend on the 50 ohm of the converter's bench. A failed measure keeps its old value, so qw
* is set to 1 C first, which the bench rejects.
.include @HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vref vref 0 {vref}
Vcm vcm 0 {vcm}
X1 BP9 BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN9 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0
+ DP9 DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0 DN9 DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ vref vcm vdd 0 bulrush_dacsw
* plate loads and the sequencer's levels (written by the model bench)
@LOADS@
@DRIVES@
.options method=gear
.control
set num_threads=1
save i(vref)
tran 0.1n @TSTOP_NS@n 0 0.1n
let w = 0
while w < @NWIN@
  let t0 = w*@TW_NS@e-9
  let t1 = (w+1)*@TW_NS@e-9
  let qw = 1
  meas tran qw integ i(vref) from=$&t0 to=$&t1
  let q_fc = -qw*1e15
  echo "qwin = $&w $&q_fc"
  let w = w + 1
end
.endc
.end
