ginger-ramp reset from full scale
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* a 20 ns conversion, held for 300 ns, then clr for 50 ns
vclrrun clrpulse 0 pwl(0 0 340n 0 340.1n {vddd} 390n {vddd} 390.1n 0)
xs0 startp0 startn0 startp startn bench_edge at=20n
xp0 stopp0 stopn0 stopp stopn bench_edge at=40n

.control
save time v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.2n 640n
wrdata reset.dat v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
.endc
.end
