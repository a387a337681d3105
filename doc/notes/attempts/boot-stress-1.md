# Bootstrap stress at ff_hot, attempt 1 (rows boot_vgs, boot_vgd, boot_vds)

Change: the gate is discharged into the boot capacitor's bottom plate, never to VSS alone (MNd from g
to cb, gate n; n lifted to VDD by MPn at the end of tracking; MN3 grounds cb; MNg1, MNg2, MPx, MPz
removed).
Figures at ff_hot, Vgs/Vgd/Vds largest of any device: 2.014/2.039/2.014 V at the bench's 0.2 ns step
then; 2.052/2.051/2.052 V at 0.02 ns. Limit 1.98 V. Run boot-1 (signoff sim of the bootstrap bench at
ff_hot), recorded in the design note *bootstrap: device stress at ff_hot, the bottom plate and the edges*.
