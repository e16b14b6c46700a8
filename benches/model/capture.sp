ginger-ramp model block run: receiver and capture delays
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "mirror.param"

* a weak shunt on every node lets the operating point of the receivers converge when cold
.option rshunt=1e10

.include "$ROOT/benches/model/switch_loads.inc"

* supplies, bias, logic inputs: clr until 3 ns, arm from 5 ns
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vchan chan 0 {vref_v}
irxa ib_rxa 0 {ib_cmp_a}
irxb ib_rxb 0 {ib_cmp_a}
vpd pd_lv 0 0
vboost boost_lv 0 0
vclr clr 0 pwl(0 {vddd} 3n {vddd} 3.1n 0)
varm arm 0 pwl(0 0 5n 0 5.1n {vddd})

* start at 8 ns and stop at 13 ns through 50 ohm, 200 mV on each pin, 100 ps 10-90 % edges
vstartp startps 0 pwl(0 1.1 8n 1.1 8.125n 1.3)
vstartn startns 0 pwl(0 1.3 8n 1.3 8.125n 1.1)
vstopp stopps 0 pwl(0 1.1 13n 1.1 13.125n 1.3)
vstopn stopns 0 pwl(0 1.3 13n 1.3 13.125n 1.1)
rstartp startps start_p 50
rstartn startns start_n 50
rstopp stopps stop_p 50
rstopn stopns stop_n 50
xrxstart vdda 0 start_p start_n ib_rxa pd pdb start tac_rx
xrxstop vdda 0 stop_p stop_n ib_rxb pd pdb stop tac_rx
xctrl vdda 0 vddd 0 start stop ovr arm clr pd_lv boost_lv st stb sp spb pd pdb boost boostb
+ started stopped ovr_lv clrb_h tac_ctrl
vovr ovr 0 0
xload st stb sp spb vdda chan switch_loads
xbypass clrb_h vdda bypass_loads

* a second capture with no stop, forced by the comparator output at 13 ns
vfstart fstart 0 pwl(0 0 8n 0 8.15n {vdd})
vfstop fstop 0 0
vfovr fovr 0 pwl(0 0 13n 0 13.15n {vdd})
xfctrl vdda 0 vddd 0 fstart fstop fovr arm clr pd_lv boost_lv fst fstb fsp fspb fpd fpdb fboost fboostb
+ fstarted fstopped fovr_lv fclrb_h tac_ctrl
xfload fst fstb fsp fspb vdda chan switch_loads
xfbypass fclrb_h vdda bypass_loads

* thresholds for the control section
.csparam half_supply={vdd/2}
.csparam half_logic={vddd/2}

.control
tran 0.01n 17n
meas tran start_edge_s when v(start_p)=v(start_n) rise=1
meas tran stop_edge_s when v(stop_p)=v(stop_n) rise=1
meas tran st_s when v(st)=$&half_supply rise=1
meas tran sp_s when v(sp)=$&half_supply rise=1
meas tran started_s when v(started)=$&half_logic rise=1
meas tran fovr_s when v(fovr)=$&half_supply rise=1
meas tran fsp_s when v(fsp)=$&half_supply rise=1
wrdata capture.dat v(st) v(stb) v(sp) v(spb)
.endc
.end
