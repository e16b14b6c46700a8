ginger-ramp power-down without the logic supply
.include cells/tac_top.sp
.include benches/harness.inc

* vdda ramps up in 20 ns, vddd stays at 0 V
vvdda vdda 0 pwl(0 0 20n {vdd})
vrefsup refsup 0 pwl(0 0 20n {vdd})
vvddd vddd 0 0

* every state machine output at 0 V
vpd pd_lv 0 0
vboost boost_lv 0 0
vclr clr 0 0
varm arm 0 0
vdac_t0 dac_t0 0 0
vdac_t1 dac_t1 0 0
vdac_t2 dac_t2 0 0
vdac_t3 dac_t3 0 0
vdac_t4 dac_t4 0 0
vdac_t5 dac_t5 0 0
vdac_t6 dac_t6 0 0
vdac_b0 dac_b0 0 0
vdac_b1 dac_b1 0 0
vdac_b2 dac_b2 0 0
vdac_b3 dac_b3 0 0
vdac_b4 dac_b4 0 0
vshift_off shift_off_lv 0 0

* inputs ramp to their idle levels with vdda
vstartp startp startp0 pwl(0 -1.1 20n 0)
vstartn startn startn0 pwl(0 -1.3 20n 0)
vstopp stopp stopp0 pwl(0 -1.1 20n 0)
vstopn stopn stopn0 pwl(0 -1.3 20n 0)

.csparam supply={vdd}

.control
echo "supply_v = $&supply"

* save the supply currents and the shifters' latches alone
save i(vvdda) i(vrefsup) v(xtac.xctrl.nolog)
+ v(xtac.xctrl.xuarm.x) v(xtac.xctrl.xuarm.xb) v(xtac.xctrl.xuclr.x) v(xtac.xctrl.xuclr.xb)
+ v(xtac.xctrl.xupd.x) v(xtac.xctrl.xupd.xb) v(xtac.xctrl.xubst.x) v(xtac.xctrl.xubst.xb)

* run from 0 V supplies, so that no operating point is solved
* Steps of up to 0.5 us, because after the first microsecond only leakage moves the nodes.
tran 10n 100.02u 0 0.5u uic
let last = length(time) - 1
let end_s = time[last]
echo "end_s = $&end_s"

* read the vdda current over the 100th microsecond after vdda settles, and over the one before
* At -40 C nodes of the powered-down blocks still charge through leakage, so the current falls about
* as 1/t and still moves by about 1% a microsecond at 100 us.
meas tran idd avg i(vvdda) from=99.02u to=100.02u
meas tran idd_before avg i(vvdda) from=98.02u to=99.02u
meas tran iref avg i(vrefsup) from=99.02u to=100.02u
let idd_ua = -idd * 1e6
let idd_before_ua = -idd_before * 1e6
let iref_ua = -iref * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_before_ua = $&idd_before_ua"
echo "iref_ua = $&iref_ua"

* print the detector node and each shifter's latch nodes at the end
let nolog_v = v(xtac.xctrl.nolog)[last]
echo "nolog_v = $&nolog_v"
foreach shifter arm clr pd bst
  let x_v = v(xtac.xctrl.xu{$shifter}.x)[last]
  let xb_v = v(xtac.xctrl.xu{$shifter}.xb)[last]
  echo "{$shifter}_x_v = $&x_v"
  echo "{$shifter}_xb_v = $&xb_v"
end
.endc
.end
