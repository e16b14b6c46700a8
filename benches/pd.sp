ginger-ramp power-down current
.include cells/tac_top.sp
.include benches/ramp.inc
.include benches/harness.inc
.include benches/dac_lines.inc

* state machine in OFF
vpd pd_lv 0 pwl(0 0 20n {vddd})
vclr clr 0 pwl(0 0 20n {vddd})
varm arm 0 0
vboost boost_lv 0 0

.control
* steps of up to 5 ns, because after the 20 ns ramps only leakage settles
tran 1n 1u 0 5n uic
meas tran idd avg i(vvdda) from=500n to=1u
meas tran iddd avg i(vvddd) from=500n to=1u
meas tran iref avg i(vrefsup) from=500n to=1u
let idd_ua = -idd * 1e6
let logic_ua = -iddd * 1e6
let iref_ua = -iref * 1e6
echo "idd_ua = $&idd_ua"
echo "logic_leak_ua = $&logic_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
