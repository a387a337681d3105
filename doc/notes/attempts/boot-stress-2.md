# Bootstrap stress at ff_hot, attempt 2 (rows boot_vgs, boot_vgd, boot_vds)

Change: SMP filtered (20 kohm, 49 fF), minimum buffers with 0.15 um PMOS, 20 fF on sp; a soft-start
holder MN3s (3 um) on an RC copy of sb; MN3 on a new inverter sbd.
Figures at ff_hot: 1.996/1.993/1.998 V at the 0.2 ns step; 1.996/1.996/1.996 V at 0.02 ns. Limit
1.98 V. Run boot-2, recorded in the design note *bootstrap: device stress at ff_hot, the bottom plate
and the edges*.
