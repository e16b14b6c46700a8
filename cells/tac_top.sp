* ginger-ramp analog top level
.include tac_rx.sp
.include tac_ctrl.sp
.include tac_mirror.sp
.include tac_integrator.sp
.include tac_orcomp.sp
.include tac_buffer.sp
.include tac_dac.sp

.subckt tac_top vdda vssa vddd vssd start_p start_n stop_p stop_n iref vcm outp outn
+ arm clr pd_lv boost_lv started stopped ovr_lv
+ dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6 dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv

* receivers
xrxstart vdda vssa start_p start_n ib_rxa pd pdb start tac_rx
xrxstop vdda vssa stop_p stop_n ib_rxb pd pdb stop tac_rx

* capture and level shifters
xctrl vdda vssa vddd vssd start stop ovr arm clr pd_lv boost_lv st stb sp spb pd pdb boost boostb
+ started stopped ovr_lv clrb_h tac_ctrl

* currents, bias and references
xmirror vdda vssa iref pd pdb boost boostb i_p i_n i_pr i_nr ib_int ib_cmp ib_buf ib_rxa ib_rxb ib_dac
+ vref vth tac_mirror

* conversion stage
xint vdda vssa vref st stb sp spb i_p i_n i_pr i_nr ib_int pd pdb intp intn vgp vgp vgn vgn
+ tac_integrator

* over-range
xcmp vdda vssa intp vth ib_cmp pd pdb ovr tac_orcomp

* output buffer
xbuf vdda vssa intp intn vcm ib_buf pd pdb outp outn fbp fbp fbn fbn cmc cmc dithp dithn shift_off
+ shift_offb clrb_h tac_buffer

* dithering DAC
xdac vdda vssa ib_dac pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb tac_dac
.ends tac_top
