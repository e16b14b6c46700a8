ginger-ramp jitter estimate from noise analyses
.include cells/tac_top.sp
* a weak shunt on every node lets the operating point converge at ff_3v6_m40
.option rshunt=1e12

* supplies, reference and ADC load
vvdda vdda 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u
vvcm vcmsrc 0 dc 0.6 ac 0
rvcm vcmsrc vcm 1k
coutp outp 0 2p
coutn outn 0 2p
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vboostb boostb 0 {vdd}

* integrator and buffer in HOLD: switches open, currents in the dumps
* The noiseless 1 GOhm across each capacitor only sets the DC point, which an open integrator lacks.
vst st 0 {vdd}
vstb stb 0 0
vsp sp 0 {vdd}
vspb spb 0 0
* clr low in HOLD, so the pin filters are in
vclrb_h clrb_h 0 {vdd}
xmirror vdda 0 iref pd pdb boost boostb i_p i_n i_pr i_nr ib_int ib_cmp ib_buf ib_rxa ib_rxb ib_dac vref vth
+ tac_mirror
xint vdda 0 vref st stb sp spb i_p i_n i_pr i_nr ib_int pd pdb intp intn vgp vgp vgn vgn tac_integrator
xcmp vdda 0 intp vth ib_cmp pd pdb ovr tac_orcomp
xbuf vdda 0 intp intn vcm ib_buf pd pdb outp outn fbp fbp fbn fbn cmc cmc dithp dithn
+ shift_off shift_offb clrb_h tac_buffer
xdac vdda 0 ib_dac pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb tac_dac
.include benches/dac_lines.inc
rholdp intp vgp 1g noisy=0
rholdn intn vgn 1g noisy=0
iinjectp vgp 0 dc 0 ac 0
iinjectn 0 vgn dc 0 ac 0

* conversion currents into held virtual grounds, from a second mirror
vrefsup2 refsup2 0 {vdd}
iiref2 refsup2 iref2 20u
xmirror2 vdda 0 iref2 pd pdb boost boostb cp cn cpr cnr bint bcmp bbuf brxa brxb bdac vref2 vth2 tac_mirror
vvg vg 0 dc {vdd/2} ac 0
vsensen vg cn 0
vsensep cp vg 0
vreplica_p cpr 0 {vdd/2}
vreplica_n cnr 0 {vdd/2}
vbint bint 0 {vdd-0.9}
vbcmp bcmp 0 {vdd-0.9}
vbbuf bbuf 0 {vdd-0.9}
vbrxb brxb 0 {vdd-0.9}
vbdac bdac 0 {vdd-0.9}
hcurrent_n sum_n 0 vsensen 1
hcurrent_p sum sum_n vsensep 1

* start receiver, balanced for the noise analysis, then given a full edge for its slope
xrx vdda 0 rxp rxn brxa pd pdb rxout tac_rx
rrxp rxps rxp 50
rrxn rxns rxn 50
vrxp rxps 0 dc 1.2 ac 0 pwl(0 1.1 1n 1.1 {1n+125p} 1.3)
vrxn rxns 0 dc 1.2 pwl(0 1.3 1n 1.3 {1n+125p} 1.1)

.control
* hold noise at the output
alter vvcm acmag=1
noise v(outp,outn) vvcm dec 20 1k 10g
alter vvcm acmag=0
setplot previous
wrdata noise_hold.dat onoise_spectrum
destroy all

* integrator gain per unit charge, for the output slope
alter iinjectp acmag=1
alter iinjectn acmag=1
ac lin 1 1meg 1meg
let transfer = abs(v(outp) - v(outn))
echo "transfer_v_per_a = $&transfer"
destroy all

* conversion current noise, with the currents that carry it
op
let current = i(vsensen) + i(vsensep)
echo "current_a = $&current"
alter vvg acmag=1
noise v(sum) vvg dec 20 1k 10g
alter vvg acmag=0
setplot previous
wrdata noise_current.dat onoise_spectrum
destroy all

* receiver noise and its slope through the switching point
alter vrxp acmag=1
noise v(xrx.d1,xrx.d2) vrxp dec 20 1k 10g
alter vrxp acmag=0
setplot previous
wrdata noise_rx.dat onoise_spectrum
destroy all
tran 1p 2n
let rxdiff = v(xrx.d1) - v(xrx.d2)
let rxslope = deriv(rxdiff)
meas tran rxcross when rxdiff=0 cross=1
meas tran rx_slope_v_per_s find rxslope at=rxcross
.endc
.end
