bulrush-adc model: comparator offset, several instances with the kit's mismatch on
* The corner's header with MC_MM_SWITCH = 1 (the kit's _mm library sections differ from the
* plain ones only there; a redefinition after the header reached only part of the mismatch
* terms): each instance of bulrush_comparator draws its own devices, seeded by the header's
* .option seed (the model bench gives each of its decks its own). Each instance has its own
* input V(INP) - V(INN) = vos_i about VCM and is bisected on its own, as
* benches/comparator_offset.sp does for one: each step is a fresh transient with a single
* decision (CLK rises at 5 ns, read at 38 ns), so no decision remembers the last,
* @NSTEP@ steps over +-@VR_MV@ mV. The instances keep their draws across alterparam and reset.
* Step at most 50 ps, as in comparator_offset.sp: at 0.1 ns the threshold moved by 1 to 2 mV.
.include @MM_HEADER@
.include @NETLIST@
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 5n 1n 1n 40n 200n)
@INSTANCES@
.control
set num_threads=1
save @SAVES@
@INIT@
let it = 0
while it < @NSTEP@
@ALTER@
  reset
  tran 20p 40n 0 50p
@DECIDE@
  destroy all
  let it = it + 1
end
@REPORT@
.endc
.end
