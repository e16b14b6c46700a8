ginger-ramp shortest converting interval
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* conversions of 1 and 3 ns for the line, then 0 to 0.8 ns, one every 120 ns from the IDLE point
* An interval that aborts runs until the comparator trips, so clr comes 60 ns after each start.
xs0 startp0 startn0 startp1 startn1 bench_edge at=20n
xs1 startp1 startn1 startp2 startn2 bench_edge at=140n
xs2 startp2 startn2 startp3 startn3 bench_edge at=260n
xs3 startp3 startn3 startp4 startn4 bench_edge at=380n
xs4 startp4 startn4 startp5 startn5 bench_edge at=500n
xs5 startp5 startn5 startp6 startn6 bench_edge at=620n
xs6 startp6 startn6 startp7 startn7 bench_edge at=740n
xs7 startp7 startn7 startp8 startn8 bench_edge at=860n
xs8 startp8 startn8 startp9 startn9 bench_edge at=980n
xs9 startp9 startn9 startp10 startn10 bench_edge at=1100n
xs10 startp10 startn10 startp11 startn11 bench_edge at=1220n
xs11 startp11 startn11 startp12 startn12 bench_edge at=1340n
xs12 startp12 startn12 startp startn bench_edge at=1460n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=21n
xp1 stopp1 stopn1 stopp2 stopn2 bench_edge at=143n
xp2 stopp2 stopn2 stopp3 stopn3 bench_edge at=260n
xp3 stopp3 stopn3 stopp4 stopn4 bench_edge at=380.05n
xp4 stopp4 stopn4 stopp5 stopn5 bench_edge at=500.1n
xp5 stopp5 stopn5 stopp6 stopn6 bench_edge at=620.15n
xp6 stopp6 stopn6 stopp7 stopn7 bench_edge at=740.2n
xp7 stopp7 stopn7 stopp8 stopn8 bench_edge at=860.3n
xp8 stopp8 stopn8 stopp9 stopn9 bench_edge at=980.4n
xp9 stopp9 stopn9 stopp10 stopn10 bench_edge at=1100.5n
xp10 stopp10 stopn10 stopp11 stopn11 bench_edge at=1220.6n
xp11 stopp11 stopn11 stopp12 stopn12 bench_edge at=1340.7n
xp12 stopp12 stopn12 stopp stopn bench_edge at=1460.8n
xc0 clrpulse clr1 bench_clear at=80n
xc1 clr1 clr2 bench_clear at=200n
xc2 clr2 clr3 bench_clear at=320n
xc3 clr3 clr4 bench_clear at=440n
xc4 clr4 clr5 bench_clear at=560n
xc5 clr5 clr6 bench_clear at=680n
xc6 clr6 clr7 bench_clear at=800n
xc7 clr7 clr8 bench_clear at=920n
xc8 clr8 clr9 bench_clear at=1040n
xc9 clr9 clr10 bench_clear at=1160n
xc10 clr10 clr11 bench_clear at=1280n
xc11 clr11 0 bench_clear at=1400n

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.2n 1560n
wrdata shortest.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started)
+ v(stopped) v(ovr_lv)
.endc
.end
