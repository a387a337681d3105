# dacsw: block bench too slow on the first try

**Seen.** The first dacsw bench ran one transient of 2.5 us with a 20 ps step limit (the settling
check needs sub-ns resolution): six minutes at tt for about 500 devices.

**Cause.** The step limit applied to the 2 us of power-down as well, where nothing moves.

**Fix.** Two runs of the same deck: 0..420 ns at 50 ps for settling, energy and overlap, then a
reset and a coarse 10 ns-step run to 2.5 us for the power-down currents. 40 s at tt.
