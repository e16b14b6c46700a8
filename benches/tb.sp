ginger-ramp whole-circuit transient with the state machine in d_cosim
.include cells/tac_top.sp
.option method=gear reltol=1e-4

.include benches/ramp.inc
.include benches/harness.inc

* a stray stop in IDLE, conversions of 5 and 15 ns, an unstopped start, then 10 ns once ready rises
* after the 150 ns RESET that follows an abort
* A second start comes in the hold of the 15 ns conversion, before its strobe, and must leave the result.
xstart1 startp0 startn0 startp1 startn1 bench_edge at=1000n
xstart2 startp1 startn1 startp2 startn2 bench_edge at=1150n
xrestart startp2 startn2 startpr startnr bench_edge at=1185n
xstart3 startpr startnr startp3 startn3 bench_edge at=1300n
xstart4 startp3 startn3 startp startn bench_edge at=1515n
xstop0 stopp0 stopn0 stopp1 stopn1 bench_edge at=950n
xstop1 stopp1 stopn1 stopp2 stopn2 bench_edge at=1005n
xstop2 stopp2 stopn2 stopp3 stopn3 bench_edge at=1165n
xstop4 stopp3 stopn3 stopp stopn bench_edge at=1525n

* logic inputs at 1.2 V
vclk clk 0 pulse(0 {vddd} 2.5n 50p 50p 2.45n 5n)
vrstn rst_n 0 pwl(0 0 20n 0 20.1n {vddd})
ven en 0 pwl(0 0 50n 0 50.1n {vddd})
vdithen dith_en 0 {vddd}
vcal cal 0 0
vrtac reset_tac 0 pwl(0 0 1060n 0 1060.1n {vddd} 1070n {vddd} 1070.1n 0
+ 1220n 0 1220.1n {vddd} 1230n {vddd} 1230.1n 0
+ 1575n 0 1575.1n {vddd} 1585n {vddd} 1585.1n 0)

* state machine in d_cosim
.model fsm d_cosim simulation="$ROOT/build/cosim/tac_fsm_cosim.so" delay=100p
.model tolog adc_bridge(in_low={0.45*vddd} in_high={0.55*vddd} rise_delay=20p fall_delay=20p)
.model toana dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p
+ input_load=1f)
abin [clk rst_n en reset_tac started stopped ovr_lv dith_en cal] [dclk drstn den drtac dstarted dstopped dovr
+ ddithen dcal] tolog
afsm [dclk drstn den drtac dstarted dstopped dovr ddithen dcal] [darm dclr dpd dboost dstrobe dready dover
+ dshiftoff dt6 dt5 dt4 dt3 dt2 dt1 dt0 db4 db3 db2 db1 db0 dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] fsm
* clr and pd leave d_cosim inverted, so that the operating point sees them asserted
.model toana_inverted dac_bridge(out_low={vddd} out_high=0 out_undef={0.5*vddd} t_rise=100p t_fall=100p
+ input_load=1f)
about [darm dboost dstrobe dready dover] [arm boost_lv strobe ready overrange] toana
adac [dshiftoff dt6 dt5 dt4 dt3 dt2 dt1 dt0 db4 db3 db2 db1 db0] [shift_off_lv dac_t6 dac_t5 dac_t4 dac_t3
+ dac_t2 dac_t1 dac_t0 dac_b4 dac_b3 dac_b2 dac_b1 dac_b0] toana
adither [dd7 dd6 dd5 dd4 dd3 dd2 dd1 dd0] [dither7 dither6 dither5 dither4 dither3 dither2 dither1 dither0] toana
aboutb [dclr dpd] [clr pd_lv] toana_inverted

* both capture latches start set
.ic v(xtac.xctrl.qstart)={vdd} v(xtac.xctrl.xfstart.sa)=0 v(xtac.xctrl.qstop)={vdd}
+ v(xtac.xctrl.xfstop.sa)=0

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(strobe) v(overrange)
+ v(ovr_lv) v(xtac.ovr) v(xtac.intp) v(xtac.intn) v(xtac.vref) v(vdda) v(vddd) i(vvdda) i(vvddd) v(dither0) v(dither1) v(dither2) v(dither3)
+ v(dither4) v(dither5) v(dither6) v(dither7)
tran 0.5n 1625n uic
wrdata tb.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(strobe) v(overrange)
+ v(ovr_lv) v(xtac.ovr) v(xtac.intp) v(xtac.vref) v(vdda) v(vddd) i(vvdda) i(vvddd) v(dither0) v(dither1) v(dither2) v(dither3)
+ v(dither4) v(dither5) v(dither6) v(dither7)
.endc
.end
