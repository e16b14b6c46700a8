ginger-ramp dithering DAC units, calibration output and code settling
.include cells/tac_top.sp
.include benches/dac_code.inc

.include benches/dac_circuit.inc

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
