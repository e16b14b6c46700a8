ginger-ramp model block run: an 18 ns conversion of the stage under the mirror's currents
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "mirror.param"

* supplies, the mirror's currents and references as sources, ADC load
vvdda vdda 0 {vdd}
vvref vref 0 {vref_v}
vvth vth 0 {vth_v}
ip vdda i_p {i_p_a}
in i_n 0 {i_n_a}
ipr vdda i_pr {i_pr_a}
inr i_nr 0 {i_nr_a}
iint ib_int 0 {ib_int_a}
icmp ib_cmp 0 {ib_cmp_a}
ibuf ib_buf 0 {ib_buf_a}
vpd pd 0 0
vpdb pdb 0 {vdd}
vvcm vcmsrc 0 0.6
rvcm vcmsrc vcm 1k
coutp outp 0 2p
coutn outn 0 2p

* conversion stage with its next stages as loads
xint vdda 0 vref st stb sp spb i_p i_n i_pr i_nr ib_int pd pdb intp intn vgp vgp vgn vgn tac_integrator
xcmp vdda 0 intp vth ib_cmp pd pdb ovr tac_orcomp
xbuf vdda 0 intp intn vcm ib_buf pd pdb outp outn fbp fbp fbn fbn cmc cmc dithp dithn
+ shift_off shift_offb clrb_h tac_buffer
xdac vdda 0 ib_dac pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb tac_dac
ibdac ib_dac 0 {ib_buf_a}
.include "$ROOT/benches/dac_lines.inc"
cload ovr 0 10f

* clr low from IDLE through HOLD, so the pin filters are in
vclrb_h clrb_h 0 {vdd}

* switch drives recorded in the capture run, with the start edge moved to 5 ns and the stop edge to 23 ns
.include "drives.inc"

.control
tran 0.05n 48n
wrdata stage.dat v(intp) v(intn) v(outp) v(outn)
.endc
.end
