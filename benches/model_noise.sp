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
* a 10 kohm resistor beside it: its 4kTR checks that .noise runs right with this solver
Rchk rn 0 10k
Vrn rn 0 0
.control
set num_threads=1
op
let gm = @m.xm.m@PAIR_MODEL@[gm]
let id = abs(@m.xm.m@PAIR_MODEL@[id])
echo "pair_op = $&gm $&id"
noise v(out) vg dec 20 @FLO@ 100g
setplot noise1
wrdata @OUTFILE@ inoise_spectrum
setplot noise2
let sn = onoise_total
echo "pair_onoise_total = $&sn"
.endc
.end
