ginger-ramp IDLE operating point at one dither code
.include cells/tac_top.sp
.include benches/idle.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* inputs at rest, no clr pulse after the one that holds the point
xs0 startp0 startn0 startp startn bench_edge at=1u
xp0 stopp0 stopn0 stopp stopn bench_edge at=1u
vclrrun clrpulse 0 0

* solve the point as every IDLE deck does, through a short transient that keeps the .ic holds
.control
save v(outp) v(outn) v(started) v(stopped) v(ovr_lv)
tran 10p 100p
let diff_mv = 1000 * (v(outp)[0] - v(outn)[0])
let started_v = v(started)[0]
let stopped_v = v(stopped)[0]
let ovr_v = v(ovr_lv)[0]
echo "point_diff_mv = $&diff_mv"
echo "point_started_v = $&started_v"
echo "point_stopped_v = $&stopped_v"
echo "point_ovr_v = $&ovr_v"
.endc
.end
