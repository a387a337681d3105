# bootstrap: main-switch Vgd above 1.98 V on a full-scale input step

**Seen.** With the top plate starting at 0 V and IN at 1.2 V (and the reverse), cases the block
bench did not cover, the main switch's Vgd reached 2.61 V at ff_hot: the gate rose to IN + 0.95 VDD
within 1 ns, while the top plate (5.2 pF behind about 300 ohm) was still near its old value.

**Cause.** Two things. The boost was 0.95 VDD (1.88 V at ff_hot), which left 0.1 V for any lag of
the top plate. And the whole turn-on took under 1 ns: the bottom plate cb was released almost at
once and climbed to IN through a strong device, carrying g to IN + boost before OUT could follow.

**Fix.**
1. Ratio capacitor Cx (MiM, 49 fF) from g to cb: discharged in hold, it shares the boot charge in
   track, so Vgs = VDD x Cb/(Cb + Cx + parasitics) = 0.84 VDD for any input.
2. Soft start: a slow-falling copy of the delayed SMP (through an always-on long NMOS into 30 fF)
   keeps cb at VSS for about 2 ns, so g first rises to the boost alone and OUT follows IN up to
   g - Vth; then cb climbs through a weak MNin (0.42/4) in a few ns, slower than OUT settles.
3. The bench tracks IN = 0 V from a 1.2 V top plate and IN = 1.2 V from a 0 V top plate.
Result at ff_hot: Vgd of the main switch 1.72 V (was 2.61 V); Ron at ss_cold 258 ohm.

**Left.** The bottom plate is dragged to about -60 mV at the end of tracking (g's fast fall pulls
ct through MPg, and ct pulls cb), which puts MN3's Vgd at 2.05 V; and the rail-to-rail nodes still
overshoot their rails by 2 to 60 mV at ff_hot, where VDD is the limit itself.

Followed up in design note *bootstrap: device stress at ff_hot, the bottom plate and the edges*.
