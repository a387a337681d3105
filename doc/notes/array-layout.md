# The drawn capacitor array (layout/bulrush_array.tcl)

**Floorplan.** 34 x 34 sites of 5.2 x 5.1 um (175.6 x 192.6 um with the buses, 34,073 um2): a
ring of 132 dummies (both plates on VSS, joined by met3) around 32 x 32 active units, drawn by
the kit's `sky130_fd_pr__cap_mim_m3_1` generator (w = l = 2.1 um) into one unit cell placed by
`getcell`. Columns go P N N P, and each N unit sits beside a P unit of the same group. In each
side's 16 x 32 grid, cap 9 holds the checkerboard; the other 16 sites of a column belong to one
group, chosen by column pair (u, 15 - u): four pairs cap 8, two cap 7, one cap 6, and one pair
shared by cap 5 and caps 4..0 (a ruler sequence, cap 0 and cap 1 each other's image near the
centre). Every group is symmetric under the half turn about the centre, so P and N share one
centroid; `doc/bulrush_array.png` shows it.

**Layers.** Top plate: capm, the generator's met4 patch, a met4 riser joining the next unit's
patch (one met4 line a column, over the units' own plates), a via4 and met5 pad in every unit;
met5 from the top row over the top dummy row to the TOPP bus (met5) or down to met4 under it to
the TOPN bus (met4). Bottom plate: met3, via2 to a met2 stub (identical in every unit), via1 to
the group's met1 track under the column, tracks down through the bottom dummy row to 20 met2
buses (the met2 VSS shields of the first cut under the row gaps are gone: see the last section). Columns q = 1, 3 are mirrored, so a
column gap faces two bottom-plate via3 strips or two top plates of one net.

**Extracted figures** (`signoff run signoff/bulrush_array.toml`, 2026-12-24 03:21 UTC, SIGNOFF
PASS: DRC zero in KLayout and Magic, LVS unique match, planted fault caught). Weight errors at tt,
LSB, caps 9..0: -0.0127 -0.0222 +0.0020 +0.0010 -0.0042 +0.0133 +0.0053 +0.0123 +0.0024 +0.0029;
worst 0.0222 (tt), 0.0187 (ss_cold), 0.0271 (ff_hot), limit 0.1. Unit 11.24 fF (MiM plus its own
wiring); TOPP 5993 fF in all, 227 fF of it neither plate (104 to VSS, 29 to the substrate, 78 to
TOPN); the differential steps reach the top plates 5.18 % short (atten_pct). Extraction: pex 2 s,
lvs 2 s; `signoff extract` about 2.5 s.

**Converter on the extracted array** (`signoff sim signoff/bulrush.toml linearity --corner tt
--out build/signoff/layout-lin`, 2026-12-24 03:27 UTC): max_err_lsb 0.806 nominal, 0.622..0.806
over the five mismatch samples (limit 1), gain_err_pct 5.5..5.6 (1.3..1.7 on the schematic).

## Failures met
- **via4 on the capm's met4 patch** cut the MiM contact (6,144 Magic DRC errors, "MiM cap contact
  width"): mimcc does not stack. Fix: the patch rises past the capm to the via4; the plate grows
  over it (row pitch 3.7 -> 5.1 um).
- **Weights 0.078 LSB** on the first array (bit-reversed checkerboard, met5 strip a column).
  Causes: (1) Magic's stack puts the MiM contact (mimcc, 2.67 um) under met3 (2.79 um), so every
  met1/met2/li route within about 5 um of a unit couples to its top plate, 2 to 6 aF a unit
  passed, through any shield (checked on a five-unit test); small groups had long tracks per unit.
  (2) A bottom plate's via3 strip faces the next column's top plate (0.14 fF): the last P column
  had a dummy there. Fix: one group a column besides cap 9 (0.044 LSB), then mirrored columns.
- **Converter clipped**: with met5 strips and met4 VSS shields between columns each top plate
  carried 491 fF besides its units (top_par_ff), the gain error rose to 10.6 % and codes at +-0.9 FS reached 0 or 1023 with
  the comparator's offset: linearity samples 0.557..4.39 LSB (run of 03:12 UTC). Fix: mirrored
  columns in place of shields, met4 column lines in place of met5 strips: 227 fF, 5.5 % gain error.
- met5 pads under 4 um2 (met5.4) and a bus via past the bus end (m2.5): pads 1.8 x 2.3 um, buses
  longer.

**Left.** The 5.5 % gain error (top-plate load 227 fF plus the TOPN coupling) is four times the
schematic's estimate. The worst linearity sample is where it was on the schematic array (0.806
against 0.805 LSB), but the margin of the +-0.9 FS inputs to codes 0 and 1023 is smaller.

## Bottom-plate parasitics (2026-12-24)
- **Seen.** The extraction of commit cb2b174 (`signoff extract signoff/bulrush_array.toml
  bulrush_array`) put 544 fF from BP9 to VSS and the substrate (BP8 286, BP7 141, BP6 71) and
  260 fF between BP8 and BP9 (BP7-BP9 126, BP6-BP9 63); the power bench's reference energy rose
  from 2.39 to 4.54 pJ a conversion at tt.
- **Cause** (variants of the script extracted by Magic, C only): the met2 VSS shields under the
  row gaps, 1.7 um tall, lay under 1.2 um of the met3 plates on either side and over every track:
  without them BP9 to ground fell to 217 fF. Group to group, the largest part was the side
  coupling of cap 9's track and its group's, 0.14 um apart over the whole column; stubs crossing
  the other track and the plates' 0.5 um row gap gave less (a stub to its own track only saved
  12 fF and moved the weights by 0.07 LSB; a 0.7 um row gap saved 8 fF).
- **Fix.** Shields removed; cap 9's track and its group's 0.4 um either side of the MiM contact's
  centre (0.54 um apart); the small groups' tracks, long per unit and no longer shielded from the
  met4 riser in the row gaps, moved out of its reach (x 0.67..1.87); one stub, the same in every
  unit, across all of them. Tracks 0.6 um either side cut BP8-BP9 to 188 fF but put cap 8 at
  -0.053 LSB.
- **Figures** (`signoff run signoff/bulrush_array.toml`, 05:59 UTC, DRC zero in KLayout and Magic,
  LVS match; the planted fault's patch now follows the new track table): BP9 to VSS + substrate
  242 fF (BN9 225), BP8 130, BP7 63, BP6 32; BP8-BP9 209, BN8-BN9 218, BP7-BP9 101, BP6-BP9 50,
  BP9-BN9 81, BP8-BN8 52; top plate besides the units 185 fF (was 227), TOPP-TOPN 78.
  array_weight_err 0.0272 (tt), 0.0229 (ss_cold), 0.0330 (ff_hot) LSB; the P side alone 0.047,
  0.040, 0.057 (cap 8 low). Converter (`signoff sim signoff/bulrush.toml power --corner tt --out
  build/signoff/layout2-power`, 05:59 UTC): e_vref_pj 3.94 (4.54 before), eref_cu 270.3 (311),
  analog_uw 10.18 (10.8).
- **Left.** The couplings between groups fell by a fifth, not by half: what remains is the two
  tracks, the stubs and the plates facing across the row and P-N column gaps, which only a
  larger pitch or other track routing would cut.

## TOPP-TOPN coupling and shields (2026-12-25)
- **Seen.** The converter's gain error stood at 5.89 % at ff_hot (limit 6 %). The extraction
  (`signoff extract signoff/bulrush_array.toml bulrush_array`) put 97.0 fF from TOPP to ground
  (35.3 VSS, 61.7 substrate), 85.6 fF from TOPN (22.0, 63.6) and 78.0 fF between them. For a
  differential step each plate's load besides its units is C_ground + 2 C_TOPP-TOPN: 253.0 fF
  (P), 241.6 fF (N).
- **Where.** Extracted variants of the script, C only, with the strips cut from the top row's pads
  and from the buses and every piece labelled: 56.1 fF inside the array, across the P|N column
  gaps (met5 pads 4.9 um apart, met4 risers 5.5 um apart, the two bottom-plate via3 strips
  between them); 8.9 fF between the buses (TOPP met5 and TOPN met4, 0.5 um apart in plan);
  8.6 fF where the N strips' met4 passed under the TOPP bus; 3.6 fF between the met5 strips over
  the top dummy row.
- **Shields tried** (each joined to the VSS ring; C_ground + 2 C_TOPP-TOPN per plate):
  - met4 line, 0.68 um, in each P|N gap, 0.3 um from the via3 strips: the gap coupling fell from
    56 to 34 fF, ground rose 41 fF a plate: 3.3 fF less a plate, and the bottom plates' load to
    ground rose from 518 to 714 fF (P; BP9 242 to 338). Not kept.
  - met5 line, 1.6 um, in each P|N gap, 1.6 um from the pads: the gap coupling fell to 22 fF,
    ground rose 104 fF a plate: 34 fF more. With the met4 line as well: no coupling left, 24 fF more.
  - met4 line between the two buses: 2.7 fF (P) and 6.8 fF (N) more. met4 patches on VSS over
    the N strips' crossing under TOPP: 4.4 and 4.9 fF more.
  - A shield sits between the two plates, so each plate sees it at less than half their
    distance and gains about twice the coupling it loses, which is what 2 C_TOPP-TOPN saves: a
    line in the middle breaks even at best, and one near the bottom plates loads them too.
- **Fix.** Distance in place of shields, outside the array: the TOPN bus 2 um clear of the TOPP
  bus (was 0.5 um), and the N strips drop from met5 to met3 at their via4 (via3 below it), pass
  under the TOPP bus in met3, 0.8 um wide, and rise into the TOPN bus. Left: buses 2.3 fF, N
  strips under TOPP 4.4 fF. The units, the tracks and the buses' order are unchanged; the array
  grows by 1.5 um in height (34,336 um2, was 34,073).
- **Figures** (`signoff run signoff/bulrush_array.toml`, 2026-12-25 00:30 UTC, SIGNOFF PASS: DRC
  zero in KLayout and Magic, LVS 1024 devices and 23 ports, planted fault caught): TOPP to
  ground 97.2 fF, TOPN 91.2, TOPP-TOPN 66.7; C_ground + 2 C_TOPP-TOPN 230.6 (P), 224.7 (N), was
  253.0 and 241.6. array_weight_err 0.0272 (tt), 0.0229 (ss_cold), 0.0330 (ff_hot) LSB, as
  before; top_par_ff 173.9 (was 184.9), atten_pct at tt 4.15 (was 4.51). The bottom plates'
  parasitics are unchanged. Converter (`signoff sim signoff/bulrush.toml linearity --corner
  ff_hot --samples 0 --out build/signoff/shield_lin_ff`, 00:35 UTC): gain_err_pct 5.427 (was
  5.89), max_err_lsb 0.027 (was 0.577; eleven integer codes against an endpoint fit, so this
  figure moves by up to half an LSB with the gain alone). `doc/bulrush_array.png` redrawn by
  `scripts/layout_png.py` from this build.
- **Then (taken).** The 56 fF across the P|N gaps came mostly from the met5 pad in every unit,
  which joined nothing that the met4 risers do not. The via4 and met5 pad are now drawn in the
  top row only (the unit cell keeps its met4 riser, via2 and met2 stub). `signoff run
  signoff/bulrush_array.toml` (2026-12-25 00:52 UTC): SIGNOFF PASS (DRC zero in KLayout and
  Magic, LVS, the planted fault caught), 34,336 um2; TOPP to ground 32.4 fF to VSS plus the
  substrate's share, TOPP-TOPN 33.3 fF (`signoff extract signoff/bulrush_array.toml
  bulrush_array`: C_ground + 2 C_TOPP-TOPN 149.8 fF for TOPP and 149.9 fF for TOPN in the
  scratch run of the same script, build/shield/nopad), the two plates equal;
  array_weight_err 0.0166 (tt), 0.0140 (ss_cold), 0.0203 (ff_hot) LSB. Converter at ff_hot on
  this array (`--out build/signoff/shield_nopad_lin_ff`): gain_err_pct 3.63 %.
