ginger-ramp model block run: shortest interval that the capture latches convert
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "mirror.param"

* a weak shunt on every node lets the operating point of the receivers converge when cold
.option rshunt=1e10
.include "$ROOT/benches/model/switch_loads.inc"
.param interval=1n

* supplies, logic inputs: clr until 3 ns, arm from 5 ns
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vchan chan 0 {vref_v}
vpd pd_lv 0 0
vboost boost_lv 0 0
vclr clr 0 pwl(0 {vddd} 3n {vddd} 3.1n 0)
varm arm 0 pwl(0 0 5n 0 5.1n {vddd})

* start and stop at the receiver outputs' levels, with the stop one interval after the start
vstart start 0 pwl(0 0 8n 0 8.15n {vdd})
vstop stop 0 pwl(0 0 {8n + interval} 0 {8.15n + interval} {vdd})
vovr ovr 0 0
xctrl vdda 0 vddd 0 start stop ovr arm clr pd_lv boost_lv st stb sp spb pd pdb boost boostb
+ started stopped ovr_lv clrb_h tac_ctrl
xload st stb sp spb vdda chan switch_loads
xbypass clrb_h vdda bypass_loads

* halve the interval range five times: 0 ns never converts, 2 ns always does
* A stop that is missed leaves sp low, and one that is taken raises it within a few ns. The edges set
* their own steps, so steps of up to 50 ps only shorten the quiet set-up and the end of each run.
.control
set short = 0
set long = 2e-9
repeat 5
  let middle = ($short + $long) / 2
  set middle = "$&middle"
  alterparam interval = $middle
  reset
  save v(sp)
  tran 0.01n 14n 0 0.05n
  meas tran sp_end find v(sp) at=14n
  if sp_end > 1.0
    set long = "$middle"
  else
    set short = "$middle"
  end
end
echo "window_short_s = $short"
echo "window_long_s = $long"
.endc
.end
