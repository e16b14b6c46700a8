ginger-ramp model whole-chain run: three intervals from the IDLE point
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "tac_top.sp"
.include "$ROOT/benches/idle.inc"
.include "$ROOT/benches/harness.inc"
.include "$ROOT/benches/dac_lines.inc"

* intervals of 2, 10 and 18 ns
* Each result is sampled 25 ns after its stop, cleared 27 ns after it for 50 ns, and the next start
* follows 10 ns after clr falls.
xs0 startp0 startn0 startp1 startn1 bench_edge at=20n
xs1 startp1 startn1 startp2 startn2 bench_edge at=109n
xs2 startp2 startn2 startp startn bench_edge at=206n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=22n
xp1 stopp1 stopn1 stopp2 stopn2 bench_edge at=119n
xp2 stopp2 stopn2 stopp stopn bench_edge at=224n
xc0 clrpulse clr1 bench_clear at=49n
xc1 clr1 0 bench_clear at=146n

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.5n 250n
wrdata chain.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped)
+ v(ovr_lv)
.endc
.end
