* mirror, buffer and dithering DAC for the DAC's operating points and steps
* supplies, reference and ADC load
* The DAC has its own vdda source so that its current reads apart from the buffer's.
vvdda vdda 0 {vdd}
vvdac vdac 0 {vdd}
vvddd vddd 0 {vddd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
coutp outp 0 2p
coutn outn 0 2p
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vboostb boostb 0 {vdd}

* integrator outputs held at vref, their IDLE level
vintp intp 0 {vdd/2}
vintn intn 0 {vdd/2}

* clr high as in the RESET that steps the code and in calibration, so the pin filters are bypassed
vclrb_h clrb_h 0 0

* mirror with its other outputs held at their users' levels
xmirror vdda 0 iref pd pdb boost boostb vg vg vg vg ibias ibias ib_buf ibias ibias ib_dac vref vth
+ tac_mirror
vvg vg 0 {vdd/2}
vbias ibias 0 {vdd-0.9}

* buffer and DAC as in tac_top
xbuf vdda 0 intp intn vcm ib_buf pd pdb outp outn fbp fbp fbn fbn cmc cmc dithp dithn shift_off
+ shift_offb clrb_h tac_buffer
xdac vdac 0 ib_dac pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb tac_dac

* a weak shunt on every node, as in the IDLE benches
.option rshunt=1e10
