ginger-ramp reset from full scale
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* a 20 ns conversion cleared 40 ns after its stop edge, as the state machine clears it
* strobe comes 31 to 37 ns after the stop edge, and a reset_tac one clock after the earliest strobe
* raises clr here, while the mirror's bias lines still carry the stop's kick.
xs0 startp0 startn0 startp1 startn1 bench_edge at=20n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=40n
xc0 clrpulse clr1 bench_clear at=80.0125n

* the same conversion held for 300 ns before its clr
xs1 startp1 startn1 startp startn bench_edge at=180n
xp1 stopp1 stopn1 stopp stopn bench_edge at=200n
xc1 clr1 0 bench_clear at=500.0125n

.control
save time v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.2n 640n
wrdata reset.dat v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
.endc
.end
