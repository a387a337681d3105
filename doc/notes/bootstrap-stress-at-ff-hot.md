# bootstrap: device stress at ff_hot, the bottom plate and the edges

Runs of 2026-12-24, `signoff sim signoff/bulrush.toml bootstrap --corner C --out build/signoff/boot-N`;
figures are vgs/vgd/vds_max_v at ff_hot (VDD = 1.98 V, the stress limit itself).

**Seen.** The first cut printed 1.993/2.054/2.005 V at ff_hot (0.2 ns step). With the step cut to
0.02 ns the same deck printed 2.039/2.033/2.039 (0.01 ns: 2.047/2.038/2.047): the 0.2 ns step had
stepped over 80 ps edges, and the bottom plate cb fell to -0.42 V, not -0.09 V, as the gate fell.

**Causes.**
1. At the end of tracking MNg pulled g to VSS while MPg still joined g to ct, so Cb's top plate
   was pulled down with g and Cb dragged cb below VSS (MN3 and MN3s came on a stage or two later;
   only the weak MNin held cb).
2. Every logic node that sits at a rail is kicked past it by its own driver's gate edge (the
   Miller kick, about slew x Cgd x Ron of the holding device); at VDD = 1.98 V any kick is a miss.
   A lone inverter at ff_hot (nfet 0.42/0.15, pfet 0.84/0.25, 5 fF, Gear, 2 ps step) rose past
   VDD by 14, 4.6, 1.3, 0.42 and 0.12 mV for input edges of 1, 3, 10, 30 and 100 ns: the kick
   shrinks with the edge but never reaches zero.

**Attempts** (signoff at ff_hot; "fine" = the same deck at a 0.02 ns step):

| N | Change | signoff | fine |
|---|---|---|---|
| 1 (boot-1) | Gate discharged into the bottom plate, never to VSS alone: MNd (g to cb, gate n), n lifted to VDD by MPn on the end-of-track edge, MN3 grounds cb; MNg1, MNg2, MPx, MPz gone | 2.014/2.039/2.014 | 2.052/2.051/2.052 |
| 2 (boot-2) | Edges: SMP filter (20 kohm, 49 fF), minimum buffers with 0.15 um PMOS, 20 fF on sp; soft-start holder MN3s (3 um) on an RC copy of sb (no driver, so no kick; the old current-starved stage's mid node fell to -52 mV); MN3 on a new inverter sbd, the stage that lifts n | 1.996/1.993/1.998 | 1.996/1.996/1.996 |
| 3 (boot-3) | sp load 55 fF; MPg 1.68/0.25 so g reaches the boost while MN3s still holds cb (cb at ss_cold, 0.02 ns: -0.096 to -0.014 V); Rs 75 kohm | 1.995/1.988/1.995 | 1.990/1.990/1.990 |

Attempt 1 removed cause 1 (cb >= -14 mV at ff_hot, fine step) and exposed cause 2 on the sharper
edges. Attempt 3 is the cell as committed. Its buffer edges are 0.5 to 1.6 ns, and its stress
figures move by under 0.5 mV from 0.05 to 0.01 ns, so the bench now steps at 0.05 ns (boot-3f:
1.990/1.990/1.990; at 0.2 ns the same cell read 1.995). tt (boot-3-tt) 1.811/1.810/1.814,
ss_cold (boot-3-ss_cold) 1.640/1.640/1.640.

Other figures, attempt 3 against the first cut: Ron 247/234/299 ohm at ff_hot/tt/ss_cold (was
232/212/258): the boost is 0.80 VDD (was 0.85), as the old cascode pull-down also precharged g
from VDD at turn-on; droop 0.014 LSB at ff_hot (unchanged); VDD energy 0.89/0.67 pJ a conversion
at ff_hot/tt (was 0.50/0.43), the filter and delay capacitors; i_pd 0.037 uA at ff_hot (was
0.0001 uA), the 0.15 um PMOS. In the same deck at 0.02 ns, the turn-off instant (g - IN below 0.5 V) spreads over IN = 0 to
1.2 V by 0.16/0.24/0.38 ns at ff_hot/tt/ss_cold (0.18/0.21/0.22 before), and the held value
(OUT - IN, about -3.2 mV at ff_hot) is unchanged. Whole converter: `signoff sim ... wake --corner ff_hot --out build/signoff/boot-wake`,
first_err_lsb = 0 (codes 948, 948).

**Left.** boot_vgs/vgd/vds stay at 1.990 V at ff_hot (rows pending, best figure): the kick of sp's
edge into n (MNd, MNza, MPg) and into sbd (Mi3n, MN3), 10 mV, and cb 6 mV below VSS as MN3s lets
go. By cause 2 the rows as written (every device, every instant, at VDD = 1.98 V) cannot be met by
any CMOS stage that switches; slower edges only shrink the miss.
