ginger-ramp conversion after an over-range abort
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* clr length of the state machine's RESET after an abort
.param abort_reset_ns=150

* a 1 ns conversion after a long idle, cleared as in RESET
xs0 startp0 startn0 startp1 startn1 bench_edge at=20n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=21n
xc0 clrpulse clr1 bench_clear at=53n

* an unstopped start, cleared 45 ns later
* The comparator trips 30 to 36 ns after the start pin, and the state machine sees ovr through its
* two-stage synchroniser, so clr rises 10 to 15 ns after the trip.
xs1 startp1 startn1 startp2 startn2 bench_edge at=113n
xc1 clr1 0 bench_clear at=158n width={abort_reset_ns*1n}

* the same 1 ns conversion, started as ready rises two clocks after clr falls
xs2 startp2 startn2 startp startn bench_edge at={(168+abort_reset_ns)*1n}
xp1 stopp1 stopn1 stopp stopn bench_edge at={(169+abort_reset_ns)*1n}

.csparam run_end={(225+abort_reset_ns)*1n}
.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.2n $&run_end
wrdata abort.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped)
+ v(ovr_lv)
.endc
.end
