# bootstrap: device stress above 1.98 V on the first cut

**Seen.** The first cut (cascode gate pull-down to VSS with a floating mid node, bottom-plate
discharge through a two-NMOS stack, boost PMOS 2/0.25) printed vgs/vgd/vds_max_v of 2.2 to 2.3 V
at ff_hot (`signoff sim build/dev/sw.toml bootstrap --corner ff_hot`), on the SMP buffers, the
cascode's lower NMOS and the stack's mid node (down to -0.4 V).

**Causes.**
1. The mid nodes of two series NMOS (cascode mid node x; bottom-plate stack mid node) floated while
   both devices were off and took kicks from the 3 V gate edge and from the SMP buffers.
2. The trapezoidal integration rang on the small driver nodes: about 0.2 V of the overshoot was
   numerical. With `.options method=gear` the same circuit shows 20 to 40 mV.
3. The boost edge was fast (g rose 3 V in about 0.3 ns) and coupled into the buffer nodes.

**Fix.** x is held at VDD in track by a small PMOS (MPx), so the cascode sees IN and VDD only;
the bottom plate is discharged by one NMOS on the delayed SMP-bar (no stack, no floating node, and
no dip of cb below VSS at the start of tracking); the boost PMOS is 0.84/0.25, so g rises in about
2 ns; the bench integrates with Gear.

**Left.** The main switch's Vgd at the start of tracking is IN + boost - OUT(previous), above VDD
for the first nanoseconds while the top plate follows the input (the channel is on and carries OUT
to IN in about 2 ns). The rail-to-rail nodes at ff_hot (VDD = 1.98 V, the limit itself) overshoot
their rails by some tens of mV on the 1 ns SMP edges.

Followed up in design note *bootstrap: device stress at ff_hot, the bottom plate and the edges*.
