ginger-ramp full-scale conversion against the over-range threshold
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* one 20 ns conversion from the IDLE point, held for 60 ns
vclrrun clrpulse 0 0
xs0 startp0 startn0 startp startn bench_edge at=20n
xp0 stopp0 stopn0 stopp stopn bench_edge at=40n

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(xtac.ovr) v(xtac.intp) v(xtac.vref) v(xtac.vth)
+ v(vdda) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.2n 100n
wrdata fullscale.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(xtac.ovr) v(xtac.intp) v(xtac.vref)
+ v(xtac.vth) v(vdda) v(clr) v(started) v(stopped) v(ovr_lv)
.endc
.end
