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
xbuf vdda 0 intp intn vcm ib_buf pd pdb outp outn fbp fbp fbn fbn cmc cmc tac_buffer
cload ovr 0 10f

* reset switches open at 5 ns, and the currents leave the virtual grounds at 23 ns
vst st 0 pwl(0 0 5n 0 5.15n {vdd})
vstb stb 0 pwl(0 {vdd} 5n {vdd} 5.15n 0)
vsp sp 0 pwl(0 0 23n 0 23.15n {vdd})
vspb spb 0 pwl(0 {vdd} 23n {vdd} 23.15n 0)

.control
tran 0.05n 48n
wrdata stage.dat v(intp) v(intn) v(outp) v(outn)
.endc
.end
