ginger-ramp model block run: over-range trip on the integrator ramp
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "mirror.param"
.include "stage.param"

* supplies, bias and threshold
vvdda vdda 0 {vdd}
vvth vth 0 {vth_v}
icmp ib_cmp 0 {ib_cmp_a}
vpd pd 0 0
vpdb pdb 0 {vdd}

* intp ramps from its intercept at 5 ns, the comparator output loaded by the capture logic
vintp intp 0 pwl(0 {intp0_v} 5n {intp0_v} 45n {intp0_v + 40 * slope_p_v_per_ns})
xcmp vdda 0 intp vth ib_cmp pd pdb ovr tac_orcomp
cload ovr 0 10f

* sweep limits for the control section
.csparam sweep_from={intp0_v}
.csparam sweep_to={vth_v + 0.1}
.csparam half_supply={vdd/2}

.control
* static threshold, swept upwards
dc vintp $&sweep_from $&sweep_to 1m
meas dc trip_v when v(ovr)=$&half_supply rise=1
destroy all

* trip on the ramp
tran 0.02n 45n
meas tran trip_at_s when v(ovr)=$&half_supply rise=1
.endc
.end
