bulrush-adc demo: four DC inputs at transistor level, typical corner (make run)
* Plain ngspice (not a sign-off bench): make run substitutes $ROOT and $PDK_ROOT in this deck and
* in a copy of cir/bulrush_adc.sp, and runs it in build/run. A start-up conversion, then x = -0.5, 0, +0.25, +0.75 of full scale.
* build/run/cells.sp, written by make run, includes each drawn cell's extraction (`signoff extract
* signoff/bulrush.toml`, capacitance only, build/extracted/) and the schematic of each other cell.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.param vdd = 1.8 vref = 1.2 vcm = 0.6
.include $ROOT/build/run/cells.sp
.include $ROOT/build/run/bulrush_adc.sp
.include $ROOT/benches/conditions.sp

.param x0 = 0 x1 = -0.5 x2 = 0 x3 = 0.25 x4 = 0.75
Vrst rst_n_s 0 pwl(0 0 {tclk} 0 {tclk+1n} {vdd})
Vpd pd_s 0 0
Vtm tm_s 0 0
Vsen sen_s 0 0
Vsdi sdi_s 0 0
Vx vx 0 pwl(0 {x0} {13.5*tclk} {x0} {13.5*tclk+1n} {x1} {25.5*tclk} {x1} {25.5*tclk+1n} {x2}
+ {37.5*tclk} {x2} {37.5*tclk+1n} {x3} {49.5*tclk} {x3} {49.5*tclk+1n} {x4})
Binp vinp_s 0 V = {vcm} + 0.5*{vref}*v(vx)
Binn vinn_s 0 V = {vcm} - 0.5*{vref}*v(vx)

.tran 1n {62.5*tclk}
.control
set num_threads=1
save v(vcode) v(EOC)
run
let tc = 1/12e6
echo "# n eoc_rise_ns code" > demo_codes.txt
let n = 0
while n < 5
  let t = (14 + 12*n)*tc
  meas tran c find v(vcode) at=$&t
  let k = n + 1
  meas tran te when v(EOC)=0.9 rise=$&k
  let te_ns = te*1e9
  echo "$&n $&te_ns $&c" >> demo_codes.txt
  let n = n + 1
end
.endc
.end
