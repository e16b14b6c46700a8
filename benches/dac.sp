ginger-ramp dithering DAC units, calibration output and code settling
.include cells/tac_top.sp
.include benches/dac_code.inc

.include benches/dac_circuit.inc

* step sequence of benches/dac_code.inc, and in time the full jump from code 0 to 255 at 10 ns,
* then 127 at 70 ns and the MSB step to 128 at 130 ns
vstep step 0 dc 0 pwl(0 0 10n 0 10.001n 12 70n 12 70.001n 8 130n 8 130.001n 13)

.control
* operating point of every step
dc vstep 0 16 1
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn)) / 2
let idac = -i(vvdac)
wrdata dac_steps.dat diff common idac v(dac_t0) v(dac_t1) v(dac_t2) v(dac_t3) v(dac_t4) v(dac_t5) v(dac_t6)
+ v(dac_b0) v(dac_b1) v(dac_b2) v(dac_b3) v(dac_b4) v(shift_off_lv)
destroy all

* code steps in time
tran 100p 190n 0 1n
let diff = v(outp) - v(outn)
wrdata dac_settle.dat diff v(step)
.endc
.end
