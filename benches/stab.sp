ginger-ramp loop stability at the IDLE operating point
.include cells/tac_top.sp
* a weak shunt on every node lets the operating point converge at ff_3v6_m40
* With the DAC's cascoded units the point needs 10 GOhm, as in the IDLE benches, and at 1 TOhm
* it falls back to a transient.
.option rshunt=1e10

* supplies, reference and ADC load
vvdda vdda 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u
vvcm vcmsrc 0 dc 0.6 ac 0
rvcm vcmsrc vcm 1k
coutp outp 0 2p
coutn outn 0 2p

* IDLE: powered, reset switches closed, currents into the integrator
vpd pd 0 0
vpdb pdb 0 {vdd}
vboost boost 0 0
vboostb boostb 0 {vdd}
vst st 0 0
vstb stb 0 {vdd}
vsp sp 0 0
vspb spb 0 {vdd}

* clr low in IDLE, so the pin filters are in, and high for the run with the filters bypassed as in
* RESET, where the buffer drives the filter capacitors and the ADC directly
vclrb_h clrb_h 0 {vdd}
.csparam supply={vdd}

* blocks wired as in tac_top, each loop opened at its break
xmirror vdda 0 iref pd pdb boost boostb i_p i_n i_pr i_nr ib_int ib_cmp ib_buf ib_rxa ib_rxb ib_dac vref vth
+ tac_mirror
xint vdda 0 vref st stb sp spb i_p i_n i_pr i_nr ib_int pd pdb intp intn net_intp amp_intp net_intn amp_intn
+ tac_integrator
xcmp vdda 0 intp vth ib_cmp pd pdb ovr tac_orcomp
xbuf vdda 0 intp intn vcm ib_buf pd pdb outp outn net_bufp amp_bufp net_bufn amp_bufn net_cmfb amp_cmfb
+ dithp dithn shift_off shift_offb clrb_h tac_buffer
xdac vdda 0 ib_dac pd pdb dac_t0 dac_t1 dac_t2 dac_t3 dac_t4 dac_t5 dac_t6
+ dac_b0 dac_b1 dac_b2 dac_b3 dac_b4 shift_off_lv dithp dithn shift_off shift_offb tac_dac
.include benches/dac_lines.inc
xrxa vdda 0 rxin rxin ib_rxa pd pdb rxa tac_rx
xrxb vdda 0 rxin rxin ib_rxb pd pdb rxb tac_rx
vrxin rxin 0 1.2

* Tian probes, each idle until its run
vprobe_intp amp_intp net_intp dc 0 ac 0
iprobe_intp 0 amp_intp dc 0 ac 0
vprobe_intn amp_intn net_intn dc 0 ac 0
iprobe_intn 0 amp_intn dc 0 ac 0
vprobe_bufp amp_bufp net_bufp dc 0 ac 0
iprobe_bufp 0 amp_bufp dc 0 ac 0
vprobe_bufn amp_bufn net_bufn dc 0 ac 0
iprobe_bufn 0 amp_bufn dc 0 ac 0
vprobe_cmfb amp_cmfb net_cmfb dc 0 ac 0
iprobe_cmfb 0 amp_cmfb dc 0 ac 0

.control
* open each loop in two runs, voltage then current injection
* The integrator loops run once, and the buffer's loops with the pin filters in and bypassed.
foreach filter in bypassed
  strcmp other_state $filter in
  if $other_state = 0
    set loops = ( intp intn bufp bufn cmfb )
  else
    set loops = ( bufp bufn cmfb )
    alter vclrb_h dc = 0
  end
  foreach loop $loops
    alter vprobe_$loop acmag=1
    ac dec 40 10k 10g
    let v1 = v(amp_$loop)
    let i1 = i(vprobe_$loop)
    set first = $curplot
    alter vprobe_$loop acmag=0
    alter iprobe_$loop acmag=1
    ac dec 40 10k 10g
    alter iprobe_$loop acmag=0
    let v2 = v(amp_$loop)
    let i2 = i(vprobe_$loop)
    let loopgain = -1/(1-1/(2*({$first}.i1*v2-{$first}.v1*i2)+{$first}.v1+i2))
    let magnitude = abs(loopgain)
    let phase = 180/pi*cph(loopgain)
    meas ac ugf when magnitude=1 fall=1
    meas ac crossing find phase at=ugf
    let pm = 180 + crossing
    let ugf_mhz = ugf/1e6
    set name = {$loop}_{$filter}
    strcmp not_intp $loop intp
    strcmp not_intn $loop intn
    if $not_intp = 0 or $not_intn = 0
      set name = $loop
    end
    echo "pm_$name = $&pm"
    echo "ugf_mhz_$name = $&ugf_mhz"
    set pm_$name = $&pm
  end
end
alter vclrb_h dc = $&supply

* report the worse of each pair, and of the two filter states
let pm_integrator_deg = min($pm_intp, $pm_intn)
let pm_buffer_in_deg = min($pm_bufp_in, $pm_bufn_in)
let pm_buffer_bypassed_deg = min($pm_bufp_bypassed, $pm_bufn_bypassed)
let pm_buffer_deg = min(pm_buffer_in_deg, pm_buffer_bypassed_deg)
let pm_cmfb_deg = min($pm_cmfb_in, $pm_cmfb_bypassed)
echo "pm_integrator_deg = $&pm_integrator_deg"
echo "pm_buffer_in_deg = $&pm_buffer_in_deg"
echo "pm_buffer_bypassed_deg = $&pm_buffer_bypassed_deg"
echo "pm_buffer_deg = $&pm_buffer_deg"
echo "pm_cmfb_in_deg = $pm_cmfb_in"
echo "pm_cmfb_bypassed_deg = $pm_cmfb_bypassed"
echo "pm_cmfb_deg = $&pm_cmfb_deg"

* differential output per volt of vcm with the filters in, well below the common-mode loop's bandwidth
alter vvcm acmag=1
ac lin 1 1k 1k
let vcm_to_diff_v_per_v = abs(v(outp) - v(outn))
echo "vcm_to_diff_v_per_v = $&vcm_to_diff_v_per_v"
.endc
.end
