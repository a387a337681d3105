# Comparator: a regular-Vt input pair does not decide at ss_cold

**Seen.** To cut the offset, the lvt input pair (W/L = 20/0.5) was swapped for the regular
sky130_fd_pr__pfet_01v8, whose local Vt coefficient in the kit's model is 5.86 mV*um against
10.9 mV*um for the lvt device (SkyWater SKY130 device models, global mismatch parameters).
Tried as W/L = 12/1 and 24/0.5, with the cross-coupled pairs at L = 0.3. At ss_cold (1.62 V,
-40 C) neither decided: no RDY in any of the eleven cycles of the block bench. A probe of one
decision showed S at 1.62 V, the gates at 0.6 V, and the input-pair drains rising by only 16 mV/ns:
with about 1.0 V of Vsg the regular device sits near threshold at ss and -40 C.

**Cause.** Headroom: VDD - VCM = 1.02 V at ss_cold leaves the regular PMOS almost off.

**Fix.** The pair stays sky130_fd_pr__pfet_01v8_lvt, as the plan has it. The offset is then set by
the pair's W*L alone (see comparator-offset-energy.md).

**Run.** `signoff sim <scratch config of the variant> comparator --corner ss_cold`, variants
kept in the uncommitted scratch folder; first cut as committed for comparison.
