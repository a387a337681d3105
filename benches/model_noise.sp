bulrush-adc model: input-referred noise of the comparator's input pair (.noise, an estimate)
* In the integration phase the pair's channel noise is integrated on the drain and regenerating
* nodes for T_int together with the input; the latch only amplifies afterwards, and the tail's
* noise is common mode. So the comparator's input-referred noise is estimated as
*   sigma^2 = integral of S_in(f) |sinc(pi f T_int)|^2 df,  S_in = 2 S_device,
* S_device the input-referred noise density (thermal and flicker, from the kit's model at the
* corner) of one device of the pair, sized as in the cell (read from the netlist), biased as in
* the integration phase: gate at VCM, source at the tail node's mean over T_int, drain at the
* drain nodes' mean (model_cmp.sp). The model bench integrates from fs/4096 up and checks the
* result against the hand estimate 4 gamma k T / (gm T_int) (gamma = 2/3), which is
* kT/C of the integration nodes over the pair's gain gm T_int / C.
* The drain current is read through a 0 V source into a unit transresistance (H), so the
* output is the device's own drain current and inoise refers it to the gate.
* KLU breaks .noise: the Sparse solver is selected. No poly resistor and no 5 V device sits in
* this path (the kit's negative thermal noise of a fully-on nfet_g5v0d10v5 does not arise).
.include @HEADER@
.include @NETLIST@
.options sparse
Vdd vdd 0 {vdd}
Vs s 0 @VS@
Vg g 0 dc {vcm} ac 1
Vdr d dint 0
Vdint dint 0 @VD@
XM d g s @BULK@ @PAIR_MODEL@ @PAIR_PARAMS@
Hout out 0 Vdr 1
* the solver's check, a divider of two 10 kohm resistors beside it: .noise of V(RN) must give
* 4kT (R || R) at the corner's temperature, which the model bench checks to 2 %
Vrck rin 0 dc 0 ac 1
Rck1 rin rn 10k
Rck2 rn 0 10k
.control
set num_threads=1
op
let gm = @m.xm.m@PAIR_MODEL@[gm]
let id = abs(@m.xm.m@PAIR_MODEL@[id])
echo "pair_op = $&gm $&id"
noise v(out) vg dec 20 @FLO@ 100g
setplot noise1
wrdata @OUTFILE@ inoise_spectrum
noise v(rn) vrck lin 1 1meg 1meg
setplot noise3
let rck = onoise_spectrum
echo "check_onoise = $&rck"
.endc
.end
