# Sequencer cosim: a 34-bit output vector aliases its top bits

**Failure.** The first wrapper packed the 34 outputs of the sequencer into one vector
`out[33:0]`. Through d_cosim, `smp` followed `eoc` and `cmp_clk` followed `sdo`: the
smoke deck of conversions saw smp rise first at r13 together with eoc, cmp_clk never rose
and every code read 0.

**Cause.** vlnggen's shim tests each output bit with `name & (1 << i)`, an `int` shift, so
bit 33 reads bit 1 and bit 32 reads bit 0 of a 64-bit port (the shift count wraps at 32).
Ports of up to 32 bits are safe.

**Fix.** Two output vectors: `out_a[1:0] = {smp, cmp_clk}` and
`out_b[31:0] = {dp, dn, code, eoc, sdo}`. The generated model lists 8-bit ports before 32-bit
ones and `out_a` sorts first by name too, so the d_cosim node list reads as the one 34-bit
vector it replaces. The build checks the generated port list and stops if its order changes.

**Run.** The conversion smoke deck: all codes 0 before the fix; 22 codes right after.
