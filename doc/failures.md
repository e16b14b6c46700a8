# Design failures

Each entry is a failure met while the first whole circuit was brought up, with its cause and the fix. Open entries say so.

## tac_ctrl

**The switch drivers inverted st and sp.** The driver had three inverters on the st side, so st rose when the latch cleared. The driver now has two inverters on the true side and a transmission gate with one inverter on the complement side.

**Start and stop paths differed by 100 ps.** qstart also loads the stop flip-flop and the over-range gate, while qstop loaded nothing. A dummy transmission gate and NAND input now load qstop the same way, which leaves 50 ps of constant offset.

**A second start destroyed a held result.** The start flip-flop loaded arm, which falls as soon as the state machine leaves IDLE. A start edge in HOLD then cleared the start latch, the reset switches closed, and strobe still rose on a result near zero. In CONVERSION the same edge raised a false over-range. Each capture flip-flop now holds once set: the start flip-flop loads arm or qstart and the stop flip-flop loads qstart or qstop, each through a NAND of the complements. A dummy NAND input on qbstop keeps the start and stop paths' loads equal. The tb bench now sends a second start in the hold of its 15 ns conversion.

**Boost stayed on without vddd.** With vdda up and vddd at 0 V, each level shifter's latch keeps whichever state it reaches. The missing-supply detector forced pd and clr, but boost came straight from its shifter, so with that latch set the start-up injector on iref fought the power-down clamp. The pd_novddd bench read 1,329.6 uA from vdda at ff_3v6_125. The inverter after the boost shifter is now a NAND with nologb, sized for the same drive, and the bench reads 0.210 uA with the latch set and 0.209 uA with it cleared. arm needs no such gate, because its only load is the start flip-flop's data input and clr holds both capture latches cleared.

**The level shifters drew current for tens of microseconds after vdda rose without vddd.** With vddd at 0 V both pull-downs of each 1.2 to 3.3 V shifter are off, so after a 20 ns vdda ramp from 0 V each latch came up with both nodes high, and its output side decayed only through leakage while its output inverter conducted. At ff_3v6_125 tac_ctrl drew 0.23 mA after the ramp and 0.43 mA after 20 us (a transient of the receivers, tac_ctrl and the mirror on the circuits of feb7260, 2026-12-21). The missing-supply detector's node, which rested on leakage as well, now has a pull-up of its own, and in each shifter an nMOS gated by that node pulls one latch node to ground while vddd is absent. The clr and pd latches are set, the arm and boost latches are cleared, and a third nMOS holds the opposing pull-down of the set latches off. In the pd_novddd bench every latch is at its rails by the end of the ramp at all five corners, and the macro draws at most 0.24 uA 100 us later (ff_3v6_125, runs on the circuits of efa90c3, 2026-12-21).

**A long-channel pull-up left the detector's node between the rails for microseconds.** The first pull-up, four 80 um pMOS in series with their gates on vddd, draws the charge of its own channel from the node as that channel forms. After a 20 ns vdda ramp at ff_3v6_125 the node sat at 1.3 V for 1 us, where the inverter after it conducted and the macro drew 78 uA, then fell to 0.23 V and came near vdda only about 4 us after the ramp (transients of the pd_novddd deck with every node saved, 2026-12-21). A keeper on the node, with the inverter skewed to trip at 0.8 to 1.0 V, still waited for the pull-up. A capacitor from vdda to the node now lifts it past that threshold during the ramp, and the keeper takes it to vdda. At 100 fF the node reached 2.1 V at ss_3v0_m40, but with the single 320 um device of the next entry it was pulled to -0.39 V at ff_3v6_125, so the capacitor is 300 fF, which leaves the node at 1.86 to 1.93 V when the ramp ends at ff_3v6_125, ff_3v6_m40 and ss_3v0_m40. The macro then draws 73 uA 10 ns after the ramp and 1.3 uA 1 us after it at ff_3v6_125, and 18 uA and 0.1 uA at ss_3v0_m40.

**Four long pMOS in series stopped the transient at ff_3v6_m40.** The pd_novddd run ended with "timestep too small" on the node between the first two devices 2.4 ns into the ramp (2026-12-21). The pull-up is one 0.3/320 um device, which runs at every corner.

**The detector released pd 50 ns late when both supplies rose together.** With a 1/1 um sense nMOS, the detector's node needed 80 ns after the 20 ns ramp of both supplies to discharge the capacitor and the long pMOS's channel, so the wake bench's boost began late and its gain error at ss_3v0_125 rose from 0.168% to 0.214% (wake bench, 2026-12-21). The sense nMOS is now 4/0.45 um, the node is low 10 ns after the ramp, and the gain error is 0.167% at ss_3v0_125 and 0.0015% at tt_3v3_27 (wake bench on the circuits of efa90c3, 2026-12-21).

## tac_rx

**The CML-to-CMOS stage never switched.** Its nMOS pair took the collector levels near vdda, so its tail sat at 2.2 V and the output could not fall below the inverter threshold. The collector currents are now folded by pMOS diodes into a push-pull output, which swings rail to rail.

**The off-side collector floated above vdda.** With no current, the pMOS diode load was left to leakage and charge coupling. A 10 uA bleed on each collector keeps both sides biased.

**Delay is 0.6 to 0.75 ns, not the planned 400 ps.** Start and stop receivers are identical, so the delay is an offset. Still open.

## tac_orcomp

**No hysteresis with cross-coupled loads smaller than the diodes.** Positive feedback only sets hysteresis when the cross-coupled pair is wider than the diode loads. The pair is now 1.2 times the diode (13 mV of hysteresis).

**The forced stop came 2.9 ns after the threshold crossing.** A 40 uA tail with large load devices was slow on a 30 mV/ns ramp. A 60 uA tail with smaller loads brings it to 2.4 ns within the 0.7 mW budget.

## tac_mirror

**A wide single-finger MOS lost current.** A 120 um device gave 10% less than 12 times the 10 um unit. Scaled devices now use the unit finger width with ng fingers.

**Wake-up stalled at the typical corner.** The 12 pF filter, reached through its resistor, drew most of the reference current, and the boost chain ran through slow 20 uA lines. The filter resistors now open during boost, the boost diodes are fed directly, and a gated start-up injector charges the iref pin.

**Turning off the boost feeder kicked the reference by 300 mV.** The feeder is now switched at its gates, and the filter reconnects about 50 ns after boost falls.

**The pMOS boost at ten times the reference could not settle in 400 ns.** The pMOS gate line swings 1.57 V from the rail with low gm. It now boosts at twenty times.

**Wake-up at the slow corners was 0.6 to 1.9% off at 800 ns.** The nMOS boost diode at ten times the reference left its gate line 15 mV low at ss_3v0_125, and the RC that delays the filter's reconnection also delayed its opening. The nMOS boost now runs at twenty times, the filter switch is driven by a NOR of boost and its delayed copy, and the boost feeder's cascode uses the reference's cascode unit. Every corner settles within 0.18% by 800 ns.

**Supply sensitivity of i_p reaches 1000 ppm at ss_3v0_125.** The drain of the pMOS feeder cascode follows vdda and is in triode at 3.0 V. Every cascode fix tried slowed the wake-up at ss_3v0_125, so none was kept. Still open as a diagnostic, with no row on it.

**Replicas lost 20% of their current after reset.** In hold the replicas were dumped to a rail, so their outputs stepped by 1.5 V at reset and kicked the shared cascode gate lines, and the replica devices sat 16 to 60 mV from triode. The replica cascode offsets are now larger (0.33 and 0.35 V), and the integrator keeps every output near its working voltage in hold (below).

**A reset that followed the first strobe did not settle in 40 ns.** With reset_tac one clock after the earliest strobe, the state machine raises clr about 40 ns after the stop edge. Each replica output follows intp or intn through its switch while the currents integrate and returns to the dump at stop, so the gate-drain overlap of its cascode (xpr_c, xnr_c) moved pcasb by up to 37 mV and ncasb by 30 mV in a 20 ns conversion. Those lines sit behind the 17 kOhm cascode resistors and return with a time constant of 35 to 60 ns, so 40 ns into RESET pcasb still lay 2.3 mV and pgb 0.7 mV from their IDLE levels at tt_3v3_27, the replica currents differed from the conversion currents, and the OTAs' virtual grounds lay 1.3 to 1.7 mV apart over the corners. Cleared 40 ns after its stop edge, the reset settled in 36.8 to 57.5 ns (ss_3v0_125), against 22.8 to 33.6 ns after a 300 ns hold, which was all the reset bench had tried (reset bench on the circuits of 256a40c, 2026-12-22). Each line now carries a half-width copy of its cascode with source and drain joined on the other replica's output, which swings the opposite way, so the two overlap charges cancel. 40 ns into RESET the four bias lines lie within 0.3 mV and intp - intn within 0.07 mV of IDLE at every corner, and the reset settles in 22.0 to 32.8 ns with at most 1.85 mV of overshoot (ff_3v6_125).

**Capacitors in place of the cascode copies left the cancellation to the corners.** Ideal capacitors of 150 and 70 fF from pcasb and ncasb to the opposite replica outputs overcancelled (pcasb 0.54 mV past IDLE 40 ns into RESET at tt_3v3_27), and 120 and 58 fF cancelled within 0.05 mV at tt_3v3_27 and ss_3v0_125. cap_cmim of those values (8.9 and 6.16 um squares) left pcasb 0.29 mV high at ss_3v0_m40 and 0.35 mV low at ff_3v6_125, and intp - intn 0.2 mV off, because the MOS overlap and the MIM capacitance follow different corners. The MOS copies follow the cascodes' own overlap and leave intp - intn within 0.07 mV (reset bench runs on copies, 2026-12-22).

## tac_integrator

**Pedestal over 60 mV at ss_3v0_125.** The CMOS reset switch was 133 ohm there, and its pMOS added capacitance. An nMOS-only switch of 100 um gives 40 ohm at the typical corner.

**The outputs kicked by 0.25 V at start.** The reset switch's channel charge was dumped when stb fell. Half-size dummy switches driven by st now absorb it.

**Reset undershoot of 12 to 39 mV with ringing.** The tail current exceeded the folding current, so the folding node collapsed with the pair fully steered. The folding sources now carry 260 uA against a 240 uA tail.

**OTA gain is 64 to 68 dB, not 70 dB.** At vdda 3.0 V the folding sources and the mirror sit near 0.35 V. Held-value linearity stays far inside the row. Still open.

**A stop kicked intp by 0.1 V for about 1 ns.** The 40 um pMOS replica switch dumped its channel charge onto intp when sp rose. A 16 um switch with a 3 um pMOS dummy on intp and a 1.5 um nMOS dummy on intn bring the worst excursion to 19 mV.

**Reset undershoot of 7.6 to 16.6 mV at the fast corners.** With a 240 uA tail and 260 uA folding sources, one cascode branch fell to 20 uA during the reset slew. The tail is now 180 uA.

**intp - intn was 77 mV low 20 ns after reset, and settled only after 200 ns.** The stopped currents went to the rails, so the mirror's outputs swung by up to 1.5 V in hold and their cascode lines recovered slowly at reset. In hold all four currents now flow into one dump node held at vref by a small follower, through switches that copy the integrating ones, so every mirror output stays within 25 mV of its working voltage. The error 30 ns after reset is under 0.4 mV at every corner.

**The reset switch could not be drawn at 100 um in 14 fingers.** 100/14 um is off the 5 nm grid. The switches are 99.96 um, 14 fingers of 7.14 um.

**Every bench ran 60% slower on the extracted core.** Magic extracts each finger of a multi-finger MOS as a device of its own, 343 devices where the schematic has 56, so the reset bench took 142 CPU-seconds in place of 87, and the clean-clone `.ci/run` took 1,761 s. The benches now simulate a copy of the extraction in which the fingers of each device are merged back into one device with ng fingers and summed junction areas (scripts/merge_fingers.py), which is how the kit's model takes a multi-finger device. The reset bench then takes 86 CPU-seconds, and its figures at tt_3v3_27 agree with the finger-by-finger netlist within 0.01 ns and 0.004 mV.

**Interdigitating the OTAs coupled their internal nodes.** Each routing channel stacked its metal3 bars in alphabetical order of net, so once both OTAs shared every row, bars of the two OTAs ran side by side across the whole row. The extraction showed 105 fF more coupling between the two sides than the mirrored layout had, most of it between the two OTAs' internal nodes: 22 fF between the two f1 nodes, and 12 fF from f1 of the intp OTA to f2 of the intn OTA against 0.6 fF the other way. Each channel now stacks one side's bars first, the shared nets next and the other side's bars last in mirror order, and the OTA that takes the outer places alternates from row to row. The coupling between the sides is now 22 fF above the mirrored layout's, at most 5.4 fF between any two internal nodes of different OTAs, and the wiring capacitance of each node is within 4.4 fF of its twin's.

## tac_buffer

**The outputs latched at vdda at the first operating point.** The folded cascode's inputs were swapped, which gave positive feedback. They are now the right way round.

**Plain Miller compensation gave 50 degrees.** The output nMOS gate behind the floating class-AB pair adds a pole. Cascode compensation with a series resistor now gives 75 to 78 degrees.

**C_F across R_F left a slow tail after reset.** The parasitic capacitance at the inverting node forms a step response of 1 + (Cp/C_F)exp(-t/(R_F C_F)). A matching R_F and C_F network ahead of each non-inverting input, with a dummy for Cp, cancels it (61 ns and 11.8 mV without it, 33 ns and 3.7 mV with it).

**Hold noise was 477 uV, about three times its budget.** A complex pole pair near 300 MHz left a 5.6 dB gain margin behind a 78 degree phase margin, and the noise peaked there. The output stage is now three times wider, the compensation resistor is 200 ohm, C_F is 24 pF and the folding sources and mirrors run denser. The buffer alone gives 284 uV at the typical corner, 306 uV at ss_3v0_125.

**The common mode needed 1.4 us to settle after enable.** The bias filter on the fixed shift current charged through its resistor with a 110 ns time constant and held every bias line, a 10 uA error amplifier slewed 6 pF, and the compensation zero missed the R_F C_F pole. A switch now shorts the filter resistor for about 570 ns after pd falls, and the error amplifier has a 20 uA tail and 3 pF. The buffer wakes in 840 ns at the typical corner. At the ss corners the mirror's bias current still drifts, and the buffer needs 1.1 to 2.7 us there. Still open.

**A 1 to 1.5 mV tail after reset kept the fast corners out of the 1 mV band for 100 ns.** Three causes added up. The falling half's tail took its gate from ib while its drain swung with intn, which kicked ib and, through the shift-current filter, the fixed shift. The rising half had 17 common-mode units against 15 on the falling half, so part of every common-mode correction appeared between the outputs. The shift cascodes' drain charge returned through R_F C_F. The falling tail now has its own diode, both halves carry 15 units with the 2 extra shift units on a filtered copy of the common-mode line, and the shift cascodes are half as wide. The whole chain settles in 20 to 29 ns.

**The common mode leaked into the result at 0.125 V/V.** The two extra shift units of the rising half sat on a filtered copy of cmg, which follows cmg at DC, so the rising half still carried 17 common-mode units against 15. Every common-mode correction moved outp - outn by 2/16 of itself, and vcm at 0.55 and 0.65 V moved the intercept by -6.3 and +6.3 mV. The two units now run from the fixed shift bias beside the 240 uA part, so cmg drives 15 units in each half. The differential change per volt of vcm is now 4 to 200 uV/V (stab bench), and the common-mode loop gains 3 degrees of phase margin. The unbalanced units had also taken part of the reset overshoot at ff_3v6_125, which rises from 2.42 to 2.77 mV with them balanced (below).

**Hold noise below 1 MHz held the jitter margin to 9% at ss_3v0_125.** Below 1 MHz, under the C_F corner, 62% of the hold noise came from the mirror's undegenerated bias diode and its copy that feed the buffer, whose current the buffer multiplies 14 times into the fixed shift. Another 16% came from the 10 kOhm filter resistor on the fixed shift's gate. The buffer's bias now comes from a degenerated copy of the reference and the filter resistor is 2.5 kOhm. The jitter estimate at ss_3v0_125 fell from 7.27 to 6.78 ps on the schematic, short of the 6.4 ps (20% margin) aimed for. Above 1 MHz the buffer and integrator OTAs carry 75% of what remains, and only a redesign of the OTAs lowers that. Still open as a target, with no row on it.

**Reset overshoot of 2.4 mV at ff_3v6_125.** The falling half runs past its target as it comes out of slewing. More compensation on that half fixed it there but, with the unbalanced common-mode units, left up to 1.74 mV at ss_3v0_125 30 ns after reset. With the units balanced, the falling half's compensation capacitors are now 1.1 times the rising half's. The whole chain gives at most 1.70 mV (ff_3v6_125) and settles in 21 to 31 ns.

**The pin filter's bypass kicked the reset result by 6.8 mV when clr fell.** The first cut shorted each pin filter's resistor with a 40 um nMOS and took the pin side of its channel charge with a half-size dummy. clrb_h follows clr_h through an inverter, so the dummies turned on before the switches opened, drew their charge through the switches from the output stage, and the switches' own charge landed on the pins: 19 mV on outp and 13 mV on outn, which differ because the pins sit 0.58 V apart in IDLE. The reset bench read 56.9 ns and 6.81 mV at tt_3v3_27 (822 Ohm and 1.5 pF, 2026-12-21). The dummies are gone, and each switch is 10 um with its gate pulled down by a long nMOS, so that the gate falls over several ns and most of the charge returns to the output stage, which the loop holds. With 400 Ohm, a 0.5/6 um pull-down on 20 um switches took 14 ns to open them at ff_3v6_125 and opened them 3 ns apart, which left a 1.23 mV kick and 65.8 ns there; 1/4 um on 10 um switches left 0.83 mV at ss_3v0_125. With 1/8 um the pins move by at most 0.78 mV after clr falls (ff_3v6_125), and the switches are open about 9 ns after clr falls at ss_3v0_125 (reset benches with 400 Ohm, 2026-12-21).

**A 55 MHz pin filter left the held result 1.24 mV short 25 ns after the stop.** With 822 Ohm and 1.5 pF the jitter estimate at tt_3v3_27 fell to 4.01 ps, but 25 ns after the stop edge the held result lay 0.21 mV (tt_3v3_27) and 1.24 mV (ss_3v0_125) below that of the circuit without the filter (reset bench, both circuits, 2026-12-21). The buffer's own return after the stop still moves by several mV 10 to 15 ns after it, with a time constant near 3 ns at ss_3v0_125, and the filter adds its own lag to that tail, so a pole near or below the buffer's loop cannot settle before the ADC samples. 520 Ohm left 0.085 mV at ss_3v0_125 and 400 Ohm leaves 0.023 mV, so the resistor is 400 Ohm and the pole sits near 110 MHz. The stretch row stays missed (Attempts on the jitter stretch row).

**The input networks' copy of the inverting node fell 30 fF short, and every step left a tail.** Each buffer half's input network carries off copies of the devices on fb, so that the R_F C_F network and its copy divide alike against the node capacitance. fb still carried about 30 fF more than the copy, and after each step both halves returned with a tail of about 0.35 mV a half that decayed with R_F C_F (46 ns). When clr follows the stop edge soon, the conversion's tail and the reset's partly cancel, so the reset rows were met 40 ns after the stop edge at the five corners. After a 300 ns hold the reset's tail stood alone: 0.7 mV below the IDLE level 40 ns into RESET at ff_3v6_125, where it added to the buffer's undershoot after slewing (2.22 mV) and, with the pin filter's bypass kick when clr falls, took the output out of the 1 mV band until 57.5 ns. At ff_3v0_125 the reset took 59.3 ns and overshot by 2.21 mV after the hold, and took 58.3 ns even 40 ns after the stop edge. Before the neutralisers of tac_mirror, a bias-line tail of the other sign hid most of it (reset runs on the circuits of d97e905, 2026-12-22). Which device on fb carries the difference was not found: 30 fF of cap_cmim on either half's input moves the tail by 0.35 mV, and each half now carries 30 fF more on its input, which leaves -0.13 mV at ff_3v6_125, +0.26 mV at ss_3v0_125 and -0.45 mV at ff_3v0_125 45 to 49 ns into RESET after the hold. The reset then settles in 23.0 to 34.7 ns with at most 1.22 mV of overshoot at the five corners and the fourteen crossings of sweeps/crossed.toml, cleared 40 ns after the stop edge or after a 300 ns hold, and at ff_3v6_125, ss_3v0_125 and ff_3v0_125 also 36 and 42 ns after the stop edge and after holds of 70, 100 and 150 ns (the reset bench, and copies of it with clr moved, 2026-12-22). The trials that led here are in Attempts on the reset after a long hold.

## tac_dac

**Reset overshoot of 2.13 mV at ff_3v6_125 with the DAC in.** With R_dith between the output and the feedback network and R_F cut to 1.94 kOhm, the falling half again ran past its target as it came out of slewing (reset bench at ff_3v6_125, on the circuits of faabb25, 2026-12-21). A copy of R_dith in the input network left it at 2.19 mV. The falling half's compensation capacitors are now 1.2 times the rising half's in place of 1.1, and the overshoot there is 1.09 mV with the settling at 28.1 ns (the same run with the change).

**The DAC drew no current.** The mirror's sink reached the port ib, but the bias branch's cascode resistor ended on an internal node, so nothing pulled the pMOS diode down and every unit was off. The cascode gate line of the units is now the port itself.

**Plain k-times widths left the 127 to 128 step about 0.4 LSB long.** Every hv pMOS of the unit length carries an excess current from its edges that is worth about 0.09 um of width at tt, so the five binary units together carry four excesses more than the 32-LSB unit that replaces them. This was estimated from the currents of width-scaled devices at one gate voltage (L = 4 and 5 um, tt, ss and ff, 2026-12-21). Each unit is now k times the LSB's width plus (k - 1) times 0.09 um. The excess falls to about 0.07 um at 125 C and rises to 0.11 um at -40 C, which leaves under 0.1 LSB.

**A DC sweep of the code did not converge.** With cross-coupled shifters every flip of a latch failed Newton's method and fell back to gmin stepping, and with ratioed shifters each code change still took about 100 to 200 iterations in the units' pMOS stacks, so a sweep of the full bench cost 1 to 6 CPU-s a code. Where gmin stepping failed, ngspice's source stepping solved the point with the swept source at its DC value and returned the output of code 128 under another code. The bench now solves 17 operating points: code 0, then one more unit at each step up to 255, then codes 128 and 170 as checks and the two calibration points. Every code is built from the units' shares, and the post script fails if the sum misses a checked code by more than 0.05 LSB or if any point's lines do not hold its code. The shifters stayed ratioed, because they converge in fewer iterations and need no 1.2 V supply.

**The stability bench's operating points fell back to a transient with the DAC in.** At rshunt = 1 TOhm the DAC's cascoded units stalled Newton's method, and the stab run at tt_3v3_27 took 496 CPU-s. At 10 GOhm, as in the IDLE benches, every point solves by dynamic gmin stepping and the run took 253 CPU-s against 87 before the DAC. With the calibration shifter's larger load (below) the same run takes 88 CPU-s, and the reset bench 92 in place of 161 (stab and reset at tt_3v3_27, 2026-12-21).

**The IDLE operating point of the inl bench, and later of every IDLE deck at ff_3v6_m40, no longer converged.** With the changed buffer, the mirror's DAC sink and the DAC in, dynamic and true gmin stepping, source stepping and the transient fallback all fail (run of 2026-12-21, after 74 CPU-s), while the reset bench's point at the same corner still solves by dynamic gmin stepping. On copies of the inl deck, 1 and 30 GOhm shunts, 400 Newton iterations, 50 gmin and source steps and node sets on the DAC's bias lines and units failed as well. With the DAC emptied the point still failed, and it solved by source stepping once either the mirror's DAC sink or the buffer's R_dith and shift switch was taken out, so the point lies at the edge of convergence rather than behind one device. The deck now draws each input pin's ten edges from one PWL source and its nine clr pulses from one, so that it has the same nodes as the reset bench, and its point then solved at tt_3v3_27 but failed at ff_3v6_m40, as did those of the reset, core and every other IDLE deck there (sign-off of the merged work, 2026-12-21), with NaN in the receivers. benches/idle.inc now selects the KLU solver and node sets of the buffer's and the reference's typical levels, and the IDLE points of inl, reset, abort, fullscale and core then solved by dynamic gmin stepping at all five corners (each deck cut to 0.2 ns of transient, 2026-12-21). KLU alone failed the inl point at tt_3v3_27, and node sets alone failed the core point at ff_3v6_m40. In the clean-clone `.ci/run` of 02889bd, three of the four mismatch samples of the inl bench at tt_3v3_27 then failed their point with KLU and the node sets (as they did with the earlier chain of pulse sources, a run of 2026-12-21), while the default solver had solved all four. The cause is the next entry.

**shift_offb rested on a conductance near the solver's gmin.** shift_offb pulls the cascode gates of the rising half's fixed shift units to vdda in calibration, and in IDLE only the 3 to 5 uA load of its ratioed shifter holds it high. Inside dynamic gmin stepping the solver puts a conductance of up to about 1e-6 S on every node, so that node sagged, and 0.62 mA of shift turned off and on again inside the homotopy. The IDLE point then failed at code 255 at tt_3v3_27 and at code 0 at ff_3v6_m40, with KLU and the node sets, and in three of the four inl mismatch samples (idle and inl benches on the circuits of 7719959, 2026-12-21). The calibration shifter now has ten times the load and the pull-down, 30 to 47 uA that flow only while shift_off_lv is high, in calibration. The idle bench then solves the point by dynamic gmin stepping at codes 0, 128 and 255, at the five corners and in the four mismatch samples of every corner, with the default solver and without node sets (75 points), and with KLU at the five corners and the four samples at tt_3v3_27 (27 points); the inl samples give 58.96 to 59.75 mV/ns and 0.030 to 0.034% FS (runs of 2026-12-21). The node sets are gone from benches/idle.inc, which keeps KLU because it took 2 to 26% less CPU time per point at three corners, and the DAC bench runs on the default solver, which needs gmin stepping at its first point alone. The code shifters keep their few uA, because their outb only splits a constant current between dithp and dithn, and every point above solved with them.

**A keeper on outb did not help the solver.** A pMOS from vdda to outb driven by out holds outb once it is high and draws nothing while the line is high, but with it on every shifter (input nMOS 4 um, foot 16 um), and with it on the calibration shifter alone, the point at code 0 fell back to a transient and failed at tt_3v3_27, where it had solved without the keeper, and at ff_3v6_m40 (idle decks on copies, 2026-12-21). Inside gmin stepping outb sits low, out is high and the keeper is off, so it adds no drive until the weak load has already lifted outb past the inverter's threshold, and the keeper then snaps it up. The larger always-on load was kept.

## Whole circuit and benches

**The whole-circuit operating point failed with the state machine in d_cosim.** d_cosim outputs read zero at the DC point, so the macro was solved powered up and not cleared, where the operating point does not converge. The cosimulation wrapper now sends pd and clr inverted and the deck inverts them back, so the DC point sees them asserted, as after rst_n.

**Bench control loops lost their variable names.** ngspice reads `$name.c` as one variable. The receiver bench names each vector explicitly.

**The IDLE operating point failed at every corner.** Solved with clr asserted and the macro powered, the solver failed in gmin and source stepping, because the switch drives close a loop through the integrator, the comparator and the stop gate. Each deck that starts from IDLE now holds st, stb, sp and spb at their IDLE levels with .ic (without uic) while the point is solved, and the transient releases them.

**The IDLE operating point failed at sf_3v3_27 with iref at nan.** A 1 TOhm shunt on every node was too weak there. The shunt is now 10 GOhm, which moved the reset and inl figures at the locked corners by under 0.02 ns and 0.01 mV/ns.

**A stop soon after start aborted at up to 0.8 ns at ss_3v0_125.** The first hold-once-set fix gave the stop flip-flop a D of qstart or qstop, a NAND of the complements, so the stop latch saw the start latch two gate delays later. The shortest interval that converts grew from 0.4 to 0.6 ns at tt_3v3_27, and at ss_3v0_125 no interval up to 0.8 ns converted. The OR was redundant, because qstart itself holds once set and only clr, which clears both latches, releases it. The stop flip-flop takes qstart directly again, and the shortest intervals are back at 0.3 to 0.6 ns.

**A conversion after an over-range abort read up to 1.5 mV low.** An unstopped start drives intp to 2.6 V at tt_3v3_27 (2.84 V at ff_3v6_m40), past the integrator's linear range, and the falling output pin to within 10 mV of ground. The OTAs' weak cascode bias lines (vbpc, vbnc) and the replicas' cascode line (pcasb) are pulled by 5 to 13 mV, and they return with a time constant of about 60 ns, so 57 ns after the RESET began the virtual ground of the intp OTA still sat 3.4 mV high. A 1 ns conversion started on ready after a 50 ns RESET read 0.81 mV low at tt_3v3_27 (abort bench on the extracted core, 2026-12-21). The state machine now holds clr for 30 clocks (150 ns) after an abort, which brings the error to 0.18 mV at tt_3v3_27 and at most 0.22 mV (ss_3v0_m40) over the five corners (abort bench in the clean-clone `.ci/run` of 44d7303). In earlier runs of the bench, which cleared 40 ns after the start in place of 45, 100 ns left 0.29 mV at ff_3v6_m40, and 200 ns 0.13 mV (2026-12-21). Only empty frames pay the longer dead time.

**The first operating-point receiver deck read one state four times.** Its control section chose each state's inputs and pd with `if $name eq 'high'`, which ngspice does not evaluate as a string comparison, so every state took the same branch. The deck now compares the names with strcmp.

**A 10 GOhm node shunt pulled the missing-supply detector's node down.** With the shunt of the IDLE decks, the detector's node of the pd_novddd bench settled at 3.04 V in place of 3.60 V at ff_3v6_125, and the macro read 3.26 uA in place of 0.21 uA, because the leakage that holds the node up is about 0.3 nA, which the shunt matches at 3.04 V. The bench had no shunt and held the node at vdda while its operating point was solved, until it became a transient from 0 V supplies (below).

**The powered-down macro's operating point needs source stepping without vddd.** With nothing but leakage on the detector's node, gmin stepping failed and source stepping took 47 CPU-seconds for one macro at ff_3v6_125. Held at vdda while the point was solved, the node let gmin stepping converge in about 14 s, and the pd_novddd figure moved by 5 nA.

**make extract failed in a clean clone once the core configuration named the merged netlist.** signoff/tac_core.toml simulates the copy with merged fingers, and `signoff extract` refuses a configuration whose extracted netlist is missing, which it is before the first extraction. The configuration names the copy through a variable, merged, and `make extract` sets it empty.

**The power-down bench without vddd solved only at 125 C.** At tt_3v3_27, ss_3v0_m40 and ff_3v6_m40 its operating point failed even with the detector's node held, because the detector's node and the shifters' inputs rested on sub-pA leakage there. The detector's node now has a pull-up of 17 to 39 nA, each shifter's latch is set by that node, and the bench runs as a transient from 0 V supplies with uic, so it needs no operating point and no held node. It runs at all five corners in about 22 CPU-s each, and its row covers every corner.

**Inputs held at their idle levels from the start stopped the power-down transient at ss_3v0_m40.** With vdda still near 0.5 V, bases at 1.1 and 1.3 V drove the cold npn13G2 of the start receiver into "timestep too small" 3.6 ns into the ramp (2026-12-21). The bench ramps the inputs to their idle levels with vdda.

**The vdda current without vddd falls about as 1/t at -40 C.** Nodes of the powered-down blocks charge through leakage alone, so at ss_3v0_m40 the current was 1.4 nA 10 us after the ramp, still falling by 11% a microsecond, and 0.14 nA at 100 us, falling by 1% a microsecond (pd_novddd deck, 2026-12-21). The bench reads the current over the 100th microsecond after the ramp, and its post fails if it moved by more than 2% over that microsecond.

**Longer steps in the reset bench moved its settling time by 0.5 ns.** With steps of up to 2 ns in place of 0.2 ns, the reset bench read 25.10 ns in place of 25.58 ns at tt_3v3_27 (reset bench on the extracted core, 2026-12-21). The truncation error then sets the steps in the tail of the reset, and they grow to 1 to 2 ns while the output is still a few mV from its baseline, so the tail came out 0.9 mV low 25 ns after clr rose. The figure rests on steps of 0.2 ns through the whole settling, and ngspice has no largest step for part of a run, so the reset and core benches keep 0.2 ns. ngspice's interp option, tried to keep the 0.2 ns grid with the longer steps, wrote 789 rows in place of 3,200 and put the clr edge in the wrong place, so the held value read as the baseline. Neither is used.

**A clock in the digital domain stopped the whole-circuit bench at ss_3v0_125.** The tb clock is a pulse source whose only load is the state machine's bridge, and its corners are breakpoints that cut the analog step to a few ps at every clock edge. With the clock made by a NAND oscillating on its own 2.5 ns delays in place of the pulse source, tb took 343 in place of 476 CPU-s at tt_3v3_27 with its gain, trip time, peak and power within 0.004% and each held value within 2 uV of the other run, but at ss_3v0_125 it stopped with "timestep too small" on the vvddd branch at 1347.65 ns (2026-12-21). With that clock, runs at tt_3v3_27 with steps of up to 1 and 2 ns stopped the same way at 857.65 ns. Each stop lies 0.1 ns after a clock edge, where a state machine output leaves d_cosim and its bridge starts a 100 ps edge. The pulse source's breakpoints kept every step near such an edge under a few ps, which the bench needs until the bridge's edges are understood. The bench keeps the pulse source. Still open.

**Steps of up to 10 ns moved the power-down current by 1.0%.** The pd bench read 0.02151 uA in place of 0.02173 uA at tt_3v3_27 (2026-12-21). With steps of up to 5 ns it reads 0.02164 uA, within 0.5%, and the bench uses 5 ns.

## Attempts on the reset overshoot

Attempts 1 to 3 were run on the buffer alone with a full-scale step back to vref after a 300 ns hold, and attempts 4 and 5 on the whole chain with the reset bench, all on 2026-12-20. Before attempt 5 the whole chain gave 2.42 mV at ff_3v6_125, and 2.77 mV once the common-mode units were balanced.

| Attempt | Change | Result at ff_3v6_125 |
|---|---|---|
| 1 | Three times wider output stage, denser folding sources and mirrors (the noise fix) | 3.95 mV |
| 2 | Own diode for the falling tail, trimmed 1.0, 1.12, 1.18 and 1.25 times | 3.10, 2.64, 2.26 and 1.79 mV, with wake-up slowing to 1.4 us at the widest |
| 3 | Falling-half compensation 1.1 and 1.2 times larger | 1.76 and 0.98 mV, but 0.65 and 1.74 mV left 30 ns after reset at ss_3v0_125 |
| 4 | Closing edge of the reset switch gate ramped in the st/stb driver, opening edge unchanged, on the whole chain with balanced common-mode units: a replica-gated jump to the switch threshold, then 0.15 V/ns; two replica levels (0.27 and 0.62 vdda) with 50 mV/ns between them; a plain 0.3 V/ns ramp | 0.39 mV but 63 ns to settle; 0.03 mV but 85 ns (108 ns at ss_3v0_125); 0.05 mV but 78 ns (89 ns at ss_3v0_125) |
| 5 | Falling-half compensation 1.1 times larger, on the whole chain with balanced common-mode units (kept) | 1.70 mV, settling in 28 ns (31 ns at ss_3v0_125) |

A ramped gate removes the overshoot, but it cannot return both sides together. The falling side's switch conducts as soon as stb exceeds intn + Vt, while the rising side's waits for vref + Vt, so intn returns 3 to 6 ns before intp. The output common mode then swings by up to 140 mV, the common-mode loop needs 50 to 100 ns to recover, and 10 to 15% of the excursion appears between the outputs as a 2 to 4 mV tail. With the old 17 and 15 common-mode units, the first ramp gave 0.64 mV and 38 ns at ff_3v6_125, because the unbalanced units happened to cancel most of that tail.

## Attempts on the reset after a long hold

Attempts 1 to 5 were run at ff_3v6_125 with the neutralisers of tac_mirror, on copies of the circuits, with the reset bench cleared 40 ns after the stop edge and after a 300 ns hold, on 2026-12-22. With no change the first case gives 1.85 mV and 30.6 ns, and the held case 2.22 mV and 57.5 ns. None was kept.

| Attempt | Change | 40 ns after the stop edge | After a 300 ns hold |
|---|---|---|---|
| 1 | Falling-half compensation 1.3 and 1.4 times the rising half's, in place of 1.2 | 1.06 mV but 57.6 ns, and 1.22 mV but 58.0 ns: the tail grows to -0.66 and -0.82 mV 49 ns after clr and the bypass kick crosses the band | 1.39 mV but 58.0 ns (1.3 times) |
| 2 | Falling-half tail 1.1 and 1.2 times wider, towards equal slew rates | 3.04 and 4.89 mV | |
| 3 | Rising-half compensation 1.1 and 1.2 times larger, towards equal slew rates | 2.16 and 2.23 mV, tail -0.41 to -0.46 mV | 2.49 mV and 57.4 ns (1.1 times) |
| 4 | Bypass gate pull-down of 1/16 and 1/24 um in place of 1/8 um | | kick -0.12 and -0.07 mV, but 2.41 mV and 65.2 ns, and 2.33 mV and 32.9 ns |
| 5 | Attempt 1 at 1.3 times with outn's bypass switch 13 um in place of 10 | 1.00 mV and 29.5 ns, with the kick 0.005 mV inside the band | |

Faster or slower halves traded the dip against the tail, and no setting met both. Holding vref, the common-mode line cmg or the rising half's folding-source line bpf with 1 uF, as diagnostics, left the differential tail at -0.49 to -0.65 mV 40 ns after clr, so the tail was each half's own and not a bias line's.

Attempts 6 to 8 built the reset that the plan asks for, one that returns each integrator along a slope below the buffer's slew rate. A current-limited device across each capacitor (an nMOS from intp to vgp, a pMOS in its own well from vgn to intn) took its gate from a replica diode on the virtual ground, whose current a matched source or sink took back, and a timer of about 25 ns, charged from the integrators' bias, held the start latch set, so that the strong switches closed and the currents returned only once the ramp had ended. Each ran on copies of the circuits at the corners named, on 2026-12-22.

| Attempt | Change | Result |
|---|---|---|
| 6 | Ramp devices for 30 mV/ns a side, the nMOS 0.8 um long, the timer at 26 to 32 ns | Overshoot at most 1.0 mV, but 42.1 ns at ff_3v6_125 and 51.6 ns at ss_3v0_125: the buffer tracks the ramp about 5 ns late at ss_3v0_125 and needs some 25 ns after the ramp ends |
| 7 | The same for 50 mV/ns, the timer at 20 to 22 ns | 34.5 ns at ff_3v6_125 and 45.9 ns at ss_3v0_125; the gate charge of the ramp devices, returned into the virtual ground at turn-off, moved the OTA's offset for 15 ns |
| 8 | The nMOS 0.45 um long, a third of the gate charge | 30.8 ns at ff_3v6_125 and 39.3 ns at ss_3v0_125, but after a 300 ns hold 57.4 ns at ff_3v6_125: without any slewing the output still sat 0.7 mV below its IDLE level, with the integrators within 0.1 mV of theirs |

Attempt 8 showed that the tail after a long hold is not the buffer's return from slewing but a linear one, and the capacitor trials that followed (10 to 35 fF on each half's input) found it in the input networks' copy (tac_buffer, above). With the copy completed, the reset with slewing meets both rows at every corner and crossing, in less time than the slope-limited reset at ss_3v0_125, which the buffer's tracking delay holds above 39 ns, so the ramp devices were not kept. Earlier cuts of them met their own faults: replica currents into the OTA outputs shifted the reset level by 45 mV, a divider copy of vref for the replicas sat 40 mV off, and the conversion currents returned to the virtual grounds a few ns before the ramp devices conducted and integrated up by 0.15 V.

## Attempts on the jitter stretch row

The stretch row asks for 4 ps at tt_3v3_27, and the circuit gives 5.64 ps, of which 5.51 ps is hold noise (328 uV at the pins). A per-device .noise ranking of attempt 2 at tt_3v3_27 puts most of the noise above 50 MHz in the buffer's and the integrator's OTAs, beyond the buffer's loop, and most of the noise below 1 MHz in the buffer's 20 uA bias diode, its cmg shift units, the filter resistor on the fixed shift's gate, the fixed shift itself and the mirror's degeneration under the buffer's bias sink. Each attempt was run on a branch copy of tac_buffer with the extracted core, with the noise bench at tt_3v3_27 and the reset bench at ss_3v0_125, where reset settling is slowest, on 2026-12-21. None was kept, and the row stays missed.

| Attempt | Change | Jitter at tt_3v3_27 | Reset settling at ss_3v0_125 |
|---|---|---|---|
| 1 | A pin filter in each half: 640 Ohm of rppd from the output stage to the pin and 3 pF of cap_cmim from the pin to vssa, a pole near 50 MHz with the ADC's 2 pF | 3.88 ps (hold noise 212 uV) | 39.6 ns of 40 |
| 2 | The same with 500 Ohm | 4.02 ps (222 uV) | 35.4 ns |
| 3 | 500 Ohm, and the buffer's bias diode, its copies and the fixed shift degenerated by 0.3 V of rppd, with a cascode line of their own | 3.59 ps (196 uV, 76 uV of it below 1 MHz) | 39.8 ns |

At the slow corner the rppd and cap_cmim sit 10% high, so the pin filter's time constant grows by 21% and adds to the buffer's own settling of 31.8 ns. The degenerated bias line recovers more slowly from the kick that the falling half's tail gives it at reset, which costs the settling that the smaller resistor gave back. A pin filter meets the stretch row only with the reset row at under 1% of margin, so the remaining route is lower noise in the buffer's and integrator's OTAs above 50 MHz.

Attempts 4 to 6 put the pin filter into tac_buffer with bandwidth switching: an nMOS shorts each resistor while clr is high, so the reset returns at the buffer's own speed, and the filter is in through IDLE, CONVERSION and HOLD. Each was judged with the noise bench at tt_3v3_27 and the reset bench at ss_3v0_125, and by how far the held result 25 ns after the stop edge lies from that of the circuit without the filter at ss_3v0_125 (reset bench of both circuits), on 2026-12-21. The filter capacitor is 1.5 pF of cap_cmim in each attempt. The switch was still being chosen in attempts 4 and 5: the noise run of attempt 4 had 40 um switches with dummies and its reset run 10 um switches, and attempt 5 had 20 um switches, each open in HOLD, where the noise is taken.

| Attempt | Change | Jitter at tt_3v3_27 | Reset settling at ss_3v0_125 | Held result 25 ns after stop at ss_3v0_125, against no filter |
|---|---|---|---|---|
| 4 | 822 Ohm, a pole near 55 MHz with the ADC's 2 pF | 4.01 ps (hold noise 227 uV) | 32.9 ns | 1.24 mV low |
| 5 | 520 Ohm | 4.31 ps (246 uV) | 32.0 ns | 0.085 mV low |
| 6 | 400 Ohm, a pole near 110 MHz (kept) | 4.47 ps (256 uV) | 33.6 ns | 0.023 mV low |

Bandwidth switching removes the filter's cost in reset settling, but not its cost in the held result, which the benches sample 25 to 30 ns after the stop edge. The buffer's own return after the stop still moves by several mV 10 to 15 ns after it, and the filter's lag adds to that tail, so only a pole well above the buffer's loop (34 to 78 MHz unity gain over the corners) settles in time. At 400 Ohm the held result lies within 0.023 mV of the unfiltered one at ss_3v0_125 and within 0.019 mV at ss_3v0_m40 and tt_3v3_27, and 260 Ohm, which gave 4.72 ps, left 0.008 mV. The stretch row stays missed at 4.47 ps. Attempt 4 also misses at 30 ns, where it still lay 0.23 mV low at ss_3v0_125. Attempt 5 lay 0.009 mV high at 30 ns, so if every sample came at strobe, 31 to 37 ns after the stop, 520 Ohm would settle, for 4.31 ps, still short of the row. A pin filter reaches 4 ps only with a later sample or a faster buffer, and the noise route above stands.

## Model bench

**The model's gain came out 5.5% low at tt_3v3_27.** The stage run fitted its ramps from 1 ns after the start, but with the switch drives replayed from the capture run both integrator outputs are kicked for about 3 ns after the reset switches open, and the fit took the kick for slope. The ramps are now fitted from 4 to 17 ns after the start, and the model's gain agrees with the whole chain's within 0.13% at every corner.

**The model's pedestal was 23 mV off the whole chain's.** The stage run drove the switches with ideal 150 ps edges, which inject less charge at start and stop than tac_ctrl's drivers. The capture run now records st, stb, sp and spb, and the stage run replays them with the start edge at 5 ns and the stop edge at 23 ns. The pedestals then agree within 6 mV.

**The comparator run stopped with "no data saved for Transient analysis".** A deck with a .dc and a .tran line, each with its own .meas, ran the sweep and then refused the transient. Both analyses now run from a control section, whose sweep limits come from the deck's parameters through .csparam.

**The capture run's operating point failed at ss_3v0_m40.** The cold npn13G2 pair of each receiver did not converge from a 20 uA bench sink. The capture and window runs carry the same 10 GOhm shunt on every node as the IDLE decks.

**The wake-up fit failed at the ff corners.** The mirror currents overshoot after boost, so the gain error crosses zero, and an exponential through two points of opposite sign has no time constant. The model now takes the exponential envelope through the last instants at which the error still reaches 1% and 0.1%, with the sign of the later one.

**The planted buffer fault crashed the model bench at ff_3v6_m40.** With the ten-times Miller capacitor, the operating point of the hold-noise run failed there, so the fault run gave no figure at that corner, and sign-off counts a crash as no catch. The hold-noise run now carries the same 1 TOhm node shunt as the noise bench, and the fault reads 16.0% at ff_3v6_m40. Without the fault the shunt moves the model bench's jitter estimate at tt_3v3_27 from 5.640 to 5.633 ps and leaves its gain figures as they were.

**Icarus Verilog 12 aborts the model bench.** It asserts on fork and join_none inside an automatic task (of_JOIN_DETACH). The model's trip watch is now a named block that a clear disables, and the set-up requires Icarus Verilog 13, which the model bench and the logic testbench need for their bounded waits.

**Steps of up to 50 ps in the capture run moved the model's gain by 0.07% at ss_3v0_125.** The capture run read its delays within 3 ps of the run with 10 ps steps, but the stage run replays the recorded switch drives, and with the coarser record its fitted ramps moved by 0.12% at ss_3v0_125. The buffer run takes its input ramps from them, so the model's gain moved from 53.870 to 53.834 mV/ns and its gain error from 0.128% to 0.196% (model bench on the extracted core, 2026-12-21). The capture run keeps 10 ps steps. For the same reason the stage run keeps 50 ps, because steps of up to 0.2 ns moved its fitted ramps by 0.08% at tt_3v3_27. The window run, which passes on only whether sp rose, takes steps of up to 50 ps and converts the same intervals.

## State machine

**ready rose with arm, before the start latch could take a start.** ready was a copy of arm, while arm reaches the start latch's data through a level shifter and a NAND. A start 0.2 ns after arm converted 1.6 mV low at tt_3v3_27, and at ss_3v0_125 starts 0.2 and 0.5 ns after arm were missed (`make armsetup` on the extracted core, 2026-12-21). ready is now a register of its own that rises one clock after arm and falls with it, which covers the longest setup of 1.0 ns.

**Icarus could not pass the DAC table's name on to the models.** Icarus Verilog 13 stops with "Unable to bind variable" when a string parameter of the testbench is given to a parameter of an instance. scripts/logic.sh passes the path as the macro DAC_TABLE instead.

**The logic testbench took 11.5 s once the models dithered.** With the default refresh of 0.1 ns, each model stepped through every settling of the DAC (96 ns) and of the shift (624 ns) as well as through each conversion. The testbench's models now refresh every 1 ns, as in the model bench, and the run takes about 2 s with the same largest errors (0.0002 mV for the dithered conversions, 0.0036 mV in calibration), because the checks read held results and settled levels.

**A start taken just before cal was lost.** In IDLE the state machine entered calibration on cal unless started_seen was already high, and started_seen follows the start latch by two synchroniser clocks. A start whose flag was first sampled on the clock that sampled cal or on the clock before was cleared by clr on the way into CAL_SETTLE, with no strobe and no overrange, and the next strobe was calibration code 0 (logic testbench case start_before_cal run on the state machine of ab9e3a1, 2026-12-21: 24 failing checks at leads 0 and 1, none at leads 2 and 3). cal in an armed IDLE now drops arm and ready on the clock that samples it and waits 3 clocks in CAL_ENTRY with the integrators released, then converts a start that has come through the synchroniser, or enters calibration.

## State machine flow

**The asynchronous inputs were reported as unconstrained.** With only a maximum delay on rst_n, started, stopped and ovr, the timing check listed them as missing input delays and the first synchroniser stages as unconstrained. A zero input delay on those ports clears the report, and the maximum delay still bounds them.

**The post-CTS repair lost the constraints.** The flow unsets SDC_FILE before its post-CTS script runs, so the constraint path is passed under a name of its own (TAC_SDC).

**make pnr inside make passed its settings into the flow.** The calling make's MAKEFLAGS reached the flow's own make. scripts/pnr.sh clears MAKEFLAGS, MFLAGS and MAKELEVEL first.

**Calibration cut the setup slack at the slow corner to 0.486 ns.** In the first routed run with calibration (`make pnr`, 2026-12-21), the calibration code cleared on the next state, so the path from reset_tac ran through the whole next-state logic into the code's eight registers. The code now clears on the registered shift_off, and the worst path, from reset_tac through the next-state logic into boost, leaves 0.579 ns.
