# dacsw: unequal P and N return paths turn the comparator's kick differential

**Seen.** In the whole converter the comparator decided wrong on residues of 1 to 5 mV, and the
wrong decision followed the DAC state. When its clock rises the comparator kicks both top plates up
by about 12 mV common mode within about 1 ns. With an ideal common-mode step in place of the
comparator (60 fF from each top plate to a node stepping 1.06 V in 0.5 ns, 12 mV on the plates;
each case with its own 50 ohm VREF and VCM sources), caps 9..5 at +1, the top plates parted by
22.6 mV at tt (23.9 mV ss_cold, 22.2 mV ff_hot) at the end of the edge, and by a mean 5.7 mV over
the first 2 ns.

**Cause.** The charge of the kick leaves each top plate through the array and the bottom-plate
switches. In state +1 the P plates return to ground through the ground NMOS (cap 9: 3/0.15,
255 ohm at tt) and the N plates through the VREF PMOS (12/0.35 lvt, 550 ohm) plus the 50 ohm VREF
source, which every plate on VREF shares (50 ohm times the switched capacitance, up to 0.26 ns).
Cap 9's time constants were 0.7 and 1.6 ns: the P plate held still while the N plate rose, and
state -1 is the mirror. The ratio of the two on-resistances was 2.0 to 2.3 for caps 9..6 and up
to 7.5 for the minimum-size caps 5..0.

**Fix.** Each cap's ground path made the twin of its VREF path:
- The ground NMOS sized for the PMOS's small-signal on-resistance at tt: cap 9 1.5/0.15, cap 8
  0.8/0.15 (narrow NMOS lose width, so not the binary 0.75), caps 7..0 the minimum 0.42/0.15 with
  the VREF PMOS at 3.1 um to match it (it was 3 um on cap 7, less below). The ratio stays within
  0.94..1.08 over the three corners; the NMOS is left a little wide of the DC match on caps 9
  and 8, which offsets the PMOS's larger gate-channel capacitance at the kick's edge.
- The twenty ground NMOS return through one shared 50 ohm generic-poly resistor (5 x 5.2 um,
  50.6 ohm tt, 55 ohm ss_cold, 46 ohm ff_hot), the twin of the VREF source's 50 ohm, so the match
  holds for any number of caps switched. It carries transient current only.

The ideal-step excursion fell to 0.8 mV at tt, 1.4 mV at ss_cold and 1.5 mV at ff_hot (about 15x).
The DAC bench is unchanged within a few percent: settling, energy, overlap and power-down current
stay inside their budgets (the VREF side was already the slower one and still sets the settling).

**Left.** The remaining ~1 mV peak is the corner spread of NMOS against lvt PMOS (about +-7% on
the minimum-size pair) and the high-frequency part of the switch capacitances; the mean over the
first 2 ns is 0.3 mV or less. The first kickback bench with the frozen comparator still gave two
wrong decisions of four at every corner: its four cases shared one 50 ohm VREF source, so the VREF
side carries four arrays' kick against each array's own ground resistor, which a single converter
does not have. With a 50 ohm VREF and VCM source for each case (the bench as it now stands) the frozen
comparator makes no wrong decision at any corner, with a differential excursion up to the
decision of 0.33 mV at tt, 0.23 mV at ss_cold and 1.38 mV at ff_hot (the former switches in
the same deck: two wrong, 9.9 mV at tt).

**Run.** `signoff sim CONFIG dacsw --corner C -j 2` (figures t_settle_ns, e_conv_pj, i_pd_ua,
overlap_ns) and the ideal-step scratch bench, at tt, ss_cold and ff_hot.

**Later.** The shared resistor balanced the kick only near a 50 ohm reference source; it is
replaced by 5 pF of VREF decoupling inside the cell (design note *Reference source impedance*).
