ginger-ramp integrator reset from full scale
.include cells/tac_top.sp
.include benches/harness.inc
.include benches/interface.inc

* a 20 ns conversion once the wake-up has settled, held for 300 ns, then clr for 50 ns
vclrrun clrpulse 0 pwl(0 0 2320n 0 2320.1n {vddd} 2370n {vddd} 2370.1n 0)
xs0 startp0 startn0 startp startn bench_edge at=2000n
xp0 stopp0 stopn0 stopp stopn bench_edge at=2020n

.control
save time v(xtac.intp) v(xtac.intn) v(clr) v(start_p) v(start_n) v(started) v(stopped) v(ovr_lv)
tran 0.2n 2420n uic
wrdata core.dat v(xtac.intp) v(xtac.intn) v(clr) v(start_p) v(start_n) v(started) v(stopped) v(ovr_lv)
.endc
.end
