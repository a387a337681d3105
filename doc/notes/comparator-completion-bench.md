# Comparator bench: RDY completion judged against the input's sign

**Seen.** cmp_rdy_completion (comparator.rdy_wrong, max 0) read 8 at tt in the CI run at
13be1e6 (0 at ss_cold and ff_hot). All 8 were in the +-0.1 mV cases: at tt the cell decided 1 on
both -0.1 mV cycles (7 and 8), and the bench counted that one decision as "OUTP/OUTN at RDY
wrong", "final decision wrong" and "previous decision not held" in cycles 7 to 9 (plus 2 in
out_glitch). In every cycle RDY rose only once OUTP/OUTN held the decision that the cycle ended
with.

**Cause.** The bench, not the cell: it judged RDY, the final state and the held state against
the sign of the input. In this bench (1 kohm into 5 pF a side, kickback settling between
decisions) 0.1 mV (0.04 LSB) is not resolved at tt. The static offset with ideal DC sources is
-0.0012 mV (`signoff sim signoff/bulrush.toml comparator_offset --corner tt --out
build/signoff/cmp-11`), so the +-0.1 mV decisions here are set by the bench's dynamics or the
simulator's tolerances, not by a static offset (not resolved further).

**Fix (benches/comparator.sp).** All eleven cycles are kept. Each cycle is judged against the
decision D that it ends with (OUTP/OUTN 1 ns before CLK falls):
- D: OUTP and OUTN complementary; D equal to the input's sign for |vd| >= 0.59 mV (0.25 LSB) only.
  The +-0.1 mV cases that went against the sign are counted in a new figure, dec_01_against_sign,
  that no row judges.
- RDY: rises once; at its VDD/2 crossing OUTP and OUTN already show D; stays high; falls after CLK.
- Held state: OUTP and OUTN as evaluation starts equal the previous cycle's D (what the cell
  decided, not the sign). Where D changes, the lag is measured from the later output crossing,
  and a missing crossing counts in rdy_wrong. Where D repeats, neither output may cross
  (out_glitch).
- The stimulus now cuts CLK 2 ns after the eleventh fall begins, not at its start. That fall was
  0.5 ns early and unlike the other ten, so an RDY falling faster than 0.5 ns went unmeasured and
  the run was voided.
may_fail stays ["tpx", "tnx"]: a changed decision whose outputs already flipped before evaluation
still finds no crossing.

**Runs (2026-12-24, `signoff sim signoff/bulrush.toml comparator --corner C --out build/signoff/cmp-N`).**

| corner | rdy_wrong | rdy_lag_ns | t_dec_025_ns | out_glitch | dec_01_against_sign | rdy_fall_ns | e_dec_pj | i_idle_ua |
|---|---|---|---|---|---|---|---|---|
| tt (cmp-8) | 0 | 1.6479 | 2.7215 | 0 | 2 | 1.5604 | 0.3696 | 0.00082 |
| ss_cold (cmp-9) | 0 | 2.4695 | 4.6168 | 0 | 0 | 2.2409 | 0.2363 | 0.00019 |
| ff_hot (cmp-10) | 0 | 1.2337 | 1.9641 | 0 | 0 | 1.2091 | 0.6313 | 0.1403 |

Lag, decision time, energy and idle current are the same as before the change. rdy_fall_ns at tt
moved from 1.5598 to 1.5604 ns (the eleventh fall).

**The bench still catches RDY on an old decision.** A copy of the cell in
build/cmp_fault/bulrush_comparator.sp takes RDY from the regenerating nodes, ahead of the SR latch
and the delay chain (RDY = XP + XN: one equal inverter on each of XP and XN, then a NAND2; XMD3P
and XMD3N removed). A first version used a NOR2 straight on XP and XN. Its unequal load moved the
decisions (+0.59 mV decided 0), so the inverters keep the loads equal. The run used a scratch
configuration, build/cmp_fault/fault.toml: kind models, one corner tt, `[library] cells =
["bulrush_comparator"]`, `schematic = "build/cmp_fault/{cell}.sp"`, the comparator bench with
its may_fail, and the row cmp_rdy_completion (comparator.rdy_wrong, max 0).

    signoff sim build/cmp_fault/fault.toml comparator --corner tt --out build/signoff/cmp-7

It printed **rdy_wrong = 14**: OUTP and OUTN at RDY were not the final decision in each of the
7 cycles where the decision changed (1, 3, 5, 7, 9, 10, 11). Every decision was right, and
rdy_lag_ns was -0.3469 ns.

**Left.** Nothing on this row.
