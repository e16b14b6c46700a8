ginger-ramp wake-up
.include cells/tac_top.sp
.include benches/ramp.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* enable at 50 ns: power-up, boost for 400 ns, clr for 800 ns, as the state machine does
.include benches/interface.inc
vclrrun clrpulse 0 pwl(0 0 1110n 0 1110.1n {vddd} 1160n {vddd} 1160.1n 0)

* 19 ns conversions 1 us after enable and when settled
xs0 startp0 startn0 startp1 startn1 bench_edge at=1050n
xs1 startp1 startn1 startp startn bench_edge at=4050n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=1069n
xp1 stopp1 stopn1 stopp stopn bench_edge at=4069n

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn)
* Take steps of up to 2 ns, because from 1.2 to 4 us only the bias settles, and the edges and ramps
* set their own steps. Steps of 0.5 ns moved the gain error by under 0.0008% and took 70% longer.
tran 2n 4110n uic
wrdata wake.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn)
.endc
.end
