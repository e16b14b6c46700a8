ginger-ramp model block run: mirror currents and their noise
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* supplies and reference
vvdda vdda 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u

* enabled mirror, outputs held at the virtual-ground level
* The held voltages stand for the integrator's virtual grounds and for the pMOS diodes of the
* bias users, and their sources read the currents.
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vboostb boostb 0 {vdd}
xmirror vdda 0 iref pd pdb boost boostb i_p i_n i_pr i_nr ib_int ib_cmp ib_buf ib_rxa ib_rxb ib_dac vref vth
+ tac_mirror
vvg vg 0 dc {vdd/2} ac 0
vsensep i_p vg 0
vsensen vg i_n 0
vsensepr i_pr vg 0
vsensenr vg i_nr 0
vbint ib_int 0 {vdd-0.9}
vbcmp ib_cmp 0 {vdd-0.9}
vbbuf ib_buf 0 {vdd-0.9}
vbrxa ib_rxa 0 {vdd-0.9}
vbrxb ib_rxb 0 {vdd-0.9}
vbdac ib_dac 0 {vdd-0.9}
hcurrent_n sum_n 0 vsensen 1
hcurrent_p sum sum_n vsensep 1

.control
* settled currents and references
op
echo "i_p_a = $&i(vsensep)"
echo "i_n_a = $&i(vsensen)"
echo "i_pr_a = $&i(vsensepr)"
echo "i_nr_a = $&i(vsensenr)"
let ib_int_a = -i(vbint)
let ib_cmp_a = -i(vbcmp)
let ib_buf_a = -i(vbbuf)
echo "ib_int_a = $&ib_int_a"
echo "ib_cmp_a = $&ib_cmp_a"
echo "ib_buf_a = $&ib_buf_a"
echo "vref_v = $&v(vref)"
echo "vth_v = $&v(vth)"
destroy all

* conversion current noise, for the model's jitter
alter vvg acmag=1
noise v(sum) vvg dec 20 1k 10g
alter vvg acmag=0
setplot previous
wrdata mirror_noise.dat onoise_spectrum
.endc
.end
