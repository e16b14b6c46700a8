ginger-ramp linearity over ten intervals
.include cells/tac_top.sp
.include benches/harness.inc
.include benches/interface.inc

* clear 60 ns after each start, for 50 ns
vclrrun clrpulse 0 pulse(0 {vddd} 2060n 100p 100p 50n 150n)

* intervals of 1 to 19 ns, one every 150 ns, once the wake-up has settled
xs0 startp0 startn0 startp1 startn1 bench_edge at=2000n
xs1 startp1 startn1 startp2 startn2 bench_edge at=2150n
xs2 startp2 startn2 startp3 startn3 bench_edge at=2300n
xs3 startp3 startn3 startp4 startn4 bench_edge at=2450n
xs4 startp4 startn4 startp5 startn5 bench_edge at=2600n
xs5 startp5 startn5 startp6 startn6 bench_edge at=2750n
xs6 startp6 startn6 startp7 startn7 bench_edge at=2900n
xs7 startp7 startn7 startp8 startn8 bench_edge at=3050n
xs8 startp8 startn8 startp9 startn9 bench_edge at=3200n
xs9 startp9 startn9 startp startn bench_edge at=3350n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=2001n
xp1 stopp1 stopn1 stopp2 stopn2 bench_edge at=2153n
xp2 stopp2 stopn2 stopp3 stopn3 bench_edge at=2305n
xp3 stopp3 stopn3 stopp4 stopn4 bench_edge at=2457n
xp4 stopp4 stopn4 stopp5 stopn5 bench_edge at=2609n
xp5 stopp5 stopn5 stopp6 stopn6 bench_edge at=2761n
xp6 stopp6 stopn6 stopp7 stopn7 bench_edge at=2913n
xp7 stopp7 stopn7 stopp8 stopn8 bench_edge at=3065n
xp8 stopp8 stopn8 stopp9 stopn9 bench_edge at=3217n
xp9 stopp9 stopn9 stopp stopn bench_edge at=3369n

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn)
tran 0.5n 3460n uic
wrdata inl.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn)
.endc
.end
