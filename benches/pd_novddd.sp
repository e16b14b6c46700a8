ginger-ramp power-down without the logic supply
.include cells/tac_top.sp
.include benches/harness.inc
.include benches/dac_lines.inc

* vdda up, vddd and every state machine output at 0 V
vvdda vdda 0 {vdd}
vvddd vddd 0 0
vrefsup refsup 0 {vdd}
vpd pd_lv 0 0
vboost boost_lv 0 0
vclr clr 0 0
varm arm 0 0

* inputs at their idle levels
vstartp startp startp0 0
vstartn startn startn0 0
vstopp stopp stopp0 0
vstopn stopn stopn0 0

* hold the level shifters' latches and the switch drives while each point is solved
* Without vddd each shifter's latch keeps whichever state it reaches. The boost latch starts set in
* the first run and cleared in the second, and the arm, clr and pd latches start on the side that the
* missing-supply detector must override. The detector's node rests at vdda through leakage alone,
* which the solver reaches only by slow source stepping, so it is held there too. The holds are
* released when the transient starts.
* No node shunt here: 10 GOhm pulls the detector's node down to 3.0 V at ff_3v6_125.
.param boost_set=1
.ic v(xtac.xctrl.xubst.x)={vdd*(1-boost_set)} v(xtac.xctrl.xubst.xb)={vdd*boost_set}
+ v(xtac.xctrl.xuarm.x)=0 v(xtac.xctrl.xuarm.xb)={vdd}
+ v(xtac.xctrl.xuclr.x)={vdd} v(xtac.xctrl.xuclr.xb)=0
+ v(xtac.xctrl.xupd.x)={vdd} v(xtac.xctrl.xupd.xb)=0
+ v(xtac.xctrl.nolog)={vdd}
+ v(xtac.st)=0 v(xtac.stb)={vdd} v(xtac.sp)=0 v(xtac.spb)={vdd}
.csparam supply={vdd}

.control
echo "supply_v = $&supply"
foreach state set clear
  strcmp cleared $state clear
  if $cleared = 0
    alterparam boost_set=0
    reset
  end
  tran 1n 100n

  * vdda pin current once the holds are released, and the boost shifter's output
  meas tran idd avg i(vvdda) from=50n to=100n
  let idd_ua = -idd * 1e6
  let latch = v(xtac.xctrl.boost_s)[length(time) - 1]
  echo "idd_{$state}_ua = $&idd_ua"
  echo "latch_{$state}_v = $&latch"
end
.endc
.end
