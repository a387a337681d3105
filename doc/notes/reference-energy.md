# Reference energy per conversion against the plan's EMCS and MCS figures

**Run:** the power bench in CI on a clean clone (`make test`, 2026-12-24, report
build/signoff/bulrush/report.json): eight conversions at 1 MS/s, tt, codes 31, 996, 197, 817,
356, 657, 466, 590 (the inputs of tests/cases/power_codes.sp, moved by the converter's 1.5 %
gain error). VREF delivered 2.386 pJ a conversion, **163.6 Cu·VREF²** (Cu = 10.125 fF);
analog_power 8.11 uW (VDDA 5.73 pJ, VREF 2.39 pJ, VCM 0 a conversion); reset_lead_ns 35 ns over
33 early resets: every reset plate reached VCM at least 35 ns before the next cap left it.

**Ideal array on the same codes** (the error model's ideal array, `conversion_energy` in model/bulrush_model.py, codes 31 996
197 817 356 657 466 590: charge conservation, no parasitics, reset first): EMCS 148.0, plain MCS 169.4 Cu·VREF².
Over all 1024 codes the same model gives 149.0 and 170.2, the plan's 148.8 and 170.2 (the
0.2 is the reset of cap 1 after a disagreeing tenth decision, which the sequencer also makes).

**Reading:** the transistors draw 10.5 % more than ideal EMCS and 3.4 % less than ideal MCS. The
excess over ideal EMCS is the bottom-plate parasitics that VREF charges with each plate (the
array's estimated 0.35 fF a unit, 3.5 %, and the switches' drain junctions) and the top-plate
parasitic of about 85 fF, which changes how charge redistributes at each move; neither is in
the ideal figure. The model (a later part) carries the parasitics from the netlist and is the
comparison that the energy_agreement row judges; this note shows only that the early reset is
present and ordered (reset_lead_ns) and that the energy lies where the parasitics put it.
