ginger-ramp linearity over ten intervals
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc

* intervals of 1 to 19 ns from the IDLE point
* Each result is sampled 30 ns after its stop and cleared 32 ns after it for 50 ns, and the next start
* follows 10 ns after clr falls, so every conversion sees the same reset history.
xs0 startp0 startn0 startp1 startn1 bench_edge at=20n
xs1 startp1 startn1 startp2 startn2 bench_edge at=113n
xs2 startp2 startn2 startp3 startn3 bench_edge at=208n
xs3 startp3 startn3 startp4 startn4 bench_edge at=305n
xs4 startp4 startn4 startp5 startn5 bench_edge at=404n
xs5 startp5 startn5 startp6 startn6 bench_edge at=505n
xs6 startp6 startn6 startp7 startn7 bench_edge at=608n
xs7 startp7 startn7 startp8 startn8 bench_edge at=713n
xs8 startp8 startn8 startp9 startn9 bench_edge at=820n
xs9 startp9 startn9 startp startn bench_edge at=929n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=21n
xp1 stopp1 stopn1 stopp2 stopn2 bench_edge at=116n
xp2 stopp2 stopn2 stopp3 stopn3 bench_edge at=213n
xp3 stopp3 stopn3 stopp4 stopn4 bench_edge at=312n
xp4 stopp4 stopn4 stopp5 stopn5 bench_edge at=413n
xp5 stopp5 stopn5 stopp6 stopn6 bench_edge at=516n
xp6 stopp6 stopn6 stopp7 stopn7 bench_edge at=621n
xp7 stopp7 stopn7 stopp8 stopn8 bench_edge at=728n
xp8 stopp8 stopn8 stopp9 stopn9 bench_edge at=837n
xp9 stopp9 stopn9 stopp stopn bench_edge at=948n
xc0 clrpulse clr1 bench_clear at=53n
xc1 clr1 clr2 bench_clear at=148n
xc2 clr2 clr3 bench_clear at=245n
xc3 clr3 clr4 bench_clear at=344n
xc4 clr4 clr5 bench_clear at=445n
xc5 clr5 clr6 bench_clear at=548n
xc6 clr6 clr7 bench_clear at=653n
xc7 clr7 clr8 bench_clear at=760n
xc8 clr8 0 bench_clear at=869n

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.5n 980n
wrdata inl.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped)
+ v(ovr_lv)
.endc
.end
