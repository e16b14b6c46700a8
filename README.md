# ginger-ramp

ginger-ramp is a time-to-amplitude converter (TAC) hard macro on IHP SG13G2 for an automotive LiDAR receiver. A start edge and a stop edge become a differential voltage of 60 mV/ns, 1.2 V at the 20 ns full scale, which an external 10-bit ADC samples. It follows the SiGe BiCMOS TAC of Acconcia et al., "A 1.9 ps-rms Precision Time-to-Amplitude Converter With 782 fs LSB and 0.79%-rms DNL" (IEEE Transactions on Instrumentation and Measurement, 2023, Section III): two conversion currents from one reference integrate on two cap_cmim capacitors, each around its own single-ended folded-cascode OTA, so that no common-mode loop has to recover when the charged capacitors are shorted at reset. The analog circuit runs on 3.3 V sg13_hv MOS and npn13G2, and a SystemVerilog state machine at 1.2 V sequences it. The macro is duty-cycled between laser frames, so it wakes from power-down to a valid conversion within 1 us.

```
 start_p/n --> tac_rx --+                                       +--> tac_orcomp --ovr--+
                        +--> tac_ctrl --st,sp--> tac_integrator -+ intp, intn           |
 stop_p/n  --> tac_rx --+      ^  |                 ^   ^        +--> tac_buffer --> outp, outn (ADC)
                               |  +--ovr (forced stop) <-----------------------------+  ^  ^ vcm
 iref 20 uA --> tac_mirror --i_p, i_n, replicas, bias, vref, vth --> every block         |
                               +--ib_dac--> tac_dac --dithp, dithn (into R_dith)---------+
 1.2 V logic: tac_fsm (clk, rst_n, en, reset_tac, dith_en, cal, strobe, ready, overrange, dither)
              <--> tac_ctrl level shifters (arm, clr, pd, boost / started, stopped, ovr_lv)
              --> tac_dac level shifters (dac_t0..6, dac_b0..4, shift_off_lv)
```

An 8-bit dithering DAC (tac_dac) adds a known offset of up to 75 mV peak to peak to every result, stepped once per conversion by the state machine, so that the ADC's own nonlinearity averages out over many conversions of one interval, as in the reference's Sections II and III-D. A calibration phase strobes the output of every code with the integrators in reset and the fixed shift removed, so that your digital side can build the table that it subtracts. The calibration output figures below come from the DAC bench, which holds intp and intn equal. In the macro the offset that the integrators hold in reset, 12 to 38 mV over the five corners (IDLE point of the reset deck, 2026-12-22), adds to them.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit fc85b03 on 2026-12-22 (`signoff run` of signoff/tac.toml and signoff/tac_core.toml, both ending in SIGNOFF PASS), simulated in ngspice 45, Icarus Verilog 13 and the OpenROAD flow. The analog benches simulate tac_integrator from its extracted layout (capacitance only, with the fingers of each device merged) and the other six blocks from their schematics with junction areas and estimated wire loads, which the Netlist column calls "extracted core". The receiver bench solves tac_rx, tac_ctrl and tac_mirror alone, all schematics. signoff's table calls these rows "on the schematic" because six of the seven blocks are schematics. The model rows compare the real-number model with a run of that same netlist. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis. Rows marked (project) are the project's own, beyond the specification.

| Row | Bench | Limit | Typical | Worst (corner) | Netlist | State |
|---|---|---|---|---|---|---|
| Whole-circuit gain, typical | tb | 48 to 72 mV/ns | 59.32 mV/ns |  | extracted core | met |
| Whole-circuit gain | tb | 48 to 72 mV/ns | 59.32 mV/ns | 53.83 (ss_3v0_125) to 65.87 (ff_3v6_m40) | extracted core | met |
| Valid conversions flagged | tb | 3 | 3 | 3 at every corner | extracted core | met |
| Over-range aborts | tb | 1 | 1 | 1 at every corner | extracted core | met |
| Active power | tb | 26 mW | 19.5 mW |  | extracted core | met |
| Strobed dither against its code's nominal value (project) | tb | 0.85 to 1.15 | 1.002 | 0.910 (ff_3v6_125) to 1.102 (ss_3v0_125) | extracted core | met |
| Strobed result less its idle level, off the line (project) | tb | 1 mV | 0.068 mV | 0.271 mV (ss_3v0_m40) | extracted core | met |
| Conversion gain | inl | 48 to 72 mV/ns | 59.29 mV/ns | 53.89 (ss_3v0_125) to 65.85 (ff_3v6_m40) | extracted core | met |
| Conversion gain, 4 mismatch samples | inl | 48 to 72 mV/ns | 58.86 to 59.36 mV/ns |  | extracted core | met |
| Integral nonlinearity | inl | 0.1% FS | 0.026% FS | 0.044% FS (ff_3v6_125) | extracted core | met |
| Integral nonlinearity, 4 mismatch samples (project) | inl | 0.1% FS | 0.027 to 0.031% FS |  | extracted core | met |
| Jitter at 19 ns (estimate) | noise | 8 ps | 4.46 ps | 5.25 ps (ss_3v0_125) | extracted core | met |
| Jitter at 19 ns, stretch | noise | 4 ps | 4.46 ps |  | extracted core | missed (stretch) |
| Reset settling to 1 mV, clr 40 ns after the stop edge | reset | 40 ns | 27.7 ns | 34.7 ns (ss_3v0_125) | extracted core | met |
| Reset overshoot, clr 40 ns after the stop edge | reset | 2 mV | 0.33 mV | 1.12 mV (ff_3v6_125) | extracted core | met |
| Reset settling to 1 mV after a 300 ns hold | reset | 40 ns | 27.7 ns | 34.2 ns (ss_3v0_125) | extracted core | met |
| Reset overshoot after a 300 ns hold | reset | 2 mV | 0.31 mV | 1.20 mV (ff_3v6_125) | extracted core | met |
| 1 ns on ready after an abort, against the same after a long idle (project) | abort | 0.6 mV | 0.15 mV | 0.18 mV (ss_3v0_m40) | extracted core | met |
| Wake-up gain error at 1 us | wake | 1% | 0.021% | 0.20% (ss_3v0_m40) | extracted core | met |
| Power-down current on vdda | pd | 5 uA |  | 0.46 uA (ff_3v6_125) | extracted core | met |
| Power-down current on vdda with vddd at 0 V (project) | pd_novddd | 5 uA |  | 0.26 uA (ff_3v6_125) | extracted core | met |
| Largest npn13G2 Vce | rx | 1.5 V | 0.88 V | 1.01 V (ss_3v0_m40) | schematic | met |
| Phase margin, integrator | stab | 60 deg | 75.2 deg | 74.0 deg (ss_3v0_m40) | extracted core | met |
| Phase margin, buffer, the worse of pin filter in and bypassed | stab | 60 deg | 69.0 deg | 63.9 deg (ff_3v6_125) | extracted core | met |
| Phase margin, common-mode loop | stab | 60 deg | 78.2 deg | 76.5 deg (ff_3v6_m40) | extracted core | met |
| Differential output per volt of vcm (project) | stab | 0.02 V/V | 38 uV/V | 0.000260 V/V (ff_3v6_125) | extracted core | met |
| No trip in a 20 ns conversion at 3.0 V, fast capacitors (project) | fullscale | 0 |  | 0 at ff_3v6_m40 and ff_3v6_125 | extracted core | met |
| The same, 4 mismatch samples at each fast corner (project) | fullscale | 0 |  | 0 in all 8 samples | extracted core | met |
| IDLE points from the transient fallback, codes 0, 128 and 255 (project) | idle | 0 | 0 | 0 at every corner and in 4 mismatch samples | extracted core | met |
| Dither range, code 0 to 255 (project) | dac | 63.75 to 86.25 mV | 74.99 mV | 68.12 (ff_3v6_125) to 81.38 (ss_3v0_m40) | schematic | met |
| Worst DAC step against its LSB (project) | dac | 0.5 LSB | 0.014 LSB | 0.124 LSB (ss_3v0_125) | schematic | met |
| Worst DAC step, 4 mismatch samples (project) | dac | 0.5 LSB | 0.103 to 0.171 LSB |  | schematic | met |
| DAC settling to 0.5 LSB (project) | dac | 50 ns | 14.7 ns | 21.0 ns (ss_3v0_125) | schematic | met |
| DAC power (project) | dac | 1 mW | 0.735 mW |  | schematic | met |
| Calibration output, largest of codes 0 and 255, DAC bench with intp and intn held equal (project) | dac | 100 mV | 39.0 mV | 42.4 mV (ss_3v0_125) | schematic | met |
| Model gain against the transistors | model | 2% | 0.109% | 0.243% (ss_3v0_m40) | model against extracted core | met |
| Code-density DNL, ideal 10-bit ADC (reported) | model | none | 0.027% LSB | 0.019 (ff_3v6_m40) to 0.057 (ss_3v0_125) | model | reported |
| DNL without dither over DNL with dither and table, ADC of 0.25 LSB rms (project) | model | at least 5 | 9.37 | 8.72 (ff_3v6_m40) | model | met |
| Integrator reset to 1 mV, core alone (tac_core.toml) | core | 40 ns | 17.1 ns | 20.1 ns (ss_3v0_125) | extracted core | met |
| Logic testbench failures | logic | 0 | 0 |  | RTL in Icarus | met |
| Unknown outputs after reset | logic | 0 | 0 |  | RTL in Icarus | met |
| Setup slack, slow corner, 5% derate | pnr | 0 ns |  | 0.677 ns (1.08 V, 125 C) | routed | met |
| Hold slack, fast corner, 5% derate | pnr | 0 ns |  | 0.126 ns (1.32 V, -40 C) | routed | met |
| Routing violations | pnr | 0 | 0 |  | routed | met |
| Logic leakage (reported) | pnr | none | 0.066 uW (1.2 V, 25 C) |  | routed | reported |

The reset rows are judged in the macro's normal sequence and after a long hold: with reset_tac one clock after the strobe, the state machine raises clr 36 to 42 ns after the stop edge, and the reset bench clears 40 ns after its stop edge and again after a 300 ns hold. Each replica's cascode in tac_mirror has a half-width copy with source and drain joined on the other replica's output, so that the stop edge leaves no tail on their bias lines. Each buffer half's input network carries 30 fF more than the off copies of its inverting node's devices, so that a step leaves no tail with the R_F C_F time constant (Design failures, tac_buffer). The reset settles in 23.0 to 34.7 ns with at most 1.22 mV of overshoot, in both cases, at the five corners and at the fourteen crossings of `sweeps/crossed.toml` (reset runs on the circuits of df4789a, 2026-12-22, which the table's run repeats at the five corners with the same figures).

Each output pin has a filter outside the buffer's loop, 400 Ohm of rppd and 1.5 pF of cap_cmim, bypassed while clr is high (datasheet, Output pin filter). The jitter estimate at the typical corner splits into 4.30 ps from the hold noise of 255 uV rms, 1.15 ps from the conversion currents and 0.22 ps from each receiver. At ss_3v0_125 the margin on the 8 ps row is 34% (5.25 ps), and the 4 ps stretch row is missed after three recorded attempts (Design failures, Attempts on the jitter stretch row). Active power reaches 24.0 mW at ff_3v6_125, where the limit does not apply. The drawn core interdigitates its two OTAs in common-centroid order, passes the kit's DRC deck with no error and matches its schematic in LVS.

The dithering DAC spans 68 to 82 mV over the corners against the 75 mV target, and every step of its 255 lies within 0.13 LSB of its own LSB at every corner. In the whole-circuit tb with dith_en high, the three strobed results carry the codes 128, 64 and 16 of the state machine's sequence, each strobed result less the idle level before its start lies within 0.28 mV of one line, and the idle levels step by 0.91 to 1.10 times the codes' nominal dither, which follows the DAC's range at each corner. In the model, dithering with the calibration's table lowers the rms code-density DNL of a 10-bit ADC of 0.25 LSB rms by 8.7 to 11.2 times.

After an over-range abort the state machine holds clr for 150 ns in place of 50, because the excursion past the linear range leaves a tail in the bias lines. ready rises one clock after arm, which covers the start latch's setup of at most 1.0 ns (`make armsetup`). Without vddd, the missing-supply detector holds boost off as well as pd and clr.

Each of the five planted faults is caught in the clean-clone `.ci/run` of fc85b03: the receiver's cascode gates on vdda (receiver_vce, up to 2.14 V at ff_3v6_m40, three of five corners outside), a Miller capacitor of the rising buffer half drawn ten times its area (reset_settle, 89.7 to 89.9 ns at the five corners), the state machine taking the stop flag from the first synchroniser stage (logic_failures, 175 failing checks), the DAC's 4-LSB unit drawn at the 8-LSB width (dac_step, 3.91 to 4.02 LSB at the five corners) and one capacitor unit of the core joined to the other side (LVS of tac_core.toml). The datasheet gives the model's figures at each corner, the DAC's figures at each corner, the interval range whose dithered results stay inside the ADC's span, the mismatch spread of the pedestal, the shortest interval that converts, the arm-to-start setup and the crossed corners. Every mismatch sample solves. signoff/pending lists the missed jitter stretch row, which gates nothing.

## Run time

The clean-clone `.ci/run` of commit 4b5cf42 on 2026-12-22, with the reset bench's two conversions and the mirror's cascode neutralisers, took 1,107 s (18.4 minutes) of wall time and 7,473 user CPU-seconds (/usr/bin/time around `.ci/run`, with an empty HOME) on an 8-core machine with nothing else running, and both configurations ended in SIGNOFF PASS. The reset bench still simulates 640 ns and takes 67 CPU-s at tt_3v3_27 alone. That is half the 15,012 CPU-seconds of the run of 02889bd below, which came before the calibration shifter's larger load (8991e45) cut the operating points of every deck with the DAC (the stability bench from 253 to 88 CPU-s and the reset bench from 161 to 92 at tt_3v3_27). No run of an earlier commit was made beside this one, so how much of the difference lies in the machine is not known. The clean-clone `.ci/run` of 49fa151, which changes documents alone, took 1,057 s (17.6 minutes) and 6,848 user CPU-seconds on the same machine on 2026-12-22, also ending in SIGNOFF PASS. The clean-clone `.ci/run` of 5db9af1, with the input networks' 30 fF in tac_buffer and the reset rows after a long hold, took 1,068 s (17.8 minutes) and 6,618 user CPU-seconds on the same machine on 2026-12-22, and both configurations ended in SIGNOFF PASS: the two new rows read figures that the reset bench already printed, so they add no run. The clean-clone `.ci/run` of fc85b03, which changes documents alone against 5db9af1, took 849 s (14.2 minutes) and 5,608 user CPU-seconds on that machine, and 1,045 s (17.4 minutes) and 6,942 user CPU-seconds on another 8-core machine of the same kind later on 2026-12-22, the run that the results tables give, both ending in SIGNOFF PASS in both configurations. On that later machine the clean-clone `.ci/run` of c3eec1f, which changes documents alone against fc85b03, took 1,161 s (19.4 minutes) and 7,751 user CPU-seconds, also ending in SIGNOFF PASS, with every figure of fc85b03's run. Because the same circuits gave 6,942 and 7,751 CPU-s there, the clean-clone `.ci/run` of 10d6226 (the same circuits and benches) and that of 49fa151, before the reset rows after a long hold and the input networks' 30 fF, ran side by side on that machine on 2026-12-22 and took 6,969 and 6,945 user CPU-seconds, 30.1 and 29.7 minutes of wall time with both running. 10d6226 ended in SIGNOFF PASS in both configurations. 49fa151 failed only the lock check, because the lock now holds the two rows after a long hold that its limits file lacks. The CPU time of the change is thus within 0.4% of that before it. On a machine with 2 cores the run needs about 7,500 / 2 s, some 62 minutes, inside the 120 minutes at which CI stops.

The clean-clone `.ci/run` of commit 02889bd on 2026-12-21, with the dithering DAC in, took 2,316 s (38.6 minutes) of wall time and 15,012 user CPU-seconds (/usr/bin/time around `.ci/run`) on an 8-core machine with nothing else running. That is 19% above the 12,664 CPU-seconds of 44d7303 alone on this machine, and above the 12,001 that e5962d8, the commit before the abort and power-down repairs, took side by side with 44d7303 on 2026-12-21. This landing's run of e5962d8 side by side with it failed in the package set-up, where both runs took the package manager's lock at once, and was not repeated. The DAC adds about a fifth to the devices of every whole-circuit transient, every operating point of a deck with the DAC now needs gmin stepping (the stability bench took 253 CPU-s at tt_3v3_27 against 87 before the DAC, and the reset bench 161 against 95, runs of 2026-12-21), and the DAC bench adds 14 runs (five corners, four mismatch samples and five for its planted fault) of about 60 CPU-s. The CPU time therefore grew in that run. The clean-clone `.ci/run` of commit 44d7303, before the DAC, took 1,967 s (32.8 minutes) of wall time and 12,664 user CPU-seconds on the same machine with nothing else running.

The same machine gives CPU times that move by about 10% from run to run, so the CPU time of this work was compared side by side. The clean-clone `.ci/run` of 44d7303 and that of e5962d8, the commit before the abort bench, the power-down bench without vddd, the longer RESET, ready after arm and the interdigitated core, ran at the same time on one 8-core machine on 2026-12-21 and took 11,489 and 12,001 user CPU-seconds, both ending in SIGNOFF PASS. The new benches abort (five runs) and pd_novddd (one run) cost about 600 CPU-seconds, and four changes save more than that: the receiver bench solves operating points of three blocks in place of 2 us of transient on the whole macro, the core configuration simulates the extraction with merged fingers, the wake bench takes steps of up to 2 ns, and the model bench runs its whole-chain run beside its block runs, which shortens its wall time by a third. On a machine with 2 cores the run needs about 12,700 / 2 s, some 106 minutes, inside the 120 minutes at which CI stops.

Every transient bench except tb and wake starts from the IDLE operating point (benches/idle.inc) in place of 1 to 2 us of wake-up. Its post script fails unless started, stopped and ovr_lv are low before the first edge, because the capture latches can settle set while the log still reports a converged point. The idle bench solves that point alone at dither codes 0, 128 and 255, at every corner and in four mismatch samples, and its rows count the points that came from ngspice's transient fallback, which must be none. Every post script, and every block run of the model bench, fails when its log shows a point from the fallback. inl converts its ten intervals 92 ns apart, the 20 ns trip case runs alone in the short fullscale bench, the model bench compares the model with the whole chain on three intervals, and the abort bench converts twice around one abort. tb simulates the wake-up because the state machine in d_cosim starts from reset.

The table gives the user CPU time of one run of each bench, measured with /usr/bin/time around `signoff sim` at the corner named, four benches at a time, on commit 44d7303 on 2026-12-21. The rows of model and pd come from the later runs named in them, described below the table. Every ngspice run is single-threaded. The model bench runs two at once for part of its run, and the flow runs on two threads.

| Bench | Runs in a sign-off | CPU time of one run |
|---|---|---|
| tb | 5 | 412 s (tt_3v3_27) |
| inl | 9 (five corners, four mismatch samples) | 270 s (tt_3v3_27) |
| model | 5, and 5 more for the planted buffer fault | 183 s (tt_3v3_27, commit 460b328, 2026-12-21) |
| pnr | 1 | 172 s |
| abort | 5 | 113 s (tt_3v3_27) |
| wake | 5 | 108 s (tt_3v3_27) |
| reset | 5 | 67 s (tt_3v3_27, alone, on the circuits of this landing, 2026-12-22) |
| noise | 2 | 93 s (tt_3v3_27) |
| stab | 5 | 87 s (tt_3v3_27) |
| core (tac_core.toml) | 5 | 77 s (tt_3v3_27) |
| fullscale | 10 (two ff corners at 3.0 V, four mismatch samples at each) | 52 s (ff_3v6_m40) |
| pd_novddd | 5 | 23 s (ss_3v0_m40, commit efa90c3, 2026-12-21) |
| pd | 1 | 17 s (ff_3v6_125, commit 460b328, 2026-12-21) |
| rx | 5, and 5 more for the planted receiver fault | 10 s (tt_3v3_27) |
| logic | 1, and 1 more for the planted logic fault | 2 s |

In the model bench at tt_3v3_27 of the `.ci/run` of 44d7303, the whole-chain run of three intervals took 109 CPU-s, and beside it the capture run 37, the window run 51, the stage run 33 and the other block runs 34 CPU-s in all. Icarus runs the model in a few seconds.

The model bench's window run takes steps of up to 50 ps and the pd bench steps of up to 5 ns, because the edges set their own steps and only the quiet stretches between them grow longer. Each was run with and without the change at tt_3v3_27, ss_3v0_125 and ff_3v6_m40 (pd also at ff_3v6_125) on 2026-12-21, the pd runs two at a time and the model runs one after the other, because the model bench runs two simulations at once. The window run converts the same intervals at each corner, so every figure of the model bench is unchanged, and idd_ua moves by at most 0.42% (tt_3v3_27).

| Run | Corner | CPU-s before | CPU-s after |
|---|---|---|---|
| model, window run | tt_3v3_27 | 45.9 | 16.3 |
| model, window run | ss_3v0_125 | 39.8 | 17.4 |
| model, window run | ff_3v6_m40 | 43.0 | 18.3 |
| model, whole bench | tt_3v3_27 | 255 | 183 |
| pd | tt_3v3_27 | 23.3 | 14.5 |
| pd | ss_3v0_125 | 28.2 | 16.7 |
| pd | ff_3v6_m40 | 30.0 | 17.2 |
| pd | ff_3v6_125 | 31.3 | 17.3 |

The unchanged block runs and the whole-chain run also took about 15% less in the second run of the model bench, so the window run's own time, about 26 CPU-s a run, is the saving to count. The planted buffer fault runs the model bench again at every corner, so a sign-off saves about 260 CPU-s there and 14 CPU-s in pd. Steps of up to 1 or 2 ns saved 8% or less in tb, inl, abort, fullscale and the whole-chain run of the model bench, whose time goes to the edges, and none of these decks was changed. The reset and core benches keep steps of 0.2 ns, tb keeps its pulse clock, and the capture and stage runs of the model bench keep their steps (Design failures, Whole circuit and benches, and Model bench).

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | Analog supply and ground |
| vddd, vssd | supply | 1.08 to 1.32 V | Logic supply and ground |
| start_p, start_n, stop_p, stop_n | input | differential | Edges through 50 ohm, 100 ps 10-90%, common mode 1.2 V, 200 mV on each pin. A stop less than 0.6 ns after start can be missed, and the conversion then aborts as over-range |
| iref | input | analog | 20 uA sunk by the macro, clamped to vssa in power-down |
| vcm | input | analog | The ADC's common mode, 0.6 V |
| outp, outn | output | analog | -0.6 V (0 ns) to +0.6 V (20 ns) differential about vcm |
| clk, rst_n | input | 1.2 V | 200 MHz clock, asynchronous reset |
| en | input | 1.2 V | Enable, low is power-down |
| reset_tac | input | 1.2 V | The ADC has taken the sample |
| strobe, ready, overrange | output | 1.2 V | Valid result in hold, ready for a start (one clock after the start latch is armed), last conversion aborted |
| dith_en | input | 1.2 V | Dithering on, low holds the dither code at mid-scale |
| cal | input | 1.2 V | Calibration of the dithering DAC, entered from IDLE |
| dither[7:0] | output | 1.2 V | Dither code of the result, valid while strobe is high |

## Set-up

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13, Magic, KLayout, Yosys, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy (and matplotlib for `make plots`), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. On a fresh machine, install the rest with:

```
make setup
```

## Test

The test command runs the unit tests of the project's own measurement code, then `signoff run` on every configuration in `signoff/` at once, each with its log in `build/signoff_NAME.log`, and prints `signoff/pending`:

```
make test
```

Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and the test command accepts it. `SIGNOFF FAIL`, `SIGNOFF ERROR` or a log that ends without a verdict fails it.

## Make targets

| Target | What it does |
|---|---|
| `make setup` | Installs the system and Python packages that the build and benches use |
| `make cosim` | Builds the state machine into a Verilator library for d_cosim |
| `make tb CORNER=ss_3v0_m40` | Whole-circuit transient with the state machine in d_cosim |
| `make stab`, `make wake`, `make noise` | Stability, wake-up and noise benches (also `inl`, `reset`, `abort`, `fullscale`, `idle`, `pd`, `pd_novddd`, `rx`) at `CORNER` |
| `make dac CORNER=ff_3v6_125` | Dithering DAC bench: every code's value from the units' operating points, range, steps, settling of the worst step, power and calibration output |
| `make test` | Unit tests and sign-off of every configuration |
| `make logic` | Runs the self-checking logic testbench (tac_fsm with the real-number model, dithering and calibration included) and the reset test in Icarus, and fails on any failing check or unknown output |
| `make core` | Draws the conversion stage with Magic into `build/core/tac_integrator.gds` |
| `make extract` | Extracts the drawn conversion stage into `build/extracted/tac_integrator.spice` |
| `make core-plot` | Draws `doc/plots/tac_integrator_layout.png` from the built GDS with KLayout |
| `make shortest` | Shortest converting interval at the five corners, from `sweeps/shortest.toml` (not in CI) |
| `make calsettle` | Settling of the output after the fixed shift is removed and restored, at the five corners, from `sweeps/calsettle.toml` (not in CI) |
| `make armsetup` | Shortest delay from arm to a start that converts correctly, at the five corners, from `sweeps/armsetup.toml` (not in CI) |
| `make crossed` | Each block's shortest bench at the crossed corners of `sweeps/crossed.toml`, judged by the same rows (not in CI) |
| `make pnr` | Places and routes the state machine with the OpenROAD flow in `build/pnr`, then prints its routed slack, route violations and leakage |
| `make model CORNER=ff_3v6_m40` | Block runs at `CORNER`, the real-number model fitted to them and run in Icarus, and its gain against the whole chain; writes the model's parameters to `tac_model_parameters.svh` in the run folder |
| `make plots` | Datasheet plots in `doc/plots` from the typical-corner runs of tb, inl, reset, wake, noise and model, simulating any that `make test` has not left |

Corners are tt_3v3_27, ss_3v0_m40, ss_3v0_125, ff_3v6_m40 and ff_3v6_125 (process, vdda, temperature). Slow corners take the slow passives and HBT, fast corners the fast ones.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit file per block, and `tac_top.sp`, which joins them |
| layout/ | The Magic script that draws the conversion stage |
| logic/ | The state machine, its d_cosim wrapper, the real-number model, and the Icarus testbench and reset test |
| flow/ | The OpenROAD flow configuration, constraints and timing script of the state machine |
| benches/ | ngspice decks, their shared harness and the measurement scripts |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| sweeps/ | Configurations and decks of the sweeps that CI does not run |
| scripts/ | Set-up, sign-off, place-and-route, plot and finger-merge scripts |
| tests/ | Unit tests of the measurements and the finger merge, their input cases and the planted faults |
| doc/ | Design review, design failures, the datasheet and its plots |
