bulrush-adc model: one MiM unit of the array at the corner (cap_mim_m3_1, the kit's cap corner)
* The unit's value from an AC run at 1 MHz: C = Im(I)/(2 pi f V). The size (w, l) is read from
* the extracted array; the model multiplies it into every unit of that size.
.include @HEADER@
.include @NETLIST@
Vu top 0 dc 0 ac 1
XU top 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
.control
set num_threads=1
ac lin 1 1meg 1meg
let cu_ff = abs(imag(i(vu)))/(2*pi*1e6)*1e15
echo "unit_c_ff = $&cu_ff"
.endc
.end
