ginger-ramp arm-to-start setup
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* 5 ns conversions from the IDLE point, each started a set delay after arm rises at the pin
* Two references come 100 ns after arm, then delays of 5, 3, 2, 1, 0.5, 0.2 and 0 ns, so that every
* delay that converts follows a normal conversion. Each start is placed 62.5 ps early, the half of its
* ramp, so that it crosses zero exactly its delay after arm's midpoint.
xs0 startp0 startn0 startp1 startn1 bench_edge at=109.9375n
xs1 startp1 startn1 startp2 startn2 bench_edge at=349.9375n
xs2 startp2 startn2 startp3 startn3 bench_edge at=494.9375n
xs3 startp3 startn3 startp4 startn4 bench_edge at=612.9375n
xs4 startp4 startn4 startp5 startn5 bench_edge at=731.9375n
xs5 startp5 startn5 startp6 startn6 bench_edge at=850.9375n
xs6 startp6 startn6 startp7 startn7 bench_edge at=970.4375n
xs7 startp7 startn7 startp8 startn8 bench_edge at=1090.1375n
xs8 startp8 startn8 startp startn bench_edge at=1209.9375n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=114.9375n
xp1 stopp1 stopn1 stopp2 stopn2 bench_edge at=354.9375n
xp2 stopp2 stopn2 stopp3 stopn3 bench_edge at=499.9375n
xp3 stopp3 stopn3 stopp4 stopn4 bench_edge at=617.9375n
xp4 stopp4 stopn4 stopp5 stopn5 bench_edge at=736.9375n
xp5 stopp5 stopn5 stopp6 stopn6 bench_edge at=855.9375n
xp6 stopp6 stopn6 stopp7 stopn7 bench_edge at=975.4375n
xp7 stopp7 stopn7 stopp8 stopn8 bench_edge at=1095.1375n
xp8 stopp8 stopn8 stopp stopn bench_edge at=1214.9375n

* RESET after each conversion, ending 5 ns before the next arm
xc0 clrpulse clr1 bench_clear at=194.85n
xc1 clr1 clr2 bench_clear at=434.85n
xc2 clr2 clr3 bench_clear at=554.85n
xc3 clr3 clr4 bench_clear at=674.85n
xc4 clr4 clr5 bench_clear at=794.85n
xc5 clr5 clr6 bench_clear at=914.85n
xc6 clr6 clr7 bench_clear at=1034.85n
xc7 clr7 0 bench_clear at=1154.85n

* arm's high level, for the control section
.csparam armhigh = {vddd}

.control
* replace the IDLE arm with the state machine's: low with clr, high one clock after clr falls
* The IDLE deck's arm source is a fixed ramp, so its waveform is swapped here rather than a second
* source added on the same node. It starts low, as the operating point needs.
alter @varm[pwl] = [ 0 0 9.95n 0 10.05n $&armhigh 194.85n $&armhigh 194.95n 0
+ 249.95n 0 250.05n $&armhigh 434.85n $&armhigh 434.95n 0
+ 489.95n 0 490.05n $&armhigh 554.85n $&armhigh 554.95n 0
+ 609.95n 0 610.05n $&armhigh 674.85n $&armhigh 674.95n 0
+ 729.95n 0 730.05n $&armhigh 794.85n $&armhigh 794.95n 0
+ 849.95n 0 850.05n $&armhigh 914.85n $&armhigh 914.95n 0
+ 969.95n 0 970.05n $&armhigh 1034.85n $&armhigh 1034.95n 0
+ 1089.95n 0 1090.05n $&armhigh 1154.85n $&armhigh 1154.95n 0
+ 1209.95n 0 1210.05n $&armhigh ]
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(arm) v(clr) v(started) v(stopped)
+ v(ovr_lv)
tran 0.2n 1250n
wrdata armsetup.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(arm) v(clr) v(started)
+ v(stopped) v(ovr_lv)
.endc
.end
