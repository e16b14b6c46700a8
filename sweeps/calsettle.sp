ginger-ramp output settling after the fixed shift is removed and restored
.include cells/tac_top.sp
.include benches/dac_code.inc
.include benches/dac_circuit.inc

* code 0 with the shift in place, shift_off_lv high from 10 ns (step 15), low again from 1010 ns
vstep step 0 dc 0 pwl(0 0 10n 0 10.001n 15 1010n 15 1010.001n 0)

.control
tran 1n 2010n 0 2n
let diff = v(outp) - v(outn)
wrdata calsettle.dat diff v(shift_off_lv)
.endc
.end
