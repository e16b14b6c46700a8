ginger-ramp model block run: hold noise of the conversion stage and buffer
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* a weak shunt on every node lets the operating point converge at ff_3v6_m40
.option rshunt=1e12

* supplies, reference, mirror and ADC load
* The mirror stays, because its bias currents carry the reference noise into the buffer's shifts.
vvdda vdda 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u
vboost boost 0 0
vboostb boostb 0 {vdd}
xmirror vdda 0 iref pd pdb boost boostb i_p i_n i_pr i_nr ib_int ib_cmp ib_buf ib_rxa ib_rxb ib_dac vref vth
+ tac_mirror
vbrxa ib_rxa 0 {vdd-0.9}
vbrxb ib_rxb 0 {vdd-0.9}
vpd pd 0 0
vpdb pdb 0 {vdd}
vvcm vcmsrc 0 dc 0.6 ac 0
rvcm vcmsrc vcm 1k
coutp outp 0 2p
coutn outn 0 2p

* integrator and buffer in HOLD: switches open, currents in the dumps
* The noiseless 1 GOhm across each capacitor only sets the DC point, which an open integrator lacks.
vst st 0 {vdd}
vstb stb 0 0
vsp sp 0 {vdd}
vspb spb 0 0
* clr low in HOLD, so the pin filters are in
vclrb_h clrb_h 0 {vdd}
xint vdda 0 vref st stb sp spb i_p i_n i_pr i_nr ib_int pd pdb intp intn vgp vgp vgn vgn tac_integrator
xcmp vdda 0 intp vth ib_cmp pd pdb ovr tac_orcomp
xbuf vdda 0 intp intn vcm ib_buf pd pdb outp outn fbp fbp fbn fbn cmc cmc dithp dithn
+ shift_off shift_offb clrb_h tac_buffer
xdac vdda 0 ib_dac pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb tac_dac
.include "$ROOT/benches/dac_lines.inc"
cload ovr 0 10f
rholdp intp vgp 1g noisy=0
rholdn intn vgn 1g noisy=0

.control
alter vvcm acmag=1
noise v(outp,outn) vvcm dec 20 1k 10g
alter vvcm acmag=0
setplot previous
wrdata hold_noise.dat onoise_spectrum
.endc
.end
