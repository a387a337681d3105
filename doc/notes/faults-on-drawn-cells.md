# Planted circuit faults that no longer reached a bench once the bootstrap was drawn

**Seen.** The first whole sign-off run with the drawn comparator and bootstraps in
signoff/bulrush.toml (`signoff run -j 6 signoff/bulrush.toml`, 2026-12-25 00:51 UTC, folder
build/signoff/bulrush) failed its faults check: "no item of spec:boot_ron went from pass to fail"
(fault_circuit, the main switch's size slip) and the same for spec:sndr (fault_circuit_model, the
ratio capacitor ten times too wide).

**Cause.** Both patches edit `cir/bulrush_bootstrap.sp`. With the bootstrap's layout key in the
configuration every bench simulates its extraction, so a slip in its schematic alone reaches no
simulation. A slip in its layout script alone breaks the LVS match that the extraction needs
(two variants of the boot capacitor's size, tried in a scratch copy, left its plates unconnected),
so it cannot stand in either.

**Fix.** Both circuit faults now sit in the switch cell, which is still simulated from its SPICE:
- fault_circuit: cap 9's VREF switch typed wr=1.2 for wr=12 (`tests/faults/
  circuit_dacsw_vref_switch_slip.patch`), caught by dac_settling: 60.7 ns against 35 ns at tt in
  a scratch run, 37 s of CPU a corner.
- fault_circuit_model: the B driver's output PMOS source typed VREF for VDD
  (`tests/faults/circuit_dacsw_vref_driver_slip.patch`): the P plates' lvt VREF switches see
  Vsg = 0 and leak all the time, and the transistors' VREF energy grows while the model's does not;
  energy_agreement read 60.6 % at ff_hot and 2.5 % at tt in a scratch run of the model bench.
  A third candidate, the comparator's inputs swapped in `cir/bulrush_adc.sp`, was dropped: the
  power run then had no early reset to check and the model bench stopped, which is a crash, not
  a row that fails.

**Check.** The clean-clone CI run of 054cc3b: faults 3 of 3 caught in signoff/bulrush.toml.
