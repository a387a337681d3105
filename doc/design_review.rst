Design review findings and where each is covered
================================================

The plan's design review (*bulrush-adc: design review of the architecture*, findings R1 to R8)
and the second review of the plan (cases C1 to C3) are kept here, one row each: the failing case,
its severity, the fix, and the test or run that covers it. "Pending" names a part that is not
built yet; it stands on the list ``signoff/pending`` until it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In a 4-clock test frame SMP falls and all twenty plates move on the same edge; unequal
       P/N transients while the switch closes give 0.4 to 3 LSB that normal mode never has.
     - serious
     - 5-clock frame: the state is applied at rising edge 4, one clock after sampling; SDO shows
       the decision from rising edge 5.
     - ``rtl/bulrush_seq.sv`` frames; the testmode bench at every corner (carry_err_lsb,
       cap9_err_lsb); the logic smoke deck (frame timing); the logic bench (row logic_bench:
       SMP and DP/DN never change on one edge, in conversions and test frames; a copy of the
       sequencer applying the state at t3 failed it).
   * - R2
     - RDY = X + Y strobes the SR latch before its output settles; the register takes the old
       decision (after power-down the first conversion of +0.8 FS gives 511).
     - serious
     - RDY is a completion signal inside the comparator cell (see C3 for its final form).
     - comparator bench (rdy_wrong, rdy_lag_ns, both decisions after each previous decision, at
       every corner); wake and linearity benches.
   * - R3
     - A signed sum of power-down currents reduces to the current into VSSA and hides VREF
       leaking into VCM.
     - serious
     - Each source's delivered current averaged on its own, a sinking source counted zero, the
       parts summed and printed.
     - powerdown bench at every corner (i_vdda_ua, i_vref_ua, i_vcm_ua, idd_ua);
       its script's test ``Powerdown.test_sinking_source_counts_zero``.
   * - R4
     - The plan's MiM mismatch coefficient was six times smaller than the kit's.
     - serious
     - The model takes 2.8 %·um/sqrt(W·L). The kit's model set that sign-off loads draws
       0.47 %·um (design note *The kit's two MiM mismatch coefficients*), so the transistor
       samples are the tighter case.
     - the model bench at every corner (row inl_yield: peak INL at the 95th percentile of
       1000 draws at 2.8 %·um, 0.25 to 0.26 LSB; 0.06 LSB at 0.47 %·um, printed beside it);
       the mismatch samples of dc_linearity_tt and testmode_carry_mismatch (0.47 %·um).
   * - R5
     - The test-mode figure's reference (511 -> 512) carries no capacitor, so it cannot show the
       test mode working with a capacitor moving.
     - serious
     - The testmode bench also finds the cap-9-alone state against the normal 767 -> 768
       transition.
     - testmode bench (cap9_err_lsb beside carry_err_lsb). No planted fault removes array
       units (fault_circuit is a sampling-switch size slip, fault_layout a bus short caught by
       LVS).
   * - R6
     - "No terminal pair above 1.98 V" cannot hold for a boosted gate.
     - minor
     - Vgs, Vgd and Vds of every device within 1.98 V.
     - bootstrap bench at every corner (rows boot_vgs, boot_vgd, boot_vds), with full-scale
       steps from the previous sample, at 0.05 ns steps. Met at tt and ss_cold; at ff_hot
       1.990 V after three recorded attempts (first cut up to 2.054 V): every switching node
       is kicked past its rail by its driver's edge, and at ff_hot VDD is the limit itself
       (pending, design note *bootstrap: device stress at ff_hot, the bottom plate and the
       edges*).
   * - R7
     - The reset window was over-allocated (35 ns left 1.7 ns for bridges and drivers).
     - minor
     - The early reset has 32 ns.
     - power bench: reset_lead_ns (row early_reset_order) and the reference energy per
       conversion; the model bench's comparison of that energy with the model's on the same
       codes (row energy_agreement, under 1 % at every corner).
   * - R8
     - The CI budget assumed one wave of runs.
     - minor
     - One conversion at most about 20 s; measured in the first step.
     - design note *CPU time of one conversion*; the CI log's wall time.
   * - C1
     - cmp leads rdy by a fraction of a nanosecond; in routed logic the rdy-clocked register can
       keep the old decision while every row passes (RTL has no gate delays; an SDC with only CLK
       leaves it untimed).
     - serious
     - RDY lags the settled OUTP/OUTN by at least 1 ns (two long-channel inverters in the cell);
       the sequencer registers cmp on rdy with a one-hot enable that is stable a half clock
       before.
     - comparator bench: rdy_lag_ns at every corner (row cmp_rdy_lag, at least 1 ns; 1.23 ns at
       ff_hot); the logic smoke deck (capture on rdy); the flow (bench flow: rdy a clock, cmp
       to settle 1.23 ns before it, every crossing, the captures' clear and cmp_clk's gate
       timed at the slow and fast corners with a 5 % derate; the script fails on any
       unconstrained endpoint; cmp into the rdy flops 0.19 ns of setup slack at the slow
       corner, design note *Sequencer through OpenROAD's stock flow*).
   * - C2
     - A sequencer that clears the previous cap on the rising edge, with the next cap, passes
       every row, energy agreement included (error 12.5 to 14.3 % against 15 %).
     - serious
     - The power bench checks that each reset plate reaches VCM before the next plate leaves it.
     - power bench at every corner: reset_lead_ns (row early_reset_order, at least 5 ns), the
       script's tests ``Power.test_late_reset_is_caught`` and
       ``Power.test_kick_away_from_the_move_is_no_move`` (design note *Early-reset order at
       ss_cold: a neighbour's kick read as a move*); the logic bench over every code (row
       logic_bench: each disagreeing decision's cap reaches VCM after RDY and before the next
       rising edge, and the next cap leaves VCM at that edge) with the planted fault
       fault_logic (the reset registered on the clock: 9666 failures, every code right).
   * - C3
     - With RDY = X·OUTP + Y·OUTN, X and Y rise together at the start of a decision; X passing
       the threshold while the latch still holds OUTP = 1 raises RDY on the old decision.
     - serious
     - RDY = X·/Y·OUTP + Y·/X·OUTN with skewed thresholds: the losing node must be low too.
     - comparator bench: inputs of +-0.1 and +-0.59 mV after each previous decision, at every
       corner (row cmp_rdy_completion), each cycle's RDY judged against the decision that the
       cycle ends with and the held state against the cell's previous decision; a copy of the
       cell with RDY = X + Y ahead of the latch gave rdy_wrong = 14 (design note *Comparator
       bench: RDY completion judged against the input's sign*).
   * - K1
     - Found in the first whole-converter run, not by the reviews: the comparator's common-mode
       kick at the start of each decision returns through unequal P and N bottom-plate paths
       (NMOS to ground against PMOS and 50 ohm to VREF) and becomes a differential error of a
       few mV that follows the DAC state; decisions on 1 to 5 mV residues came out wrong.
     - serious
     - The switch cell's ground path is the twin of its VREF path (on-resistance per cap, and a
       shared 50 ohm return resistor for the 50 ohm of the VREF source).
     - kickback bench at every corner (row kick_decisions, kick_wrong = 0), at reltol 1e-4
       and 20 ps steps since the drawn array (the default tolerances turned all four
       decisions at ff_hot); the crossings of the switches (design note *Crossings of the
       comparator, switches and kickback benches*); linearity bench.
   * - F1
     - Found in the reading of the sequencer for the array step: code and EOC loaded at r13
       only when the next edge still ran conversions. A host that holds PD low for exactly the
       twelve edges of one conversion (PD, or TM, sampled high at r13) got no EOC and kept the
       previous code, which loses the single readings between power-downs that are this
       converter's normal use.
     - serious
     - Code and EOC load whenever a conversion has run its twelfth clock, whatever r13 samples.
     - wake bench at every corner (PD sampled high at r13 of its last conversion; the script
       fails without that conversion's EOC); the logic smoke benches (Icarus: PD and TM high at
       r13; d_cosim deck: conversions 22 and 23). Both failed on the sequencer before the fix
       (2 failures each).
   * - A1
     - Found on the extracted array: the first drawn array's top-plate load (227 fF besides
       the units, 78 fF of it to the other top plate) attenuated every DAC step by 5.5 %, which
       moved the test-mode bench's 767 -> 768 searches off their +-16 LSB window with the
       comparator's offset (185 fF and 4.1 to 5.8 % on the array as committed).
     - minor
     - The tester searches +-32 LSB about VREF/2. The gain error itself costs no row
       (linearity is judged against an endpoint fit).
     - testmode bench at every corner and its five samples; design notes *Test-mode bench:
       searches that ran off their window on the extracted array* and *The drawn capacitor
       array*.
   * - L1
     - Found while the logic bench was written: in test mode SDO showed the register's new
       bit 19 after each shift, so a read-back of the state lost its first bit (cap 9's DP).
     - minor
     - SDO shows the bit shifted out: twenty shifts read the whole old state back, cap 9's DP
       first.
     - logic bench (read-back at every shift of every loaded state; the sequencer before the
       fix failed it).
