ginger-ramp model block run: buffer transfer along the integrator ramps
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "mirror.param"
.include "stage.param"

* supplies, bias and ADC load
vvdda vdda 0 {vdd}
ibuf ib_buf 0 {ib_buf_a}
vpd pd 0 0
vpdb pdb 0 {vdd}
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
coutp outp 0 2p
coutn outn 0 2p

* clr high as in RESET, whose return the bandwidth sets, so the pin filters are bypassed
* The transfer is a DC sweep, on which the filters have no bearing.
vclrb_h clrb_h 0 0

* inputs follow the integrator outputs' ramps, with the interval in ns as the voltage of node elapsed
velapsed elapsed 0 dc 10 ac 1
eintp intp 0 vol = {intp0_v} + {slope_p_v_per_ns} * v(elapsed)
eintn intn 0 vol = {intn0_v} + {slope_n_v_per_ns} * v(elapsed)
xbuf vdda 0 intp intn vcm ib_buf pd pdb outp outn fbp fbp fbn fbn cmc cmc dithp dithn
+ shift_off shift_offb clrb_h tac_buffer
xdac vdda 0 ib_dac pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb tac_dac
ibdac ib_dac 0 {ib_buf_a}
.include "$ROOT/benches/dac_lines.inc"

.control
dc velapsed 0 20 0.5
wrdata buffer.dat v(outp) v(outn)
destroy all

* small-signal bandwidth at mid-scale, which sets how the output returns at reset
ac dec 50 100k 10g
let response = abs(v(outp) - v(outn))
let corner = response[0] / sqrt(2)
meas ac bandwidth_hz when response=$&corner fall=1
.endc
.end
