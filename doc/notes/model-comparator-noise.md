# Model: comparator noise from .noise at the balanced point read meaningless values

**Seen.** First cut of the noise block run: the comparator held in evaluation (CLK = VDD) with
both inputs at VCM, `.noise` from INP to V(XP) - V(XN). The operating point put the input pair in
triode (DP = DN = 1.747 V, Vsd 20 mV, gm 34 uS, Id 19 uA at tt), and the input-referred density
fell from 275 uV/sqrt(Hz) at 100 Hz to 29 nV/sqrt(Hz) at 100 MHz: integrated over the integration
window it gave millivolts, set by the latch's unstable pole, not by any device's noise. A DC sweep
of CLK found no point between reset and evaluation where the pair is saturated (the clock buffer
jumps between CLK = 0.85 and 0.90 V).

**Cause.** The balanced point in evaluation is the regeneration's metastable state, where the
cross-coupled pair, not the tail, sets the pair's current; the integration phase, where the
input noise enters, is not a DC state of the cell.

**Fix.** Two runs at each corner (benches/model_cmp.sp, benches/model_noise.sp): a transient of the
cell gives the integration time T_int (CLK to the mean of XP, XN at VDD/4) and the tail and drain
nodes' means over it; `.noise` of one pair device, sized as the netlist gives it, biased there,
gives its input-referred density, and sigma^2 = 2 S(f) integrated over sinc^2(f T_int) from
fs/4096. Sparse solver (KLU breaks .noise). Check: the hand estimate 4 gamma kT/(gm T_int).

**Figures** (`signoff sim signoff/bulrush.toml model --corner C --out build/signoff/model_N`):
tt 489 uV (hand 455), ss_cold 376 (364), ff_hot 505 (460); T_int 0.23, 0.41, 0.18 ns. An estimate
of the pair alone, stated so: the latch adds during regeneration, after the gain.
