Design review
=============

The plan was reviewed against the specification before any circuit was drawn, by working concrete cases through it by hand. Every finding below changed the plan, and each names the bench or row that now covers it. The state column gives what the whole-circuit runs at tt_3v3_27 show today. Findings 11 to 13 came from a second reading of the plan.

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
     - stab (pm_integrator, at least 71 degrees), inl (gain, inl at most 0.031% FS). Met.
   * - 2
     - Threshold, common mode and shift made as fixed currents in rppd do not track the signal, which scales with the capacitors. At ff_3v6_m40 a 20 ns conversion aborts, and at ss_3v0_125 the output saturates.
     - Blocks wake, reset and full scale
     - vth is a ratio of vdda from the vref divider. vcm is an input pin. The shift is budgeted at 10%.
     - tb (trip_ns, peak_v), reset at 20 ns. See finding 11 for the ratio. Met.
   * - 3
     - The strobe came 10 to 16 ns after stop while a 50 MHz buffer still lagged the ramp, so the ADC saw an interval-dependent error of 0.2% FS.
     - Blocks jitter and INL in use
     - strobe rises 4 clocks after stopped is seen, at least 25 ns after stop.
     - tb samples outp - outn at each rising strobe. The buffer's loops cross unity at 42 to 64 MHz, short of the planned 150 MHz, while gain and INL are met (open as a target, no row).
   * - 4
     - The shift and common-mode currents put about 170 uV on the output through R_F, over the hold-noise budget.
     - Costs margin on the jitter rows
     - C_F across each R_F filters the shift currents.
     - noise (jitter_hold_ps). Hold noise is 355 uV, over the 160 uV budget, and the jitter row is met at 6.1 ps (tt) and 7.3 ps (ss_3v0_125).
   * - 5
     - The reference diode's noise needs a 24 pF gate filter at or below 300 kHz, which the 20 uA diode then needs microseconds to charge.
     - Blocks wake at every corner
     - Boost precharges the gate lines from replica diodes at ten (nMOS) and twenty (pMOS) times the reference for 400 ns.
     - wake (gain_error_pct, at most 0.23%), noise (jitter_current_ps, 1.2 ps). Met.
   * - 6
     - A two-pole buffer at 60 degrees overshoots by 80 mV on the 0.72 V reset step.
     - Blocks reset_overshoot
     - Buffer phase margin target 75 degrees.
     - stab (pm_buffer, at least 66 degrees), reset (overshoot_mv, 3.9 mV at ff_3v6_125, open).
   * - 7
     - Identical buffer halves clip, a pMOS pair on the rising side and an nMOS pair on the falling side.
     - Blocks gain and INL at 3.0 V
     - Complementary halves: nMOS input on intp, pMOS input on intn.
     - inl, stab reports the worse half.
   * - 8
     - An npn cascode cannot hold every Vce at 1.5 V at 3.6 V, and its base falls to 0 V in power-down.
     - Blocks receiver_vce
     - sg13_hv nMOS cascodes with their gate at Vgs + Vbe + 0.5 V hold the collectors near Vbe + 0.5 V.
     - rx (vce_max_v), at most 1.01 V over the corners, and a planted fault with the cascode gates on vdda that the row catches.
   * - 9
     - The 3.3 V latches were cleared only in RESET, so after power-up or en falling a powered-down result was strobed, and ovr could set the stop latch with no start.
     - Blocks tb strobes, overrange and wake
     - clr is high in OFF and WAKE and dominates set. ovr sets the stop latch only after start. arm rises one clock after clr falls. pd and clr are asserted when vddd is absent.
     - tb starts with both latches forced set and prints strobes 3 at every corner. The logic bench is not built yet.
   * - 10
     - A bench source on vdda feeding iref in power-down adds 20 uA to the 5 uA row, or drives the pin to a nonphysical voltage.
     - Blocks powerdown as benched
     - iref is clamped to vssa in power-down, and the benches feed it from its own supply node.
     - pd prints idd_ua (0.18 uA at ff_3v6_125) and iref_ua.
   * - 11
     - With vth at vref + 0.227 vdda, vdda 3.0 V, capacitors 10% low and the mirror 2% high, a 20 ns conversion reaches vref + 0.68 V and aborts. The locked corners pair 3.0 V only with slow capacitors, so they cannot show it.
     - Blocks full-scale conversions at a legal corner
     - vth is vref + 0.25 vdda (0.75 vdda). The planned trip moves to about 22 to 34 ns, with the peak still under vref + 0.9 V at 3.0 V.
     - Row fullscale_3v0 of the project's configuration: the 20 ns conversion of the fullscale bench at the ff corners run at vdd 3.0 V must not trip.
   * - 12
     - The follower's step response through C_F and the parasitic capacitance at the inverting node leaves a slow tail, 3.4 mV at 40 ns after a long hold.
     - Blocks reset settling and overshoot
     - A matching R_F and C_F network with a dummy Cp ahead of each non-inverting input cancels the tail.
     - reset holds full scale for 300 ns before clr (settle_ns, overshoot_mv). Met at tt and ss. At the ff corners a 1 to 1.5 mV tail and a 3.9 mV overshoot at ff_3v6_125 remain (open).
   * - 13
     - A dead over-range comparator passes both tb rows, because the 12-clock timeout raises the same overrange flag.
     - Hides a broken abort path
     - tb counts an overrange flag only where the comparator's ovr rose first, the trip lies within 20 to 40 ns of the start and intp peaks under vref + 0.3 vdda.
     - tb (overrange_flags), with unit tests for an abort without a trip and a late trip.
   * - 17
     - A bench started from the IDLE operating point can settle with a capture latch set, the integrator open and its outputs at a rail, while the log still reports a converged point.
     - Silent wrong starts in every bench moved off the wake-up
     - benches/idle.inc holds clr asserted and the switch drives at their IDLE levels while the point is solved, and releases them a few ns into the run.
     - The post scripts of inl, reset, fullscale and the shortest-interval sweep fail unless started, stopped and ovr_lv are low before the first edge (unit-tested).
   * - 19
     - A start and a stop at the same instant: the stop latch samples a start latch that has not risen, so the conversion runs on and ends as an over-range abort.
     - Under-range reads as over-range
     - Stated in the datasheet and the README port table. The shortest converting interval is 0.4 ns at tt_3v3_27 and 0.6 ns at ss_3v0_125.
     - `make shortest`, outside CI, with the result of each corner in the README.
   * - 20
     - The schematic configuration took 1,428 s of CI time, and the mismatch rows, the model, the logic and the extracted core still have to fit in 30 minutes on 8 cores.
     - Blocks CI within 30 minutes
     - Only tb and wake simulate the wake-up. inl and reset start from the IDLE point, the full-scale trip case has its own short bench, and the configurations in signoff/ run side by side.
     - CPU time of each bench in the README. The clean-clone `.ci/run` time is not measured yet.
