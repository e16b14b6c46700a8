ginger-ramp linearity over ten intervals
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* intervals of 1 to 19 ns from the IDLE point
* Each result is sampled 30 ns after its stop and cleared 32 ns after it for 50 ns, and the next start
* follows 10 ns after clr falls, so every conversion sees the same reset history. Starts come at 20,
* 113, 208, 305, 404, 505, 608, 713, 820 and 929 ns, each stop 1, 3, 5 ... 19 ns after its start.
* Each pin's edges come from one PWL source and all clr pulses from one, so that the deck has the
* nodes of the reset bench. With a chain of pulse sources the IDLE point of the circuit with the DAC
* does not converge at tt_3v3_27.
.subckt inl_starts pin nin pout nout
vp pout pin pwl(
+ 0 0 20n 0 20.125n 0.2 23.125n 0.2 23.25n 0 113n 0
+ 113.125n 0.2 116.125n 0.2 116.25n 0 208n 0 208.125n 0.2 211.125n 0.2
+ 211.25n 0 305n 0 305.125n 0.2 308.125n 0.2 308.25n 0 404n 0
+ 404.125n 0.2 407.125n 0.2 407.25n 0 505n 0 505.125n 0.2 508.125n 0.2
+ 508.25n 0 608n 0 608.125n 0.2 611.125n 0.2 611.25n 0 713n 0
+ 713.125n 0.2 716.125n 0.2 716.25n 0 820n 0 820.125n 0.2 823.125n 0.2
+ 823.25n 0 929n 0 929.125n 0.2 932.125n 0.2 932.25n 0)
vn nin nout pwl(
+ 0 0 20n 0 20.125n 0.2 23.125n 0.2 23.25n 0 113n 0
+ 113.125n 0.2 116.125n 0.2 116.25n 0 208n 0 208.125n 0.2 211.125n 0.2
+ 211.25n 0 305n 0 305.125n 0.2 308.125n 0.2 308.25n 0 404n 0
+ 404.125n 0.2 407.125n 0.2 407.25n 0 505n 0 505.125n 0.2 508.125n 0.2
+ 508.25n 0 608n 0 608.125n 0.2 611.125n 0.2 611.25n 0 713n 0
+ 713.125n 0.2 716.125n 0.2 716.25n 0 820n 0 820.125n 0.2 823.125n 0.2
+ 823.25n 0 929n 0 929.125n 0.2 932.125n 0.2 932.25n 0)
.ends inl_starts

.subckt inl_stops pin nin pout nout
vp pout pin pwl(
+ 0 0 21n 0 21.125n 0.2 24.125n 0.2 24.25n 0 116n 0
+ 116.125n 0.2 119.125n 0.2 119.25n 0 213n 0 213.125n 0.2 216.125n 0.2
+ 216.25n 0 312n 0 312.125n 0.2 315.125n 0.2 315.25n 0 413n 0
+ 413.125n 0.2 416.125n 0.2 416.25n 0 516n 0 516.125n 0.2 519.125n 0.2
+ 519.25n 0 621n 0 621.125n 0.2 624.125n 0.2 624.25n 0 728n 0
+ 728.125n 0.2 731.125n 0.2 731.25n 0 837n 0 837.125n 0.2 840.125n 0.2
+ 840.25n 0 948n 0 948.125n 0.2 951.125n 0.2 951.25n 0)
vn nin nout pwl(
+ 0 0 21n 0 21.125n 0.2 24.125n 0.2 24.25n 0 116n 0
+ 116.125n 0.2 119.125n 0.2 119.25n 0 213n 0 213.125n 0.2 216.125n 0.2
+ 216.25n 0 312n 0 312.125n 0.2 315.125n 0.2 315.25n 0 413n 0
+ 413.125n 0.2 416.125n 0.2 416.25n 0 516n 0 516.125n 0.2 519.125n 0.2
+ 519.25n 0 621n 0 621.125n 0.2 624.125n 0.2 624.25n 0 728n 0
+ 728.125n 0.2 731.125n 0.2 731.25n 0 837n 0 837.125n 0.2 840.125n 0.2
+ 840.25n 0 948n 0 948.125n 0.2 951.125n 0.2 951.25n 0)
.ends inl_stops

xs0 startp0 startn0 startp startn inl_starts
xp0 stopp0 stopn0 stopp stopn inl_stops
vclrrun clrpulse 0 pwl(
+ 0 0 53n 0 53.1n {vddd} 103.1n {vddd} 103.2n 0 148n 0
+ 148.1n {vddd} 198.1n {vddd} 198.2n 0 245n 0 245.1n {vddd} 295.1n {vddd}
+ 295.2n 0 344n 0 344.1n {vddd} 394.1n {vddd} 394.2n 0 445n 0
+ 445.1n {vddd} 495.1n {vddd} 495.2n 0 548n 0 548.1n {vddd} 598.1n {vddd}
+ 598.2n 0 653n 0 653.1n {vddd} 703.1n {vddd} 703.2n 0 760n 0
+ 760.1n {vddd} 810.1n {vddd} 810.2n 0 869n 0 869.1n {vddd} 919.1n {vddd}
+ 919.2n 0)

.control
save time v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped) v(ovr_lv)
tran 0.5n 980n
wrdata inl.dat v(start_p) v(start_n) v(stop_p) v(stop_n) v(outp) v(outn) v(clr) v(started) v(stopped)
+ v(ovr_lv)
.endc
.end
