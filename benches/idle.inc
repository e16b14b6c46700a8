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

* hold the switch drives at their IDLE levels while the point is solved
* Without them the solver fails at every corner: the drives close a loop through the integrator,
* the comparator and the stop gate. The holds are released when the transient starts.
* The shunt is 10 GOhm because at 1 TOhm the point fails at sf_3v3_27 with iref at nan. It draws
* under 0.4 nA from any node, which droops a held 8 pF side by 0.01 mV in 300 ns.
.option rshunt=1e10

* solve with KLU from typical levels of the buffer and the reference
* With the dithering DAC in, the IDLE point failed at some corners and decks with the default sparse
* solver (every stepping method, then NaN in the receivers), and solves with KLU from these levels by
* dynamic gmin stepping. The node sets only start the solution. KLU breaks .noise, which no deck that
* includes this file runs.
.option klu
.nodeset v(iref)=1.7 v(outp)=0.31 v(outn)=0.89 v(xtac.fbp)={vdd/2} v(xtac.fbn)={vdd/2}
+ v(xtac.dithp)=0.45 v(xtac.dithn)=0.98
.ic v(xtac.st)=0 v(xtac.stb)={vdd} v(xtac.sp)=0 v(xtac.spb)={vdd}

* 50 ns clr pulses like the RESET of the state machine, chained from clrpulse to ground
.subckt bench_clear pin nout at=1u width=50n
vc pin nout pulse(0 {vddd} {at} 100p 100p {width} 1)
.ends bench_clear
