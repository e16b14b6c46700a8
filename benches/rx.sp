ginger-ramp receiver collector-emitter voltages
.include cells/tac_top.sp
.include benches/ramp.inc
.include benches/harness.inc

* power-down until 600 ns, then on with the latches held clear
vpd pd_lv 0 pwl(0 0 20n {vddd} 600n {vddd} 600.1n 0)
vboost boost_lv 0 pwl(0 0 600n 0 600.1n {vddd} 1000n {vddd} 1000.1n 0)
vclr clr 0 pwl(0 0 20n {vddd})
varm arm 0 0

* inputs high from 0 to 300 ns and from 600 to 1500 ns, low otherwise
xs0 startp0 startn0 startp1 startn1 bench_edge at=0 width=300n
xs1 startp1 startn1 startp startn bench_edge at=600n width=900n
xp0 stopp0 stopn0 stopp1 stopn1 bench_edge at=0 width=300n
xp1 stopp1 stopn1 stopp stopn bench_edge at=600n width=900n

.control
tran 1n 2000n uic

* read every npn13G2 at the end of each static state
let vce1 = v(xtac.xrxstart.c1) - v(xtac.xrxstart.e)
let vce2 = v(xtac.xrxstart.c2) - v(xtac.xrxstart.e)
let vce3 = v(xtac.xrxstop.c1) - v(xtac.xrxstop.e)
let vce4 = v(xtac.xrxstop.c2) - v(xtac.xrxstop.e)
let vce_max_v = 0
foreach device vce1 vce2 vce3 vce4
  foreach at 290n 590n 1490n 1990n
    meas tran point find $device at=$at
    if point > vce_max_v
      let vce_max_v = point
    end
  end
end
echo "vce_max_v = $&vce_max_v"
.endc
.end
