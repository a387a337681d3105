# Bootstrap stress at ff_hot, attempt 3 (rows boot_vgs, boot_vgd, boot_vds): the cell as committed

Change: sp loaded with 55 fF; MPg 1.68/0.25; Rs 75 kohm.
Figures at ff_hot: 1.990/1.990/1.990 V at the bench's 0.05 ns step (boot-3f); 1.995/1.988/1.995 V at
0.2 ns. Limit 1.98 V. What is left is the Miller kick of each switching node past its rail by its own
driver's edge, with VDD = 1.98 V the limit itself (design note *bootstrap: device stress at ff_hot,
the bottom plate and the edges*).
