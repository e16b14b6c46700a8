Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working concrete cases through it by hand. Every finding below changed the plan, and each names the bench or row that now covers it. Each state names the run that gave its figure. Findings 11 to 13 came from a second reading of the plan, findings 14 to 22 from a reading of the first whole circuit, and findings 23 to 27 from the review of the model, logic and flow and of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by, and state
   * - 1
     - Each integrator OTA carries the whole 240 uA conversion current through its capacitor or closed reset switch, so its pair is over 90% steered, its gm and GBW collapse, and the held value steps at stop.
     - Blocks INL, integrator stability and reset
     - A replica of each conversion current, steered by sp with it, feeds each OTA output. The OTA carries only its load current.
     - stab (pm_integrator, at least 73.1 degrees), inl (INL at most 0.045% FS), in the clean-clone .ci/run of cc22793. Met.
   * - 2
     - Threshold, common mode and shift made as fixed currents in rppd do not track the signal, which scales with the capacitors. At ff_3v6_m40 a 20 ns conversion aborts, and at ss_3v0_125 the output saturates.
     - Blocks wake, reset and full scale
     - vth is a ratio of vdda from the vref divider. vcm is an input pin. The shift is budgeted at 10%.
     - tb (trip 32.1 to 33.8 ns after the start, intp at most 1.05 V above vref), reset and fullscale at 20 ns, in the clean-clone .ci/run of cc22793. See finding 11 for the ratio. Met.
   * - 3
     - The strobe came 10 to 16 ns after stop while a 50 MHz buffer still lagged the ramp, so the ADC saw an interval-dependent error of 0.2% FS.
     - Blocks jitter and INL in use
     - strobe rises 4 clocks after stopped is seen, at least 25 ns after stop.
     - tb samples outp - outn at each rising strobe. The buffer's loops cross unity at 38 to 79 MHz (stab, in the clean-clone .ci/run of cc22793), short of the planned 150 MHz, while gain and INL are met (open as a target, no row).
   * - 4
     - The shift and common-mode currents put about 170 uV on the output through R_F, over the hold-noise budget.
     - Costs margin on the jitter rows
     - C_F across each R_F filters the shift currents.
     - noise (jitter_hold_ps). Hold noise is 328 uV at tt_3v3_27, over the 160 uV budget, and the jitter row is met at 5.64 ps (tt_3v3_27) and 6.72 ps (ss_3v0_125), in the clean-clone .ci/run of cc22793. See finding 15.
   * - 5
     - The reference diode's noise needs a 24 pF gate filter at or below 300 kHz, which the 20 uA diode then needs microseconds to charge.
     - Blocks wake at every corner
     - Boost precharges the gate lines from replica diodes at ten (nMOS) and twenty (pMOS) times the reference for 400 ns.
     - wake (gain_error_pct, at most 0.17%), noise (jitter_current_ps, 1.2 ps), in the clean-clone .ci/run of cc22793. Met.
   * - 6
     - A two-pole buffer at 60 degrees overshoots by 80 mV on the 0.72 V reset step.
     - Blocks reset_overshoot
     - Buffer phase margin target 75 degrees.
     - stab (pm_buffer, at least 67.3 degrees), reset (overshoot_mv, at most 1.42 mV, at ff_3v6_125), in the clean-clone .ci/run of cc22793. See finding 16.
   * - 7
     - Identical buffer halves clip, a pMOS pair on the rising side and an nMOS pair on the falling side.
     - Blocks gain and INL at 3.0 V
     - Complementary halves: nMOS input on intp, pMOS input on intn.
     - inl (gain 54.0 mV/ns and INL 0.020% FS at ss_3v0_m40), and stab reports the worse half (at least 67.3 degrees), in the clean-clone .ci/run of cc22793.
   * - 8
     - An npn cascode cannot hold every Vce at 1.5 V at 3.6 V, and its base falls to 0 V in power-down.
     - Blocks receiver_vce
     - sg13_hv nMOS cascodes with their gate at Vgs + Vbe + 0.5 V hold the collectors near Vbe + 0.5 V.
     - rx (vce_max_v), at most 1.01 V over the corners, and a planted fault with the cascode gates on vdda that the row catches, in the clean-clone .ci/run of cc22793. The bench now solves the four static states as operating points, and gives at most 1.006 V (ss_3v0_m40), within 0.6 mV of the transient bench at every corner, in signoff sim runs of 22de9eb on 2026-12-21. The fault reads over 1.5 V at tt_3v3_27 and both ff corners and 1.42 to 1.48 V at the ss corners, with either bench.
   * - 9
     - The 3.3 V latches were cleared only in RESET, so after power-up or en falling a powered-down result was strobed, and ovr could set the stop latch with no start.
     - Blocks tb strobes, overrange and wake
     - clr is high in OFF and WAKE and dominates set. ovr sets the stop latch only after start. arm rises one clock after clr falls. pd and clr are asserted when vddd is absent.
     - tb starts with both latches forced set and prints strobes 3 at every corner, in the clean-clone .ci/run of cc22793. The logic bench (row logic_failures) checks that clr is high in OFF, WAKE and RESET and after en falls in every state, that a start before arm is ignored, and that arm rises one clock after clr falls, with failures 0 in the clean-clone .ci/run of bd0cb19.
   * - 10
     - A bench source on vdda feeding iref in power-down adds 20 uA to the 5 uA row, or drives the pin to a nonphysical voltage.
     - Blocks powerdown as benched
     - iref is clamped to vssa in power-down, and the benches feed it from its own supply node.
     - pd prints idd_ua (0.39 uA at ff_3v6_125) and iref_ua (20 uA), in the clean-clone .ci/run of cc22793.
   * - 11
     - With vth at vref + 0.227 vdda, vdda 3.0 V, capacitors 10% low and the mirror 2% high, a 20 ns conversion reaches vref + 0.68 V and aborts. The locked corners pair 3.0 V only with slow capacitors, so they cannot show it.
     - Blocks full-scale conversions at a legal corner
     - vth is vref + 0.25 vdda (0.75 vdda). The planned trip moves to about 22 to 34 ns, with the peak still under vref + 0.9 V at 3.0 V.
     - Row fullscale_3v0 of the project's configuration: the 20 ns conversion of the fullscale bench at the ff corners run at vdd 3.0 V must not trip. No trip, with intp 83 to 87 mV below vth, in the clean-clone .ci/run of cc22793.
   * - 12
     - The follower's step response through C_F and the parasitic capacitance at the inverting node leaves a slow tail, 3.4 mV at 40 ns after a long hold.
     - Blocks reset settling and overshoot
     - A matching R_F and C_F network with a dummy Cp ahead of each non-inverting input cancels the tail.
     - reset holds full scale for 300 ns before clr (settle_ns, overshoot_mv). Met at every corner, settling in at most 31.8 ns, in the clean-clone .ci/run of cc22793.
   * - 13
     - A dead over-range comparator passes both tb rows, because the 12-clock timeout raises the same overrange flag.
     - Hides a broken abort path
     - tb counts an overrange flag only where the comparator's ovr rose first, the trip lies within 20 to 40 ns of the start and intp peaks under vref + 0.3 vdda.
     - tb (overrange_flags 1 at every corner, in the clean-clone .ci/run of cc22793), with unit tests for an abort without a trip and a late trip.
   * - 14
     - The rising buffer half carried 17 shift units on the common-mode line and the falling half 15, so every common-mode correction moved outp - outn by 2/16 of itself (0.125 V/V at tt_3v3_27: vcm at 0.55 and 0.65 V moved the intercept by -6.3 and +6.3 mV).
     - Pedestal follows vcm and every drift that the loop corrects
     - The two extra shift units of the rising half run from the fixed shift bias, so the loop drives 15 units in each half.
     - Row vcm_rejection of the project (stab, at most 0.02 V/V at every corner): 0.0002 V/V worst (ff_3v6_125) in the clean-clone .ci/run of cc22793.
   * - 15
     - At tt_3v3_27, 149 uV of the 358 uV hold noise lay below 1 MHz, under the C_F corner, and the jitter row had 9% margin at ss_3v0_125 (7.27 ps).
     - Margin of the jitter row
     - The buffer's bias comes from a degenerated copy of the reference in place of the undegenerated bias diode, which carried 62% of the noise below 1 MHz, and the fixed shift's gate filter resistor is 2.5 kOhm in place of 10 kOhm. Above 1 MHz the buffer and integrator OTAs carry 75% of what remains, which only a redesign of the OTAs lowers. The 20% margin aimed for is not reached.
     - noise prints the hold noise below and above 1 MHz: 100 and 312 uV at tt_3v3_27. Jitter 6.72 ps at ss_3v0_125 (16% margin) and 5.64 ps at tt_3v3_27 with the extracted core in the clean-clone .ci/run of cc22793. The stretch row stays missed.
   * - 16
     - Reset overshoot 2.42 mV at ff_3v6_125 after three compensation attempts on the falling buffer half.
     - Blocks reset_overshoot
     - A ramped closing edge of the reset switch gate was tried (attempt 4 in doc/failures.md). It removes the overshoot but returns intn 3 to 6 ns before intp, because the two switches turn on at different gate voltages, and the common-mode loop then leaves a 2 to 4 mV tail for 60 to 100 ns. It was not kept. With the common-mode units balanced (finding 14), falling-half compensation 1.1 times the rising half's (attempt 5) holds the overshoot under 2 mV at every corner.
     - reset at every corner: overshoot 1.42 mV worst (ff_3v6_125), settling 31.8 ns worst (ss_3v0_125) in the clean-clone .ci/run of cc22793. fullscale_3v0 0 trips.
   * - 17
     - A bench started from the IDLE operating point can settle with a capture latch set, the integrator open and its outputs at a rail, while the log still reports a converged point.
     - Silent wrong starts in every bench moved off the wake-up
     - benches/idle.inc holds clr asserted and the switch drives at their IDLE levels while the point is solved, and releases them a few ns into the run.
     - The post scripts of inl, reset, fullscale, core and the shortest-interval sweep fail unless started, stopped and ovr_lv are low before the first edge (unit-tested).
   * - 18
     - The start flip-flop's D was arm, which falls when the state machine leaves IDLE, so a second start edge in HOLD cleared the start latch, the reset switches closed and strobe rose on a result near zero. In CONVERSION the same edge raised a false over-range.
     - Wrong result flagged valid
     - The start flip-flop holds once set (D is arm or qstart, a NAND of the complements). The stop flip-flop's D stays qstart, which now holds until clr clears both latches, so the stop latch holds too with no gate between the latches. Dummy loads on qstop and qbstop keep the two paths equal.
     - tb sends a second start in the hold of its 15 ns conversion. With the old latch its gain reads -23.0 mV/ns at tt_3v3_27 (a tb run of 2026-12-20 with the old latch), with the new one 59.46 mV/ns in the clean-clone .ci/run of cc22793.
   * - 19
     - A start and a stop at the same instant: the stop latch samples a start latch that has not risen, so the conversion runs on and ends as an over-range abort.
     - Under-range reads as over-range
     - Stated in the datasheet and the README port table. The shortest converting interval is 0.4 ns at tt_3v3_27 and 0.6 ns at ss_3v0_125.
     - `make shortest`, outside CI, on the circuits of cc22793, with the result of each corner in the datasheet. The model bench finds the shortest interval on tac_ctrl alone at every corner (0.31 to 0.62 ns), and the model and the logic testbench follow the same rule (cases simultaneous_start_stop and shortest_interval, failures 0), in the clean-clone .ci/run of bd0cb19.
   * - 20
     - The schematic configuration took 1,428 s of CI time, and the mismatch rows, the model, the logic and the extracted core still have to fit in 30 minutes on 8 cores.
     - Blocks CI within 30 minutes
     - Only tb and wake simulate the wake-up. inl and reset start from the IDLE point, the full-scale trip case has its own short bench, and the configurations in signoff/ run side by side. The benches simulate the extracted core with the fingers of each device merged, which Magic lists one by one.
     - The clean-clone .ci/run of bd0cb19, with the model, the logic benches, the flow and four planted faults, took 1,231 s on 8 cores. The model bench compares on three intervals in 134 s a run. An earlier run with the finger-by-finger extraction took 1,761 s without them. The README gives the time of each bench.
   * - 21
     - Code-density DNL of a linear, noiseless model measures only the counting floor, and at ss the 1.08 V span leaves about 100 codes empty.
     - The reported DNL would mislead beside the reference's 0.79%
     - The model carries the chain's INL residue as a parabola through its three results and the jitter estimate of its own block runs as seeded noise. The histogram counts only codes inside the span at the corner's gain, and the counting floor is printed beside the DNL.
     - model prints dnl_rms_pct_lsb (21.9 to 24.5% LSB) beside dnl_floor_pct_lsb (21.5 to 23.7% LSB) at the five corners, in the clean-clone .ci/run of bd0cb19 (row model_dnl, reported).
   * - 22
     - Findings 6 and 12 gave a 3.9 mV reset overshoot at ff_3v6_125 while the README gave 2.42 mV, and no state named the run behind its figure.
     - Misleads the reader
     - Every state now names its run.
     - This table.
   * - 23
     - With vdda up and vddd at 0 V, each level shifter's latch comes up either way. The missing-supply detector forced pd and clr but not boost, so with the boost latch set the start-up injector on iref fought the power-down clamp, and the macro drew 1.33 mA from vdda at ff_3v6_125 with pd asserted.
     - Power-down row broken in a legal supply sequence
     - The detector holds boost off as it forces pd and clr: the inverter after the boost shifter is a NAND with the detector's output, sized for the same drive. arm needs no gate, because its only load is the start flip-flop's data input and clr holds both capture latches cleared. The datasheet states the supply sequencing.
     - Row powerdown_novddd of the project (pd_novddd, vddd at 0 V, the boost latch set and cleared, at most 5 uA at ff_3v6_125): 1,329.6 uA with the latch set on the circuits of e5962d8, and 0.210 uA on those of feb7260, in signoff sim runs of 2026-12-21. The pd bench stays at 0.39 uA (ff_3v6_125) and the wake bench at 0.0003% (tt_3v3_27, 0.0009% before), in runs of the same day. The row reads 0.21 uA in the clean-clone .ci/run of 44d7303. Met. The current that the level shifters draw for tens of microseconds after vdda rises without vddd is still open (Design failures, tac_ctrl).
   * - 24
     - An unstopped start, the commonest event of a LiDAR frame, drives intp 0.25 to 0.45 V past the integrator's linear range and the falling output pin to within 10 mV of ground. After the 50 ns RESET, a 1 ns conversion started 7 ns after clr fell read 1.06 mV (tt_3v3_27), 0.67 mV (ss_3v0_125) and 1.46 mV (ff_3v6_m40) below the same interval after a long idle, in the review of e5962d8.
     - Result error up to 24 ps after every empty frame
     - The OTAs' cascode bias lines and the replicas' cascode line are pulled by the excursion and return with a time constant of about 60 ns. The state machine holds clr for 30 clocks (150 ns) after an abort or a timeout, in place of 10, and the datasheet gives the longer dead time. A normal RESET keeps 10 clocks.
     - Project row abort_recovery (at most 0.6 mV, 0.05% FS, every corner): bench abort converts 1 ns after a long idle, then an unstopped start cleared as the state machine clears it, then 1 ns started as ready rises. With a 50 ns clr it read 0.81 mV at tt_3v3_27, with 100 ns 0.29 mV at ff_3v6_m40 (runs of 2026-12-21 on the extracted core). The logic testbench checks the 30-clock RESET after both kinds of abort and the 10-clock RESET of a normal conversion after them. tb converts 10 ns after its abort. In the clean-clone .ci/run of 44d7303 the row reads 0.16 to 0.22 mV (ss_3v0_m40) over the five corners, and tb flags 3 conversions and 1 abort at every corner. Met.
   * - 25
     - ready rose with arm, while arm reaches the start latch's data through a level shifter. In the review of e5962d8 a start 0.2 ns after arm rose at the 1.2 V pin converted 0.72 mV (12 ps) low at tt_3v3_27, and at ss_3v0_125 starts 0.2 and 0.5 ns after arm were missed, so a system that fired on ready could land in that window. The arm-to-start sweep below reads 1.6 mV low at 0.2 ns at tt_3v3_27.
     - A valid-flagged result off by 12 ps, or a lost start
     - ready is a register of its own that rises one clock (5 ns) after arm and falls with it. arm keeps its timing. The real-number model misses a start less than arm_setup_ns (1.0 ns) after arm rises.
     - The logic testbench checks at every clock that ready is high exactly when arm is high and was high at the clock before, checks ready's edges in each sequence, and converts a start sent on the rising edge of ready (failures 0 and reset_unknowns 0 in the clean-clone .ci/run of 44d7303). `make armsetup`, outside CI, gives the setup per corner on the extracted core on 2026-12-21: 0.5 ns at tt_3v3_27, ss_3v0_m40 and ff_3v6_125, and 1.0 ns at ss_3v0_125 and ff_3v6_m40. A start 5 ns after arm reads within 0.05 mV of one 100 ns after arm at every corner, so one clock covers the setup. Through d_cosim in the tb deck, ready rises 5.0 ns after arm at the pins and falls with it, and tb's figures are unchanged (59.46 mV/ns, 3 strobes, 1 over-range abort), in tb at tt_3v3_27 and a copy of it that records arm and ready, on 2026-12-21.
   * - 26
     - The specification asks for two interdigitated OTAs, and the drawn core placed the intp OTA on the left and a mirror image of it on the right, about 40 um apart. A gradient or a thermal step between the two moved the differential pedestal.
     - Departure from the specification
     - Each OTA row holds one group of devices of both OTAs (tail and input pair, folding sources, cascodes, mirror cascodes, mirror) in two halves, the left half of the row from its end to its centre and the right half in reverse, so every device of both OTAs has its centroid on the row's centre line. The bias devices sit at the row ends. Each routing channel keeps the two OTAs' bars apart, which holds the coupling between their internal nodes to at most 5.4 fF a pair.
     - signoff run of signoff/tac_core.toml on 2026-12-21: SIGNOFF PASS, DRC without error, LVS match, core 14.5 to 17.9 ns (ss_3v0_125) over the five corners, and the crossed capacitor unit caught by LVS. On the extracted core, runs of 2026-12-21: reset 25.8 ns and 0.14 mV at tt_3v3_27, 27.2 ns and 1.41 mV at ff_3v6_125; inl 59.36 mV/ns and 0.031% FS at tt_3v3_27; pm_integrator 73.0 degrees at tt_3v3_27 and 71.9 at ss_3v0_m40. The layout plot in the datasheet. In the clean-clone .ci/run of 44d7303, core 14.6 to 17.9 ns (ss_3v0_125), reset 25.6 to 31.3 ns (ss_3v0_125) with at most 1.41 mV of overshoot (ff_3v6_125), and inl 0.031% FS at tt_3v3_27. Met.
   * - 27
     - The clean-clone .ci/run of e5962d8 took 31.5 minutes of wall time and 10,864 CPU-seconds on the review's 8-core machine, 641 s of it in the planted faults, where the buffer fault's five model runs went two at a time. A machine with 2 cores would need about 90 of the 120 minutes at which CI stops, and every later block adds to it.
     - CI growth blocks every later block
     - The receiver bench, which the receiver fault reruns at five corners, solves operating points of three blocks in place of 2 us of transient on the whole macro (65 to 8 CPU-s a run). The core configuration simulates the extraction with merged fingers (141 to 86 CPU-s a core run). The wake bench takes steps of up to 2 ns (237 to 139 CPU-s). The model bench runs its whole-chain run beside its block runs, a third less wall time a run. The README reports the clean-clone run's CPU time and wall time and each bench's CPU time.
     - The clean-clone .ci/run of 44d7303 took 32.8 minutes and 12,664 CPU-seconds alone on an 8-core machine on 2026-12-21, with the new benches abort and pd_novddd. Run side by side on one machine the same day, 44d7303 took 11,489 CPU-seconds and e5962d8 12,001. The 30 minutes that CI aims at are missed by 2.8 minutes, most of it in the buffer fault's model runs. Open as an aim.
   * - 28
     - Cleared 40 ns after stop, as after the first strobe, the reset took 57.5 ns (ss_3v0_125): the stop kicks the replicas' cascode lines.
     - Reset row missed
     - Opposite-swing cascode copies cancel the kick.
     - reset, 2026-12-22: 32.8 ns, 1.85 mV. Met.
   * - 29
     - The documents gave the DAC bench's calibration output, with intp and intn held equal, as the macro's. The integrators' offset in reset, 12 to 38 mV, adds to it.
     - Misleads the reader
     - The documents say so.
     - Datasheet, README.
   * - 30
     - After a 300 ns hold the reset took 57.5 ns (ff_3v6_125): the input networks' capacitance copy fell 30 fF short, leaving a tail.
     - Reset rows missed
     - 30 fF completes each copy.
     - reset, 2026-12-22: 34.7 ns, 1.22 mV. Met.
