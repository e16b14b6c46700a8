* supplies at their DC values, so that the run starts from the IDLE operating point
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefsup refsup 0 {vdd}

* IDLE from sources: powered, no boost, clr until 5 ns, arm one clock later
* clr is asserted while the point is solved, because each capture latch's slave loop has three DC
* solutions when nothing forces it. A deck adds its own clr pulses on the node clrpulse.
vpd pd_lv 0 0
vboost boost_lv 0 0
vclridle clr clrpulse pwl(0 {vddd} 5n {vddd} 5.1n 0)
varm arm 0 pwl(0 0 10n 0 10.1n {vddd})

* solve with KLU, which took 2 to 26% less CPU time than the default solver at three corners
* Both solve the point by dynamic gmin stepping at every corner and dither code (idle bench). KLU
* breaks .noise, which no deck that includes this file runs.
.option klu

* hold the switch drives at their IDLE levels while the point is solved
* Without them the solver fails at every corner: the drives close a loop through the integrator,
* the comparator and the stop gate. The holds are released when the transient starts.
* The shunt is 10 GOhm because at 1 TOhm the point fails at sf_3v3_27 with iref at nan. It draws
* under 0.4 nA from any node, which droops a held 8 pF side by 0.01 mV in 300 ns.
.option rshunt=1e10
.ic v(xtac.st)=0 v(xtac.stb)={vdd} v(xtac.sp)=0 v(xtac.spb)={vdd}

* 50 ns clr pulses like the RESET of the state machine, chained from clrpulse to ground
.subckt bench_clear pin nout at=1u width=50n
vc pin nout pulse(0 {vddd} {at} 100p 100p {width} 1)
.ends bench_clear
