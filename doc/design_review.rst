Design review findings and where each is covered
================================================

The plan's design review (*bulrush-adc: design review of the architecture*, findings R1 to R8),
the second review of the plan (cases C1 to C3), the review of the built converter (D1 to D8) and
the review of the plan beyond the specification (E1, E3 and E4 so far) and the review of the
repairs (G1 to G8) are kept here, one row each: the failing case,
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
       shared 50 ohm return resistor for the 50 ohm of the VREF source; since finding D1 the
       resistor is replaced by 5 pF of VREF decoupling inside the cell).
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
     - The tester searched +-32 LSB about VREF/2; since finding E4 it places each window from
       two coarse conversions, whose codes give the converter's own LSB, so the gain error
       does not move the windows. The gain error is bounded by its own row since finding D3.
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
   * - D1
     - Review of the built converter: the switch cell's 50 ohm ground-return resistor was the
       twin of the bench's VREF source, so the kick balance was tuned at the bench's impedance;
       with VREF from 0.5 ohm a kick step on the schematic array left 2.9 mV (1.24 LSB) of
       differential error in its first nanosecond.
     - serious (block bench), small (converter)
     - The balance held at 0.5 and 200 ohm but without margin (a bisected threshold at ff_hot sat
       on the bench's 0.3 mV case at 0.5 ohm). The ground-return resistor is gone and VREF is
       decoupled inside the switch cell by 5 pF of MiM, so each side's kick return ends on one
       switch whatever the source: the thresholds at ff_hot are +0.070 and +0.164 mV at 0.5 and
       200 ohm alike.
     - kickback bench at every corner with VREF and VCM from 0.5, 50 and 200 ohm (row
       kick_decisions at each); ``make impedance``: the linearity bench at tt and ff_hot from
       0.5 and 200 ohm (design note *Reference source impedance*).
   * - D2
     - The whole-converter benches ran at ``.tran 1n`` with no options (reltol 1e-3, a 1 ns
       step ceiling), numerics shown to move a bisected kick threshold by 0.56 mV.
     - serious
     - Measured before tightening: ``make converge`` runs linearity, wake and power at reltol
       1e-4 with a 0.1 ns ceiling and testmode at reltol 1e-4, beside CI's settings, at the
       three corners. Every code and figure of linearity, wake and testmode at the three corners and of power at
       tt and ss_cold agreed; power at ff_hot changed one code (594 to 593) of an input lying
       about 0.04 LSB from its code edge there, no figure moving by 0.1 LSB. CI's settings are
       kept for it, and the move is waived (review G7): input 8 of the power deck (x = 0.15137)
       lies about 0.04 LSB (0.1 mV) from the 593/594 edge at ff_hot, a fifth of the
       comparator's decision noise there, so either code is a right reading; reltol 1e-4 alone
       flips it (build/signoff/cpu_pw_r4_ff_hot). It moves gain_tr_pct by 0.011 points
       (model_gain_agreement, limit 0.5), the transistors' VREF energy by 0.002 pJ
       (energy_agreement under 0.1 point, limit 15 %) and the early-reset count by one with the
       least lead unchanged at 36 ns (early_reset_order, limit 5 ns). Tightening the deck costs
       1.8 times its CPU (334 s against 184 s) in its seven runs a CI run, about 17.5 CPU
       minutes. The test-mode search runs to 1/8 LSB (review G6): its thresholds moved by one
       1/16 LSB word between the two numerics. On the drawn array, comparator and bootstraps
       (record of commit b3c7773) every code and figure agreed at the three corners, power at
       ff_hot included (its eighth code reads 592 at both numerics); the waiver stands for a
       code that lies as near its edge.
     - ``make converge`` (design note *Convergence of the whole-converter benches*, generated
       with the run it names); rerun whenever a drawn block enters the converter benches.
   * - D3
     - The stated full scale of +-1.2 V was wrong (gain error +4.1 to +5.8 %: inputs beyond
       about 0.95 of +-VREF read 0 or 1023), and the model, with no top-plate load besides the
       units, could not see it.
     - serious
     - Gain error measured on transistors at every corner and bounded; the datasheet states
       the full scale, +-VREF/(1+g), at each corner. The model takes the comparator's input and
       the open switch's output from block runs (full scale within 0.07 % of the
       transistors').
     - rows gain_error (linearity bench, at most 6 % at every corner) and
       model_gain_agreement (the model's gain against the transistors' on the power run's
       codes, at most 0.5 %); design note *Model: full scale and the top plates' load*.
   * - D4
     - The comparator's offset sigma disagreed with itself: 2.5 / 4.0 / 2.2 mV from six
       instances, 5.4 mV from ten samples, test-mode samples 6 to 8 mV off.
     - moderate
     - 30 fixed-seed samples of the cell (5.83 mV before); the offset traced pair by pair
       (the 2/0.15 cross-coupled PMOS gave 5.8 mV of it); cross-coupled PMOS lvt 8/0.35, NMOS
       2/0.3, input pair lvt 20/0.5: 3.95 mV, the one figure in every document. 3 mV needs a
       pair whose gate load puts the gain error at ff_hot over its 6 % row (attempt 2: 2.77
       mV, 6.30 %): the row stays pending with three recorded attempts.
     - row cmp_offset_sigma (comparator_offset bench, 30 fixed-seed samples at tt, sigma at
       most 3 mV); the model bench's 30 instances a corner.
   * - D5
     - The direct test of the test mode (cap 9 alone against 767 -> 768) gated nothing: only
       the tester's +-32 LSB window could fail it.
     - moderate
     - A row on it; a test-frame search that ends on its window's edge prints the edge as a
       lower bound that fails the row, not a voided run.
     - rows cap9_err (every corner) and cap9_err_mismatch (five samples at tt); the tester's
       smoke bench with cap 9 three units heavy (tests/logic_smoke, tester_tb_edge).
   * - D6
     - The comparator noise estimate started at the external clock and left out the reset
       switches' kT/C; its checks (against a hand estimate, 4kTR) were printed or shorted, so
       a failed ``.noise`` would have fed the sndr row silently.
     - moderate
     - Window from the tail's turn-on, the pair's gain over the window from the transient,
       the regenerating nodes' reset kT/C added; the model bench fails outside 0.8 to 1.5 of
       the hand estimate and on a failed 4kTR check of a resistor divider. The estimate fell
       (489 to 457 uV at tt): the old window understated the pair's gain.
     - model bench at every corner (row sndr); design note *Model: comparator noise*; the
       datasheet's statement of what the estimate counts.
   * - D7
     - The reference-energy note gave the schematic array's figures; a test's docstring
       attributed 148.8 and 170.2 Cu·VREF² to the method paper.
     - minor
     - Note rewritten from the extracted array's run; the docstring cites what the paper
       states (12.5 %, 18.4 %, about 10 %) and says the two averages are computed here.
     - design note *Reference energy*; tests/test_model.py.
   * - D8
     - The bootstrap stress rows stay at 1.990 V at ff_hot against 1.98 V after three
       recorded attempts.
     - minor
     - The rows carry ``out_of_reach`` with the three attempts; they stay printed and on
       ``signoff/pending``.
     - bootstrap bench at every corner (rows boot_vgs, boot_vgd, boot_vds); design note
       *bootstrap: device stress at ff_hot, the bottom plate and the edges*.
   * - E1
     - Review of the plan beyond the specification: with the top-plate load in the model, a
       tone at -0.5 dBFS of +-VREF plus the worst offset clipped (57.1 dB at 5.8 % gain).
     - serious
     - The model plays each draw's tone 0.5 dB below that draw's own full scale and prints the
       least clipping margin; the gain-error row is 6 %.
     - model bench (clip_margin_lsb, 22 LSB or more at every corner); row gain_error.
   * - E4
     - The CPU budget did not add up: impedance checks and tighter numerics would have added
       about 64 CPU minutes to 168, against 130.
     - serious
     - The test-mode tester places each search window by a coarse first step (255 clocks a
       run, was 408); the kickback bench alone checks the source range in CI; the whole
       converter's impedance runs and the convergence record are make targets.
     - ``.ci/run`` prints make test's wall and user CPU time; design note *CI's CPU time by
       bench*. Clean-clone CI run named in the README.
   * - E3
     - The leaves' rows on capacitance-only extraction with ideal sources miss their targets: a
       systematic offset needs the wiring's resistance, a comparator fed from ideal sources
       absorbs its own kick, Ron on a C-only extraction misses the switch's wiring.
     - serious
     - The drawn comparator's and bootstrap's own configurations extract with resistance; the
       offset bench samples its inputs onto 5 pF a side and floats them before CLK; the
       comparator's script checks its finger order (A A B B B B A A by two-finger units) and
       stops on a wrong one.
     - ``signoff/bulrush_comparator.toml`` (row cmp_sys_offset, at most 0.3 mV at every corner,
       RC extraction; design note *Comparator layout: systematic offset of the drawn cell*);
       ``signoff/bulrush_bootstrap.toml`` (row boot_ron_drawn, RC extraction; design note
       *bootstrap layout: on-resistance on the RC extraction*).
   * - G1
     - The comparator's input pair is back at a size (lvt 20/0.5) that once failed the
       linearity row; its sizing history had left its comment.
     - serious
     - The pair kept (offset, gain error, kick and power weighed in that order); every device's
       sizing history beside it in ``cir/bulrush_comparator.sp``; 20 fixed-seed mismatch
       samples at tt, none above 1 LSB.
     - ``make mismatch20`` (design note *Linearity at tt on 20 mismatch samples*, generated with
       the run it names); row dc_linearity_tt (five samples) in CI.
   * - G2
     - The source-impedance evidence was taken on the comparator before its resize; nothing
       ran at ss_cold from 200 ohm.
     - serious
     - The test-mode bench at 0.5 and 200 ohm and ``make impedance`` (linearity at 0.5 and
       200 ohm) rerun at tt, ss_cold and ff_hot on the committed comparator; README and
       datasheet claim only that range and those corners.
     - design note *Reference source impedance* (twelve runs named); row kick_decisions at
       0.5, 50 and 200 ohm at every corner in CI.
   * - G3
     - The gain-error row held by about one code (5.863 % against 6 %), most of the load in the
       array's own wiring (TOPP-TOPN 78 fF, which counts twice).
     - serious
     - The gain from a least-squares line over the DC set (end codes still printed); in the
       array, the TOPN bus moved 2 um clear of TOPP with the N strips under it in met3, and the
       via4 and met5 pad drawn in the top row only: TOPP-TOPN 78 to 33 fF, the two plates equal.
       The drawn comparator's and bootstrap's wiring is in every converter run.
     - row gain_error on the extracted array, comparator and bootstraps at every corner;
       design note *The drawn capacitor array*, section on the TOPP-TOPN coupling; datasheet
       *Full scale and gain error* (the room left for the core's routes).
   * - G4
     - The noise window's sanity bound was lowered (1 to 0.5) to let a misread gain through:
       941 uV at ff_hot, 85 % of it the reset kT/C referred up.
     - serious
     - The window ends at the onset of regeneration read off the waveform; each reset node
       pair's kT/C (XP/XN and now DP/DN) is referred by a gain found by charge injection; the
       bound on the gain to XP, XN is 1 again. Cross-checked by decisions in a transient with
       seeded noise sources.
     - model bench at every corner (fails under a gain of 1); ``make noise-check`` (design note
       *Model: comparator noise from .noise at the balanced point read meaningless values*, section *The window's end and the reset gain*, both figures).
   * - G5
     - The documents disagreed with each other and with their runs (parameters from one run,
       rows from another; kick_decisions shown as "-"; array_weight_err missing; "to the word"
       where the record shows one-word moves).
     - serious
     - Every table of the README and datasheet is filled from one clean-clone run by
       ``scripts/fill_docs.py`` (results_table.py, model_table.py); kick_decisions shows each
       source resistance; every drawn cell's own rows are in both tables.
     - the README's and datasheet's generated blocks, naming the run.
   * - G6
     - CI's CPU cut was not made (155.7 against 130 minutes).
     - minor
     - The test-mode search to 1/8 LSB (221 clocks a run, was 255); KLU in the linearity,
       test-mode and wake decks (results equal at three corners).
     - ``.ci/run`` prints make test's CPU time; design note *CI's CPU time by bench*.
   * - G7
     - A convergence move (power at ff_hot, 594 to 593) was waived without a record, and the
       record came from a tree with uncommitted changes.
     - minor
     - The waiver written under D2 with its reason and cost; the record regenerated from a
       committed tree.
     - ``make converge`` (design note *Convergence of the whole-converter benches*).
   * - G8
     - Analog power was past the plan's 12 uW before extraction (12.38 uW at tt).
     - minor
     - The figure and its cause stated in the datasheet (the comparator's energy a decision,
       with its drawn wiring); the specification's 20 uW holds.
     - row analog_power; datasheet *Power*.
