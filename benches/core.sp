ginger-ramp integrator reset from full scale
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* a 20 ns conversion, held for 300 ns, then clr to the end of the run
vclrrun clrpulse 0 pwl(0 0 340n 0 340.1n {vddd})
xs0 startp0 startn0 startp startn bench_edge at=20n
xp0 stopp0 stopn0 stopp stopn bench_edge at=40n

.control
save time v(xtac.intp) v(xtac.intn) v(clr) v(start_p) v(start_n) v(started) v(stopped) v(ovr_lv)
tran 0.2n 420n
wrdata core.dat v(xtac.intp) v(xtac.intn) v(clr) v(start_p) v(start_n) v(started) v(stopped) v(ovr_lv)
.endc
.end
