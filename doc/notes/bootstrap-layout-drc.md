# bootstrap layout: Magic DRC on the first drawing (MiM spacing, lone met3 pads)

**Seen.** The first drawing of `layout/bulrush_bootstrap.tcl` (Magic's own check at the end of
the script, `make layout`) gave 23 errors: capm.11 (a MiM plate within 1.34 um of met3 that is not
its own bottom plate) between Cs and Cf, between Cb and the ct via stack under it, and between the
small capacitors and the sp and sbs tracks; met3.6 (met3 area under 0.24 um2) on the 0.4 x 0.4 um
met3 pads of the lone via stacks (ct, smpf, OUT, VSS); met3.3d (0.4 um from a met3 plate wider
than 3 um) between Cs and the sbs track; and a met3 bridge from Cb's plate to Cx's that left a
0.07 um slot beside the cb riser, so the riser counted as unrelated met3 next to Cx's plate.

**Cause.** The floorplan spaced the capacitors by the capm-to-capm rule (1.2 um) and the tracks by
the met3 rule (0.3 um); the kit's deck also keeps every other met3, including a via's pad, 1.34 um
from a MiM plate, and wants 0.4 um from a wide plate.

**Fix.** Csp moved down and Cs up so each capm stands 1.34 um clear of the sp and sbs tracks, with
the tracks fed by met4 tabs from the top plates; Cf raised 1 um above Cs; Cb raised 0.6 um over
the ct stack; the lone stacks' met3 pads 0.62 x 0.4 um; the small capacitors' VSS plates reach the
rail through Csp's own met3 plate (no lone met3 near a capm); the Cb-Cx bridge drawn over the cb
riser as one piece. Magic DRC 0, and KLayout's deck clean (`signoff run
signoff/bulrush_bootstrap.toml`, folder build/signoff/bulrush_bootstrap).
