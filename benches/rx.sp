ginger-ramp receiver collector-emitter voltages
.include cells/tac_top.sp

* supplies and reference
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u

* state machine outputs: clr asserted, no arm or boost, pd set for each state
* clr dominates both capture latches, so each operating point has one solution.
vpd pd_lv 0 0
vboost boost_lv 0 0
vclr clr 0 {vddd}
varm arm 0 0

* inputs through 50 ohm, at 1.1 and 1.3 V, set for each state
vstartp startp 0 1.1
vstartn startn 0 1.3
vstopp stopp 0 1.1
vstopn stopn 0 1.3
rstartp startp start_p 50
rstartn startn start_n 50
rstopp stopp stop_p 50
rstopn stopn stop_n 50

* receivers, capture and mirror, joined as in tac_top
* The integrator, comparator and buffer play no part in the receivers' bias. The mirror's other
* outputs end on sources at their working levels, ovr stays low, and clrb_h, which only switches
* the buffer's pin filters, is left open.
xrxstart vdda 0 start_p start_n ib_rxa pd pdb start tac_rx
xrxstop vdda 0 stop_p stop_n ib_rxb pd pdb stop tac_rx
xctrl vdda 0 vddd 0 start stop ovr arm clr pd_lv boost_lv st stb sp spb pd pdb boost boostb
+ started stopped ovr_lv clrb_h tac_ctrl
xmirror vdda 0 iref pd pdb boost boostb vg vg vg vg ibias ibias ibias ib_rxa ib_rxb ibias vref vth
+ tac_mirror
vvg vg 0 {vdd/2}
vibias ibias 0 {vdd-0.9}
vovr ovr 0 0

* a weak shunt on every node lets the cold receivers' operating point converge
.option rshunt=1e10
.csparam logic_v={vddd}

.control
echo "logic_supply_v = $&logic_v"
foreach power down idle
  strcmp idle $power idle
  if $idle = 0
    alter vpd dc = 0
  else
    alter vpd dc = $&logic_v
  end
  foreach input high low
    strcmp high $input high
    if $high = 0
      let positive = 1.3
    else
      let positive = 1.1
    end
    let negative = 2.4 - positive
    alter vstartp dc = $&positive
    alter vstartn dc = $&negative
    alter vstopp dc = $&positive
    alter vstopn dc = $&negative
    op

    * every npn13G2: the pair and the bias stack's diode of each receiver
    let vce = v(xrxstart.c1) - v(xrxstart.e)
    foreach device xrxstart xrxstop
      foreach collector c1 c2
        let each = v({$device}.{$collector}) - v({$device}.e)
        if each > vce
          let vce = each
        end
      end
      let each = v({$device}.vcm) - v({$device}.vcq)
      if each > vce
        let vce = each
      end
    end
    echo "vce_{$power}_{$input}_v = $&vce"

    * capture flags, which must stay low
    let flags = v(started)
    if v(stopped) > flags
      let flags = v(stopped)
    end
    if v(ovr_lv) > flags
      let flags = v(ovr_lv)
    end
    echo "flags_{$power}_{$input}_v = $&flags"
  end
end
.endc
.end
