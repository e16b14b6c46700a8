ginger-ramp model block run: wake-up of the mirror currents
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"

* supplies and reference
vvdda vdda 0 {vdd}
vrefsup refsup 0 {vdd}
iiref refsup iref 20u
vvg vg 0 {vdd/2}

* mirror enabled at 10 ns, with boost for 400 ns as the state machine gives it
vpdw pdw 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vpdbw pdbw 0 pwl(0 0 10n 0 10.1n {vdd})
vboostw boostw 0 pwl(0 0 10n 0 10.1n {vdd} 410n {vdd} 410.1n 0)
vboostbw boostbw 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 410n 0 410.1n {vdd})
xwake vdda 0 iref pdw pdbw boostw boostbw w_p w_n w_pr w_nr w_int w_cmp w_buf w_rxa w_rxb w_dac vrefw vthw
+ tac_mirror
vwsensep w_p vg 0
vwsensen vg w_n 0
vwpr w_pr 0 {vdd/2}
vwnr w_nr 0 {vdd/2}
vwint w_int 0 {vdd-0.9}
vwcmp w_cmp 0 {vdd-0.9}
vwbuf w_buf 0 {vdd-0.9}
vwrxa w_rxa 0 {vdd-0.9}
vwrxb w_rxb 0 {vdd-0.9}
vwdac w_dac 0 {vdd-0.9}

.control
tran 1n 1200n
wrdata wake.dat i(vwsensep) i(vwsensen)
.endc
.end
