ginger-ramp model block run: dither of each DAC unit and the calibration output
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/benches/dac_code.inc"
.include "$ROOT/benches/dac_circuit.inc"
vstep step 0 dc 0

.control
dc vstep 0 16 1
let diff = v(outp) - v(outn)
wrdata dac_steps.dat diff v(dac_t0) v(dac_t1) v(dac_t2) v(dac_t3) v(dac_t4) v(dac_t5) v(dac_t6)
+ v(dac_b0) v(dac_b1) v(dac_b2) v(dac_b3) v(dac_b4) v(shift_off_lv)
.endc
.end
