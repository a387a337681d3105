# Crossings of the comparator, switches and kickback benches

Run once, outside CI, on 2026-12-24. The crossings are the combinations of process, supply,
temperature and res/cap that the specification's ranges allow but that its three corners leave out:

| crossing | process | VDD | temp | res/cap |
|---|---|---|---|---|
| (i) ff_1v62_hot | ff | 1.62 V | 85 C | low |
| (ii) ss_cold_rclow | ss | 1.62 V | -40 C | low |
| (iii) ff_hot_rchigh | ff | 1.98 V | 85 C | high |

**Scratch configuration** (build/crossings/crossings.toml, not tracked): `kind = "models"`,
`kit = "sky130"`, `[models] no_liberty`, and the three corners above, each with `params = {vref =
1.2, vcm = 0.6}`. It has the `[library]` of signoff/bulrush.toml (four cells, `cir/{cell}.sp`),
the benches comparator (`may_fail = ["tpx", "tnx"]`), comparator_offset, dacsw and kickback, and
copies of the project rows cmp_rdy_completion, cmp_rdy_lag, cmp_decision_time, kick_decisions,
dac_settling and dac_break_before_make. The locked file is not included. For the drawn array
(commit 25354d5), crossings_ext.toml adds signoff/bulrush.toml's `[[cell]] bulrush_array`
(`layout = "build/layout/bulrush_array.gds"`, `parasitics = "c"`).

    signoff sim build/crossings/crossings.toml BENCH --corner C --out build/signoff/cmp-x-BENCH-C
    signoff sim build/crossings/crossings_ext.toml kickback --corner C --out build/signoff/cmp-r7-crossings_ext-C

| bench | figure (row, limit) | (i) | (ii) | (iii) |
|---|---|---|---|---|
| comparator | rdy_wrong (cmp_rdy_completion, <= 0) | 0 met | 0 met | 0 met |
| comparator | rdy_lag_ns (cmp_rdy_lag, >= 1 ns) | 1.8489 met | 2.4695 met | 1.2337 met |
| comparator | t_dec_025_ns (cmp_decision_time, <= 5 ns) | 2.9375 met | 4.6168 met | 1.9641 met |
| comparator | e_dec_pj, i_idle_ua (no row) | 0.343, 0.076 | 0.236, 0.0002 | 0.631, 0.140 |
| comparator_offset | offset_mv (no row, no mismatch) | 0.0012 | -0.0012 | 0.0012 |
| dacsw | t_settle_ns (dac_settling, <= 35 ns) | 9.325 met | 10.025 met | 8.069 met |
| dacsw | overlap_ns (dac_break_before_make, <= 0) | 0 met | 0 met | 0 met |
| dacsw | e_conv_pj, i_pd_ua (no row) | 0.465, 0.0059 | 0.406, 0.0004 | 0.723, 0.0031 |
| kickback, drawn array | kick_wrong (kick_decisions, <= 0) | 0 met | 0 met | **4 missed** |
| kickback, drawn array, tight numerics | kick_wrong | 0 | 0 | 0 |
| kickback, schematic array (before 25354d5) | kick_wrong | **2 missed** | 0 | 0 |

The comparator figures at (ii) and (iii) equal those at ss_cold and ff_hot to the last digit. The
cell uses no kit resistor or capacitor, so res/cap does not reach it.

**Seen 1: kickback decisions at the limit of the bench's numerics.** On the drawn array at (iii),
and at ff_hot (run 03:13, the bench and configuration as committed), all four decisions came out
inverted. A copy of the bench with `.options reltol=1e-4` and `.tran 0.1n 50n 0 20p`
(build/crossings/kickback_tight.sp) decides all four right at ff_hot, (i), (ii) and (iii). On the
schematic array, a bisection of the residue (state +1) moved from +0.28 mV at the default
tolerances to -0.28 mV with them, at ff_hot.
*Cause:* +-0.3 mV residues on floating top plates against a 0.3 to 1.6 mV kick. ngspice's
default reltol (1e-3 of 0.6 V) and its 1 ns step ceiling for a 50 ns run leave errors of the
same size.
*Fix (proposed, benches/kickback.sp is not this helper's):* the two lines above; 95 s a corner
in place of 40 s.

**Seen 2: (i) misses kick_decisions on the schematic array** (2 of 4, state +1 decides 1 and
state -1 decides 0 whatever the residue), also with tight numerics (threshold -0.69 mV).
*Cause:* the ground NMOS switch sees Vgs = VDD, the lvt VREF PMOS Vsg = VREF, so the P and N return
paths match only while process and supply move together (ss at 1.62 V, ff at 1.98 V). Small-signal
ratio (ground NMOS + 50 ohm poly) / (VREF PMOS + 50 ohm), cap 9: 0.953 tt, 0.927 ss_cold, 0.942
ff_hot, **1.107 at (i)**. Minimum pair: 0.93 to 1.06, **1.07 at (i)**. (Scratch bench
build/crossings/ron.sp.)
*Tried (scratch copies of bulrush_dacsw, schematic array, tight numerics):*
- Ground NMOS x1.165 (cap 9 1.75, cap 8 0.93, caps 7..0 0.49 um): 0 of 4 wrong at tt, ss_cold,
  ff_hot, (i), (ii) and (iii). Threshold +0.15 mV at ff_hot, -0.27 mV at (i), against -0.28 and
  -0.69 mV before. dacsw: t_settle 7.8 to 9.8 ns, overlap 0, energy and power-down current as
  before.
- Ground-switch gates driven to VREF (widths x1.8): worse, thresholds from -1.11 to +0.09 mV
  (default tolerances). Not taken.
*Left:* on the drawn array, (i) decides right at both tolerances. The state +1 threshold (tight
numerics, build/signoff/cmp-r9-*) is +0.001 mV at (i) and +0.04 mV at ff_hot, about 0.26 mV
inside the +-0.3 mV cases. The mechanism is still there, but no row misses on the committed design.
The ground-NMOS widening stays the remedy should a later array view move the balance again. It is
not rechecked on the drawn array.

**Runs.** The scratch configurations and decks are in build/crossings/ (crossings.toml,
crossings_ext.toml, tight.toml, tight_ext.toml, kickbis.sp: a bisection of the kickback residue,
ron.sp); outputs are in build/signoff/cmp-x-*, cmp-r7-*, cmp-r8-*, cmp-h-*.

## The bootstrap at the crossings

Run once, outside CI, on 2026-12-24, with the bootstrap cell as committed in a4ab83f (the third
attempt of design note *bootstrap: device stress at ff_hot, the bottom plate and the edges*): a
copy of signoff/bulrush.toml in build/crossings/ with the three corners above added (signoff took
the locked include and the added corners), `signoff sim build/crossings/crossings.toml bootstrap
--corner C --out build/signoff/boot-x-C`.

| crossing | ron_max_ohm (boot_ron, <= 500) | vgs / vgd / vds_max_v (boot_vgs/vgd/vds, <= 1.98) | droop_lsb (boot_droop, <= 0.1) |
|---|---|---|---|
| (i) ff_1v62_hot | 346.4 met | 1.630 / 1.629 / 1.629 met | 0.0140 met |
| (ii) ss_cold_rclow | 311.0 met | 1.658 / 1.658 / 1.658 met | 0.00013 met |
| (iii) ff_hot_rchigh | 243.4 met | **1.988 / 1.987 / 1.988 missed** | 0.0140 met |

(iii) misses the three stress rows by the cause that makes them miss at ff_hot (VDD = 1.98 V is the
limit itself, and each switching node is kicked a few mV past its rail); the rows stand on
signoff/pending with that crossing named. Ron is highest at (i), 346 ohm. At (ii) the boot
capacitor's bottom plate dips 38 mV below VSS during the soft start, within the stress rows.

## The kickback bench at the crossings on the array as committed

Rerun once on the array with its bottom-plate parasitics reduced (commit 23d9e1e) and the bench at
reltol 1e-4 and 20 ps steps (2026-12-24 06:27 UTC): a copy of signoff/bulrush.toml with the three
corners above added (build/crossings/final.toml, not tracked), `signoff sim
build/crossings/final.toml kickback --corner C --out build/signoff/lead-x-kick-C`.

| crossing | kick_wrong (kick_decisions, <= 0) | kick_dm_mv |
|---|---|---|
| (i) ff_1v62_hot | 0 met | 0.704 |
| (ii) ss_cold_rclow | 0 met | 0.192 |
| (iii) ff_hot_rchigh | 0 met | 0.385 |
