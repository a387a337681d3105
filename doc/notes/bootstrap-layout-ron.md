# bootstrap layout: on-resistance on the RC extraction, 480 ohm at ss_cold

**Seen.** `signoff run signoff/bulrush_bootstrap.toml` (folder build/signoff/bulrush_bootstrap,
SIGNOFF PASS) prints ron_max_ohm 359 (tt), 480 (ss_cold), 308 (ff_hot) on the RC extraction, against
234, 299 and 247 on the schematic (`signoff sim signoff/bulrush.toml bootstrap --corner C --out
build/signoff/bootl_sch_C`). The row's limit is 500 ohm: 4 % of margin at ss_cold.

**Cause**, at ss_cold with IN = 1.2 V (299 ohm on the schematic), from two scratch runs of the
same bench deck:
1. Fingers: the schematic's XMs is one w = 5 um device; the layout draws four fingers of 1.25 um,
   which the kit's models treat as narrow devices. The schematic with XMs as four 1.25 um fingers
   gives 338 ohm (+39).
2. Gate and boot-capacitor parasitics: the extraction with every wiring resistor set to 1 mohm
   gives 403 ohm (+65, and only +11 at IN = 0 V, so the boost is lower, not a series resistance).
   The extraction puts 5.8 fF from g to VSS, 4.6 fF from g to cb, 1.5 fF from g to n, 3.5 fF from
   ct to VSS on the wiring.
3. Wiring and contact resistance in the IN and OUT paths: the rest, +77 ohm at every input level.
   The extracted network has branches of 16 to 170 ohm between XMs's source/drain terminals and
   the IN and OUT nodes (li, contacts and met1 of the generator's stripes, met2 to met4 above).

**Not fixed here.** The row is met at every corner. A wider margin needs either the schematic's
XMs to be drawn as it is simulated (four fingers in cir/, or fingers of the width the models
favour), or less load on g. The droop and stress figures move little: vgs_max_v 1.997 at ff_hot
against 1.990 on the schematic (the stress rows stay open in signoff/bulrush.toml).
