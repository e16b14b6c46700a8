# ginger-ramp datasheet

ginger-ramp converts the interval between a start edge and a stop edge into a differential voltage of 60 mV/ns, 1.2 V at the 20 ns full scale, centred on the ADC's common mode. It is a hard macro on IHP SG13G2 with its analog circuit on 3.3 V sg13_hv MOS and npn13G2 and its state machine on 1.2 V logic. The conversion stage (tac_integrator) is drawn, and every bench simulates its extracted layout with capacitance only. The other five blocks are simulated as schematics with junction areas and estimated wire loads. A real-number model of the analog macro lets you simulate a whole frame of conversions in a logic simulator.

## Operation

You enable the macro with en. The state machine leaves OFF for WAKE, where the mirror's gate lines are precharged by the boost replica for 400 ns and every latch is held clear, and reaches IDLE 800 ns after en. One clock after clr falls, arm rises and becomes the start latch's data, and ready follows one clock later, when the latch takes a start correctly at every corner (see Arm-to-start setup). A start edge then opens the reset switches of both integrators through the 3.3 V start latch, so integration begins on the analog edge, not on a clock. A stop edge steers both conversion currents and their replicas into the dumps. The stopped flag passes a two-stage synchroniser, the state machine enters HOLD, and strobe rises on the fourth clock in HOLD, 31 to 37 ns after the stop edge, when the output has settled. strobe stays high until you assert reset_tac, after which clr is held for 10 clocks (50 ns) and IDLE follows.

An unstopped start runs intp into the over-range threshold at vref + 0.25 vdda, and the comparator trips 32.2 to 33.9 ns (33.1 ns at tt_3v3_27) after the start (tb in the `.ci/run` of 44d7303). At tt_3v3_27 the comparator trips 2.4 ns after intp crosses its threshold and forces the stop 0.5 ns later (model bench in the `.ci/run` of bd0cb19). The state machine then aborts to RESET and overrange pulses for one clock, with no strobe. If the comparator never trips, the state machine aborts after 12 clocks in CONVERSION. After an abort, clr is held for 30 clocks (150 ns) in place of 10. The over-range peak drives intp 0.25 to 0.45 V past the integrator's linear range and the falling output pin to within a few mV of ground, and the bias lines of the integrator's OTAs and of the replica currents then need about 150 ns to return. With a 50 ns RESET, a 1 ns conversion started on ready after an abort read 0.81 mV (14 ps) below the same interval after a long idle at tt_3v3_27 (the abort bench's conversion with a 50 ns clr on the extracted core, 2026-12-21). A stop before a start, a second start and any edge outside IDLE and CONVERSION are ignored. The start latch holds once set and only clr clears it, and the stop latch takes the start latch's output as its data, so a second start or stop edge in CONVERSION or HOLD leaves the result as it is. reset_tac before strobe is ignored. A start between arm and ready is still taken, but within about 1 ns of arm it can be missed or converted late, so you should start on or after the rising edge of ready.

The stop latch sets only once the start latch has risen, so a stop edge that follows the start by less than the latch delay is missed and the conversion ends as an over-range abort. A 0 ns interval always reads as an over-range. The shortest interval that converts is 0.4 ns at the typical corner and 0.6 ns at ss_3v0_125 (see below). Close to that limit the stop latch resolves late, and the result then reads up to 1.8 mV (0.03 ns) away from the line. en low returns the macro to OFF from any state, and rst_n does the same asynchronously.

## Dithering and calibration

The macro adds a known offset, the dither, to every result, so that the nonlinearity of the external ADC averages out over many conversions of one interval ("A 1.9 ps-rms Precision Time-to-Amplitude Converter", Sections II and III-D). Your digital side subtracts the dither of each result's code. An 8-bit DAC of three thermometer MSBs and five binary LSBs adds nominally (code - 127.5) 75 mV / 255 to outp - outn, 75 mV peak to peak, so one code is about a quarter of an ADC LSB.

With dith_en high the state machine steps the code once per conversion, aborted ones included, on the first clock of RESET, so the code never changes in IDLE, CONVERSION or HOLD. The code follows an 8-bit maximal-length LFSR with the zero state inserted. Every code comes once in 256 conversions, and because each step shifts a new bit in at the top, a short run of conversions of one interval spreads over the whole dither range (any 8 consecutive codes span at least a quarter of it). dither[7:0] shows the code on the DAC and is valid while strobe is high, when it is the code of the result being strobed. After rst_n the code is mid-scale (128). dith_en is sampled on the first clock of each RESET, and with dith_en low that RESET sets mid-scale, where the code then stays.

Calibration measures the value of every code, so that a lookup table removes the DAC's own nonlinearity. You raise cal with the macro in IDLE. If arm is high, arm and ready fall on the clock that samples cal, so no new start is taken, and the state machine waits CAL_ENTRY_CLOCKS (3 clocks, 15 ns) with the integrators still released. A start that the latch took before arm fell at its data raises started before the next clock edge, passes the two-stage synchroniser within those 3 clocks and converts first, with strobe 4 clocks after stopped is seen as usual. After you assert reset_tac, RESET runs its 10 clocks and calibration begins after one clock of IDLE, with clr held high throughout. With no start, clr and shift_off rise 3 clocks after the clock that samples cal. If cal is low again on the last of those clocks and no start has come, IDLE resumes with arm on that clock and ready one clock later. In IDLE before arm has risen no start can be pending, so calibration begins on the next clock. cal raised in any other state waits for IDLE, and clr then stays high through IDLE, so the integrators are never released on the way in. In calibration clr stays high, arm and ready stay low, overrange is never raised and start edges are ignored. shift_off removes the buffer's fixed shift, so that the output is the dither plus the offset that the integrators hold in reset, near 0 V differential, the centre of the ADC's range. After CAL_SETTLE_CLOCKS the DAC steps through the codes 0 to 255 in order. Each code is set, and strobe rises CAL_STEP_CLOCKS later with dither showing the code. strobe stays high until you assert reset_tac, falls on the clock that samples it, and the next code is set on that same clock. After code 255 the macro holds with no strobe while cal stays high. When cal falls, at any point, shift_off falls, clr stays high for another CAL_SETTLE_CLOCKS while the buffer recovers, and IDLE follows with arm one clock later. The dither sequence then continues from the code it had before calibration. en low ends calibration in OFF.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdda, vssa | supply | 3.0 to 3.6 V | Analog supply and ground |
| vddd, vssd | supply | 1.08 to 1.32 V | Logic supply and ground. Without vddd the macro holds itself cleared and powered down (see Supply sequencing) |
| start_p, start_n, stop_p, stop_n | input | differential | Edges through 50 ohm, 100 ps 10-90%, common mode 1.2 V, 200 mV on each pin |
| iref | input | analog | 20 uA sunk by the macro, clamped to vssa in power-down |
| vcm | input | analog | The ADC's common mode, 0.6 V |
| outp, outn | output | analog | -0.6 V (0 ns) to +0.6 V (20 ns) differential about vcm, into 2 pF per pin, through the pin filter (see Output pin filter) |
| clk, rst_n | input | 1.2 V | 200 MHz clock, asynchronous active-low reset |
| en | input | 1.2 V | Enable, low is power-down |
| reset_tac | input | 1.2 V | The ADC has taken the sample |
| strobe, ready, overrange | output | 1.2 V | Valid result in hold, ready for a start (one clock after the start latch is armed), last conversion aborted |
| dith_en | input | 1.2 V | Dithering on. Low holds the code at mid-scale from the next RESET |
| cal | input | 1.2 V | Calibration of the dithering DAC, entered from IDLE |
| dither[7:0] | output | 1.2 V | Code of the dither on the output, valid while strobe is high |

## Timing

| Quantity | Value |
|---|---|
| Clock | 200 MHz |
| Enable to IDLE | 800 ns (160 clocks), boost for the first 400 ns |
| arm after clr falls | 1 clock |
| ready after arm | 1 clock, and ready falls with arm |
| Arm-to-start setup | 1.0 ns (ss_3v0_125 and ff_3v6_m40), 0.5 ns typical |
| strobe after the stop edge | 31 to 37 ns, on the fourth clock in HOLD |
| RESET | 10 clocks (50 ns), 30 clocks (150 ns) after an over-range abort or a timeout |
| CONVERSION timeout | 12 clocks |
| Dither code step | On the first clock of RESET |
| Calibration entry from an armed IDLE, CAL_ENTRY_CLOCKS | 3 clocks (15 ns) from the clock that samples cal, with arm and ready low from that clock |
| Calibration settling, CAL_SETTLE_CLOCKS | 120 clocks (600 ns) after entry, and again after cal falls |
| Calibration code to strobe, CAL_STEP_CLOCKS | 10 clocks (50 ns) |
| First calibration strobe | 133 clocks (665 ns) after the clock that samples cal in an armed IDLE |
| Shortest converting interval | 0.6 ns (ss_3v0_125), 0.4 ns typical |
| Dead time, stop edge to ready with reset_tac one clock after strobe | 105 ns (model bench at tt_3v3_27 on 2026-12-21), plus the ADC's hold time |

The logic testbench checks each of these clocks in every sequence it drives (see Logic below).

## Supply sequencing

Bring up vddd no later than vdda, and hold rst_n low until both supplies are within their ranges. The state machine then starts in OFF with pd and clr asserted, and you enable the macro with en as described above.

If vdda is up while vddd is absent, the level shifters from the state machine have no input. A detector in tac_ctrl sees that vddd is missing, sets the clr and pd shifters' latches, clears the arm and boost latches, and asserts pd and clr and holds boost off at the gates after them, so the macro stays powered down with both capture latches cleared and no shifter conducting. A long pMOS of 17 to 39 nA holds the detector's node at vdda. While vddd is present, the same pMOS passes 17 to 53 nA to ground through the detector, about 32 nA of the 0.44 uA that the powered-down macro draws at ff_3v6_125 (pd bench on the circuits of efa90c3, 2026-12-21, against 0.41 uA on those of ab9e3a1).

The table gives the vdda current 100 us after a 20 ns ramp of vdda from 0 V, with vddd, every state machine output and the DAC lines at 0 V, and the inputs ramped to their idle levels with vdda (pd_novddd bench, row powerdown_novddd at most 5 uA, runs on the circuits of efa90c3 on 2026-12-21). The current is the mean over the 100th microsecond after the ramp, and the change is that mean against the microsecond before it. At every corner the 20 uA reference current flows into the power-down clamp beside it.

| Corner | vdda current without vddd | Change over the last microsecond |
|---|---|---|
| tt_3v3_27 | 1.04 nA | 0.19% |
| ss_3v0_m40 | 0.14 nA | 1.0% |
| ss_3v0_125 | 45.2 nA | 0.05% |
| ff_3v6_m40 | 4.29 nA | 0.03% |
| ff_3v6_125 | 0.243 uA | 0.006% |

At -40 C nodes of the powered-down blocks still charge through leakage at 100 us, so the current there falls about as 1/t. Right after vdda rises, the detector's node climbs to vdda while the inverter after it conducts. At ff_3v6_125 the macro draws 73 uA 10 ns after the ramp and 1.3 uA after 1 us, and at ss_3v0_m40 18 uA and 0.1 uA (the pd_novddd deck with every node saved, same circuits and date). If your system can raise vdda before vddd, budget for that current.

If vddd fails while the macro is enabled, the detector asserts pd 1.9 to 6.8 us after vddd reaches 0 V (a transient of tac_ctrl alone with vdda held and vddd falling to 0 V in 1 us, at the five corners, on the circuits of efa90c3, 2026-12-21). The macro then powers down and the conversion in progress is lost. When vddd returns, reset the state machine with rst_n and enable the macro again, which repeats the wake-up.

## Performance

Every figure below comes from the clean-clone `.ci/run` of commit fc85b03 on 2026-12-22 (`signoff run` of signoff/tac.toml and signoff/tac_core.toml, both ending in SIGNOFF PASS), with the output pin filter in. The analog benches simulate the extracted tac_integrator (capacitance only, with the fingers of each device merged) and the schematics of the other six blocks, which is what the Netlist column calls "extracted core". The receiver bench simulates the schematics of tac_rx, tac_ctrl and tac_mirror alone. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis. Rows of the project's own configuration, beyond the specification, are marked (project).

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

At the typical corner the jitter estimate splits into 4.30 ps from the hold noise, 1.15 ps from the conversion currents and 0.22 ps from each receiver. The hold noise is 255 uV rms, of which 100 uV lies below 1 MHz, where the pin filter does nothing. At ss_3v0_125 the margin on the 8 ps row is 34% (5.25 ps). The stretch row of 4 ps is missed (Design failures, Attempts on the jitter stretch row), and it gates nothing. Active power reaches 24.0 mW at ff_3v6_125, where the limit does not apply. Every mismatch sample solves its operating point.

The `signoff sim` runs of the reset bench on the circuits of df4789a gave the same reset figures as the table. The reset is judged with clr 40 ns after the stop edge, where the state machine raises it when reset_tac follows the earliest strobe, and again after a 300 ns hold. Each buffer half's input network carries 30 fF more than the off copies of its inverting node's devices, so that a step leaves no tail with the R_F C_F time constant (Design failures, tac_buffer). The reset from full scale settles in 23.0 to 34.7 ns with at most 1.22 mV of overshoot, in both cases, at the five corners and at the fourteen crossings of the crossed sweep (below). Copies of the bench with clr 36 and 42 ns after the stop edge and after holds of 70, 100 and 150 ns give 25.3 to 34.7 ns and at most 1.19 mV at ff_3v6_125, ss_3v0_125 and ff_3v0_125.

## Output pin filter

Each output pin is filtered outside the buffer's loop. The loop of each half closes at its output stage, and 400 Ohm of rppd runs from there to the pin, with 1.5 pF of cap_cmim from the pin to vssa. With the ADC's 2 pF the pole lies near 110 MHz, above the buffer's loop (34 to 78 MHz unity-gain frequency over the corners), so the filter takes off part of the hold noise that the loop leaves. No DC current flows in the resistors, because the common-mode loop senses the output stages, and the filter draws no static current.

While clr is high, in RESET, OFF, WAKE and calibration, a 10 um nMOS shorts each resistor, so the reset returns at the buffer's own speed and the buffer drives the filter capacitors and the ADC directly. When clr falls, a long nMOS pulls the switch gates down over about 10 ns, so that most of the channel charge returns to the output stage. The switches are open about 9 ns after clr falls at ss_3v0_125, and the charge left on the pins decays through the resistors long before a strobe. After clr falls the output stays within 0.78 mV of its IDLE level (ff_3v6_125, 0.60 mV at tt_3v3_27). Against the same circuit with the switches held open, the switches move the held results of the inl bench's ten intervals, each started 10 ns after clr falls, by at most 0.017 mV at tt_3v3_27 and 0.032 mV at ss_3v0_125 (runs of 2026-12-21). The filter is in place in IDLE, CONVERSION and HOLD.

The pole is as low as the held result allows. The buffer's own return after the stop still moves by several mV 10 to 15 ns after it, and the filter's lag adds to that tail, so a lower pole leaves the result unsettled when the ADC samples it. With 400 Ohm the held result 25 ns after the stop edge lies within 0.023 mV of that of the macro without the filter at the slow corners. The pole also rests on your ADC's input capacitance: more than 2 pF per pin lowers the noise and slows the held result. Calibration strobes come while clr is high, so the calibration table is read without the filter.

The Performance table gives the jitter, reset and phase margins with the filter in. The figures below come from `signoff sim` runs of commit 65eefca on 2026-12-21, before the mirror's cascode neutralisers and the input networks' 30 fF, with the extracted core and without mismatch samples, and compare the filter with the macro without it. The stability bench judges the worse of its two buffer margins, and the table gives both. The last column compares each held result with the reset bench of ab9e3a1, before the filter, at the same corner.

| Corner | Buffer phase margin, filter in and bypassed (stab) | Held result 25 ns after stop, against no filter (reset) |
|---|---|---|
| tt_3v3_27 | 70.2 and 69.0 deg | 0.019 mV low |
| ss_3v0_m40 | 72.5 and 71.1 deg | 0.019 mV low |
| ss_3v0_125 | 71.7 and 70.9 deg | 0.023 mV low |
| ff_3v6_m40 | 67.6 and 65.8 deg | |
| ff_3v6_125 | 65.0 and 63.9 deg | |

Without the filter the noise bench gave 5.76 and 6.77 ps of jitter at tt_3v3_27 and ss_3v0_125, and the reset bench 1.09 mV of overshoot at ff_3v6_125 (the clean-clone `.ci/run` of 02889bd, 2026-12-21). The rppd of the filter makes its noise in .noise: a lone rppd into 1 pF gave 64.3 uV at tt_3v3_27, the kT/C of 1 pF at 27 C (2026-12-21).

## Main curves

The plots were made by `make plots` (scripts/plots.py) from the typical-corner runs of tb, inl, reset, wake, noise and model in the clean-clone `.ci/run` of 5db9af1 on 2026-12-22.

![Whole-circuit sequence](plots/tb_tt.png)

![Transfer and linearity](plots/inl_tt.png)

![Reset from full scale](plots/reset_tt.png)

![Wake-up](plots/wake_tt.png)

![Hold noise spectrum](plots/noise_tt.png)

## Real-number model

logic/tac_model.sv models the analog macro with the ports of tac_top. Supplies, input pins, vcm and the outputs are reals, and the 1.2 V interface is logic. It follows these rules, with each parameter's unit in its name:

- The held result outp - outn is pedestal_mv + gain_mv_per_ns T + 4 inl_bow_mv s (1 - s) + D, where T is the interval plus a seeded Gaussian timing error of jitter_ps rms, s = T / 20 ns and D is the dither. While a conversion runs, outp - outn follows the same line.
- D is the value of the code on dac_therm and dac_bin, which settles as exp(-t / dac_tau_ns) after a code change. The values come from the file named by dac_table, one "code value_mv" line for each of the 256 codes (lines that begin with # are skipped), or without a file from (code - 127.5) dither_span_mv / 255. A file that is missing or has a line that does not parse, a missing code or a repeated one stops the simulation. Thermometer lines that are not a thermometer code are an error that the model reports and counts (code_errors), and the last valid code stays.
- shift_off moves the level of the buffer from pedestal_mv to cal_centre_mv as exp(-t / shift_tau_ns), so in calibration, with clr high, outp - outn is cal_centre_mv + D. cal_centre_mv comes from the DAC bench's circuit, with intp and intn held equal, and leaves out the integrators' offset in reset, which the macro adds.
- intp ramps at ramp_mv_per_ns, so the comparator trips trip_threshold_mv / ramp_mv_per_ns + trip_delay_ns after the start and forces the stop forced_stop_delay_ns later.
- The start latch sets on a start edge only while arm is high and has been for at least arm_setup_ns, holds once set, and ignores a second start. A start inside the setup is missed. The stop latch sets only when the start latch has been set for at least shortest_interval_ns, and clr dominates both.
- On clr the integrators' part of the result decays as exp(-t / reset_tau_ns), so the output returns to the pedestal plus D.
- A conversion that starts a time t after pd falls has a gain error of wake_error_pct exp(-t / wake_tau_ns).
- started, stopped and ovr_lv follow the latches after flag_delay_ns. Without vddd the macro is cleared and powered down.

`make model CORNER=NAME` runs the command bench model (benches/model.py) at one corner. It simulates the blocks in short runs through the sign-off netlist of that corner, fits the model's parameters to them, runs the model in Icarus, and compares it with a run of the whole transistor chain.

| Parameter | Block run |
|---|---|
| gain_mv_per_ns | tac_buffer's DC transfer with its inputs moved along the integrator ramps of the stage run |
| pedestal_mv | The stage run's held output after 18 ns, less the gain times 18 ns |
| inl_bow_mv | The parabola through the whole chain's three results (2, 10 and 18 ns) |
| jitter_ps | Hold noise of the stage in HOLD over the gain, and the mirror's current noise through a 19 ns gate |
| ramp_mv_per_ns | Slope of intp in the stage run: tac_integrator, loaded by tac_buffer and tac_orcomp, under the mirror's currents as sources and with the switch drives recorded from tac_ctrl |
| trip_threshold_mv, trip_delay_ns | tac_orcomp's static threshold, and its trip on the ramp |
| arm_setup_ns | None. It keeps its default, 1.0 ns, the longest setup of the arm-to-start sweep (ss_3v0_125 and ff_3v6_m40). At ss_3v0_125 the circuit misses a shorter start, as the model does |
| shortest_interval_ns | Five halvings of the interval on tac_ctrl alone |
| flag_delay_ns, forced_stop_delay_ns | tac_rx and tac_ctrl: start edge to started, and ovr to sp |
| reset_tau_ns | Small-signal bandwidth of tac_buffer at mid-scale |
| wake_error_pct, wake_tau_ns | Envelope of the mirror currents' error after pd falls, through its last 1% and 0.1% |

The bench writes the parameters of its corner to `tac_model_parameters.svh` in its run folder (build/signoff/tac.sim.model/spec/model/NAME/ after `make model`), as a list that you can place in an instance:

```
tac_model #(
`include "tac_model_parameters.svh"
) macro (.vdda(vdda), .vssa(vssa), ... );
```

The model's own figures come from one run of the model with tac_fsm in Icarus, without the timing noise, because the transient of the chain has none: single conversions, the transfer at 200 intervals from 0.1 to 20 ns at mid-scale dither, sixteen dithered conversions of 10 ns, and a calibration. Each dithered result, less its strobed code's value, must lie within 0.01 mV of the undithered one (the run's largest error is DITHERERR mV), and the calibration must strobe the codes 0 to 255 in order. Each code's value comes from the bench's own DAC run at the corner (benches/model/dac.sp, the same 17 operating points as the DAC bench).

The code density is computed from the model's transfer and the code edges of a 10-bit ADC over +/-600 mV, so it holds no counting noise. For intervals spread uniformly, each ADC code is hit over the interval between the two times at which the transfer reaches its edges, and its DNL is that width against the mean width of the codes inside the span. Timing noise leaves the code density of uniformly spread intervals unchanged, so it is left out. The ADC's inner code widths carry a seeded DNL of exactly 0.25 LSB rms (seed 2026). With dither, each of the 256 codes shifts the transfer by its value, the result is moved back by that code's table entry, which is the ADC code that the model's calibration output gives for it, and each output code collects the widths of the ADC codes that the 256 shifts bring to it. The row dnl_dither_gain, and the configuration's goal, ask for the rms DNL without dither to be at least five times that with dither and the table.

| Figure | tt_3v3_27 | ss_3v0_m40 | ss_3v0_125 | ff_3v6_m40 | ff_3v6_125 |
|---|---|---|---|---|---|
| Gain error against the chain (2%) | 0.109 | 0.243 | 0.047 | 0.083 | 0.142 |
| Model gain (mV/ns) | 59.37 | 54.06 | 53.86 | 65.92 | 65.93 |
| Chain gain (mV/ns) | 59.30 | 53.93 | 53.89 | 65.86 | 65.84 |
| Model pedestal (mV) | -591.8 | -641.0 | -644.3 | -534.8 | -542.0 |
| Chain pedestal (mV) | -593.9 | -641.7 | -649.4 | -536.5 | -544.5 |
| Chain INL bow at 10 ns (mV) | -0.14 | -0.11 | -0.28 | -0.13 | -0.27 |
| Trip after the start, model (ns) | 32.1 | 31.9 | 32.6 | 31.2 | 31.8 |
| Trip after the start, whole circuit in tb (ns) | 32.5 | 32.4 | 33.4 | 31.5 | 32.3 |
| Dead time, stop edge to ready (ns) | 105 | 105 | 105 | 105 | 105 |
| Wake-up gain error at 1 us, model (%) | 0.0000 | -0.0000 | -0.2048 | 0.0002 | 0.0001 |
| Wake-up gain error at 1 us, whole circuit in wake (%) | 0.0212 | 0.1951 | 0.1785 | 0.0033 | 0.0165 |
| Wake-up time constant of the mirror (ns) | 71 | 59 | 428 | 94 | 79 |
| Shortest converting interval (ns) | 0.44 | 0.44 | 0.62 | 0.31 | 0.44 |
| Jitter, model (ps) | 4.45 | 4.23 | 5.25 | 3.88 | 4.82 |
| DAC range, model's DAC run (mV) | 74.99 | 81.38 | 81.12 | 69.14 | 68.12 |
| Calibration centre, DAC bench without the integrators' offset in reset (mV) | 1.6 | 1.4 | 2.0 | 1.9 | 4.2 |
| Dithered result less its code's value (mV) | 0.0002 | 0.0002 | 0.0002 | 0.0002 | 0.0002 |
| DNL, ideal 10-bit ADC (% LSB, reported) | 0.027 | 0.023 | 0.057 | 0.019 | 0.040 |
| DNL, ADC of 0.25 LSB rms (% LSB) | 25.15 | 24.99 | 25.03 | 25.06 | 25.05 |
| DNL with dither and table (% LSB) | 2.68 | 2.26 | 2.23 | 2.87 | 2.87 |
| DNL without over DNL with dither (at least 5) | 9.37 | 11.05 | 11.22 | 8.72 | 8.74 |
| Whole codes, without and with dither | 986 and 958 | 883 and 846 | 877 and 840 | 946 and 915 | 947 and 915 |

![Code-density DNL with and without dither](plots/dnl_tt.png)

The table comes from the clean-clone `.ci/run` of fc85b03. The model's gain agrees with the whole chain's within 0.25% at every corner, against the 2% of the specification. Its pedestal is within 6 mV of the chain's. Its wake-up error at 1 us follows the mirror's currents alone: it is 0.20% at ss_3v0_125, where the whole circuit's wake bench gives 0.18%, and none at ss_3v0_m40, where the wake bench gives 0.20%, so there the model does not show the wake-up error of the rest of the circuit. The model's trip comes 0.3 to 0.8 ns before the whole circuit's in tb. At tt_3v3_27 intp ramps at 29.7 mV/ns in the stage run, and it ramped at 28.9 mV/ns in the tb's unstopped conversion in the clean-clone run of bd0cb19, while the differential gains of the model and the chain agree within 0.11%.

A slip in the rising buffer half's Miller capacitor, drawn ten times its area, is planted by the sign-off faults check (tests/faults/buffer_miller_cap.patch) and judged on the reset bench, where the reset then settles in 89.7 to 89.9 ns at the five corners (the clean-clone `.ci/run` of fc85b03). In the clean-clone `.ci/run` of 02889bd, where the fault ran the model bench again, the model's gain, which comes from the buffer's DC transfer, did not see it, while the whole chain sampled a result that had not settled, and model_gain failed at every corner (11.6 to 17.4%).

## Logic

tac_fsm (logic/tac_fsm.sv) is synthesisable SystemVerilog. The logic testbench (logic/tb_tac.sv, `make logic`) runs it with the real-number model in Icarus and checks every output against the timing above in these sequences: wake-up to ready, a normal conversion with strobe and reset_tac, a stray stop in IDLE, a second start in CONVERSION and in HOLD, an unstopped start aborted by the comparator, a dead comparator aborted by the timeout, a stop before a start, start and stop at the same instant, a stop 0.3 ns after the start (missed and aborted) and 1 ns after it (converted), a start in the clock between clr falling and arm rising, a start half the model's arm-to-start setup after arm (missed), a start on the rising edge of ready (converted), reset_tac before strobe, en held low in OFF, en falling in WAKE, IDLE, CONVERSION, HOLD, RESET and calibration, and rst_n in the middle of a conversion. After each abort it checks that clr is held for 30 clocks, and after each normal conversion for 10. At every clock it also checks that ready is high exactly when arm is high and was high at the clock before, so that ready rises one clock after arm, is never high while arm is low and falls with arm.

The models of the testbench take their dither from a table of the project's own (tests/cases/dac_table.txt), the nominal steps with the errors of a segmented DAC, so that a code taken from the wrong line reads wrong. The testbench checks the dithering and calibration in these sequences:

- 256 conversions of intervals spread from 1 to 18.9 ns with dith_en high. Each code comes once, the sequence is back at its start after 256, and every run of 8 codes spans at least a quarter of the range. At each strobe the result less the table's value for dither lies within 0.05 mV of the undithered line.
- Conversions with dith_en low, which hold the code at mid-scale from the next RESET, and the step to mid-scale's successor once dith_en is high again.
- A whole calibration from IDLE, with starts sent while it settles, during a strobe and after the last code, and each strobe held for 0 to 3 clocks before reset_tac. It checks that arm and ready fall on the clock that samples cal while clr and shift_off stay low for 3 clocks, then codes 0 to 255 in order, each strobe 10 clocks after its code is set (130 after entry for code 0), strobe and code held until reset_tac, the output at cal_centre_mv plus each code's dither within 0.05 mV, no strobe after code 255, and on cal low the 120 clocks of clr, arm one clock later and conversions that continue the sequence from the code before calibration.
- A start 0, 1, 2 and 3 clocks before the clock that samples cal, counted from the clock that first samples its started flag, with intervals of 6 to 15 ns. Each must convert with its strobe and result as in a normal conversion and no clr, with arm and ready falling on the clock that samples cal or on entering CONVERSION, whichever comes first. Calibration must then follow reset_tac after RESET and one clock of IDLE, with strobes of codes 0 to 2 and a return to the successor of the converted code.
- cal with no start and a start 1.3 ns after arm falls, which is not taken, with calibration 3 clocks after the clock that samples cal, and cal high for one clock, after which arm returns at the end of the 3 clocks with no clr, no calibration and the dither code held.
- cal falling while the DAC settles and while a strobe is high, cal raised in CONVERSION (calibration follows the strobe, RESET and one clock of IDLE, with clr held throughout) and in OFF (calibration follows the wake-up), and en falling in calibration.
- The probe model on lines of the testbench's own, which must add the table's value for code 101 and report a thermometer code with a gap.

Around every conversion it checks that the code holds from the start to strobe and steps once, on the first clock of RESET, to the successor that the 256 conversions recorded. At every clock the DAC lines must be the thermometer and binary split of dither, and at every strobe they must decode to it. Outside calibration the code may change only on the first clock of RESET or under rst_n. Throughout calibration clr and shift_off must be high, and arm, ready, overrange and the model's capture flags low.

The testbench prints each case and counts failing checks (row logic_failures). Its run takes about 2 s of Icarus. The reset test (logic/tb_reset.sv) holds every input unknown until rst_n rises and fails on any unknown or high-impedance output, the DAC lines and dither included, at every clock edge during reset and through a wake-up, a conversion, an abort, a calibration of two codes and a power-down after it (row logic_reset_unknowns). A planted slip that takes the stop flag from the first synchroniser stage (tests/faults/fsm_early_strobe.patch) fails 175 checks when scripts/logic.sh runs it on a patched copy (2026-12-21).

tests/test_model_table.py compiles the model with a probe in Icarus and checks the nominal dither at both ends and at mid-scale, the weight of the binary lines, the table's value for three codes, the report of an invalid thermometer code, and that a garbled line, a missing code, a repeated code or a missing file stops the simulation.

`make pnr` sends tac_fsm through the kit's stock OpenROAD flow (flow/ and scripts/pnr.sh) at 200 MHz with a 5% derate, repairing at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) libraries at once, and then times the routed design at each library alone with OpenSTA. Both corners use the flow's one extraction at nominal RC. The flow's own LVS step fails as installed on this machine and is left out. With dithering, calibration and its entry state CAL_ENTRY the routed block holds 50 flip-flops (yosys encodes the eleven states one-hot) on a 143.73 um square die with 5,320 um2 of cells after synthesis, with 0.677 ns of setup slack at the slow corner, 0.126 ns of hold slack at the fast corner, no routing violation and 0.066 uW of leakage at the typical corner (`make pnr` on 2026-12-21). The worst setup path runs from reset_tac, which has 3 ns of the clock after its 2 ns input delay, through the next-state logic into strobe. Before CAL_ENTRY the block held 49 flip-flops on a 139.74 um square die with 0.579 ns of setup slack and 0.115 ns of hold slack. Before dithering the block held 28 flip-flops on a 113.08 um square die with 1.222 ns of setup slack (the pnr bench in the clean-clone `.ci/run` of 44d7303).

## Blocks

| Cell | Circuit |
|---|---|
| tac_rx | npn13G2 pair on a 400 uA nMOS tail, collectors cascoded by sg13_hv nMOS whose gate sits at Vgs + Vbe + 0.5 V, folded by pMOS diodes into a push-pull CMOS output |
| tac_ctrl | Rising-edge flip-flops with dominant clear for start and stop (the start flip-flop holds once set, the stop flip-flop takes its data from the start flip-flop), over-range gating after start, matched switch drivers, 1.2 to 3.3 V level shifters and back, and a leakage detector that asserts pd and clr and holds boost off while vddd is absent |
| tac_mirror | Cascoded 12:1 mirror from the 20 uA reference for i_p and i_n, switched replicas whose cascode gate lines carry neutralising half-width cascode copies on the opposite replica, six 20 uA bias sinks (one for the DAC), filtered gate lines (24 pF in all) with boost precharge, and one gated rppd divider for vref = vdda/2 and vth = 0.75 vdda |
| tac_integrator | Two identical nMOS-input folded-cascode OTAs, each with 8 pF of cap_cmim (six 29.8 um units) and an nMOS reset switch with half-size dummies, and the steering of all four currents between the virtual grounds, the outputs and the dumps. Drawn, see below |
| tac_orcomp | nMOS-input comparator with cross-coupled loads for 13 mV of hysteresis, intp against vth |
| tac_buffer | Two class-AB followers with rppd feedback, nMOS input on intp and pMOS input on intn, a fixed shift on the + side, a common-mode loop to vcm that drives 15 shift units in each half, a matching R_F and C_F network ahead of each non-inverting input, R_dith between R_F and each output for the dither, a switch that removes the fixed shift for calibration, and a pin filter at each output (400 Ohm of rppd, 1.5 pF of cap_cmim) whose resistor a 10 um nMOS shorts while clr is high |
| tac_dac | 8-bit current-steering DAC of cascoded pMOS units, seven 32-LSB thermometer units and five binary units, each steered between the two halves' R_dith, with 1.2 to 3.3 V shifters for its 12 code lines and for shift_off_lv. See below |

## Dithering DAC

tac_dac adds a known offset to every result, so that the external ADC's nonlinearity averages out over many conversions of one interval, as in "A 1.9 ps-rms Precision Time-to-Amplitude Converter" (Sections II and III-D). It is an 8-bit current-steering DAC with 3 thermometer-coded MSBs (seven units of 32 LSB) and 5 binary LSBs (16, 8, 4, 2 and 1 LSB). The segmentation keeps the worst step, at 127 to 128, between one 32-LSB unit and the five binary units. Every unit is a cascoded sg13_hv pMOS source of 5 um length with its own pair of pMOS switches that steer it to dithp or dithn, so the total current and the output common mode do not move with the code. Each unit is its own instance, scaled with its weight by width. The widths carry (k - 1) times 0.09 um on top of k LSB widths, which cancels the excess current of each device's edges. The units copy a pMOS diode in tac_dac that the mirror feeds with a 20 uA sink from its filtered, degenerated gate line, and a 20 kOhm rppd with the units' own gate capacitance filters the diode's noise near 1.3 MHz.

The DAC current enters each buffer half between R_F and a 204 Ohm rppd R_dith at the output, so the dither is R_dith times the current and settles at the buffer loop's speed. C_F stays across R_F alone. R_F is 1.94 kOhm, so R_F + R_dith keeps the shift, and the input copy network copies the new R_F. The unit current of 0.72 uA (184 uA in all) gives 75 mV from code 0 to 255 at 0.74 mW. A smaller R_dith would need more current than the 1 mW budget allows, and a larger one lowers the buffer's phase margin and adds its own noise, which C_F does not filter.

The 12 code lines and shift_off_lv are shifted to 3.3 V in tac_dac by ratioed stages with no latch, which draw a few uA while their line is high and nothing in power-down. The stage of shift_off_lv has ten times the load and the pull-down and draws 30 to 47 uA while shift_off_lv is high, in calibration alone, because its output switches 0.62 mA of shift, and with a few uA the operating point of the macro did not solve (Design failures, tac_dac). While shift_off_lv is high, the cascode gates of the rising half's fixed shift units are pulled to vdda, so that with the integrators in reset the output is the dither plus the integrators' offset in reset, about 0 V differential, and the common-mode loop holds vcm.

| Port | Direction | Domain | Description |
|---|---|---|---|
| dac_t0 to dac_t6 | input | 1.2 V | Thermometer lines, dac_t[i] high while code[7:5] > i |
| dac_b0 to dac_b4 | input | 1.2 V | Binary lines, code bits 0 to 4 |
| shift_off_lv | input | 1.2 V | Removes the fixed shift for calibration |

A higher code gives a higher outp - outn, and code 128 (dac_t0 to dac_t3 high) is mid-scale. The figures below come from the DAC bench (`make dac`) in the clean-clone `.ci/run` of fc85b03 on 2026-12-22, with the mirror, DAC and buffer as schematics. The steps are judged against the DAC's own LSB (its range over 255), and the four mismatch samples run at tt_3v3_27.

| Figure | tt_3v3_27 | ss_3v0_m40 | ss_3v0_125 | ff_3v6_m40 | ff_3v6_125 |
|---|---|---|---|---|---|
| Range, code 0 to 255 (mV) | 74.99 | 81.38 | 81.12 | 69.14 | 68.12 |
| LSB (uV) | 294.1 | 319.1 | 318.1 | 271.1 | 267.1 |
| Worst step against the LSB (LSB) | 0.014 | 0.069 | 0.124 | 0.089 | 0.119 |
| Code above the worst step | 224 | 224 | 224 | 224 | 224 |
| Sum of units against codes 128 and 170 (LSB) | 0.0002 | 0.0000 | 0.0045 | 0.0002 | 0.0075 |
| Settling to 0.5 LSB (ns) | 14.7 | 17.0 | 21.0 | 13.3 | 20.6 |
| Power (mW) | 0.735 | 0.665 | 0.644 | 0.844 | 0.800 |
| Calibration output, code 0, intp and intn held equal (mV) | -36.0 | -39.5 | -38.7 | -32.8 | -30.1 |
| Calibration output, code 255, intp and intn held equal (mV) | 39.0 | 41.9 | 42.4 | 36.3 | 38.1 |

The calibration outputs come from the DAC bench, which holds intp and intn both at vdda/2. In the macro the integrators sit in reset in calibration with the conversion currents through their reset switches, and the offset that they hold there, intp - intn of 12.4 to 37.7 mV over the five corners (19.9 mV at tt_3v3_27, 37.7 mV at ss_3v0_125, from the IDLE point of the reset deck with both saved, runs of 2026-12-22), adds to every code's output. The range and the steps are those of HOLD, so the table that calibration builds stays valid, and codes 0 and 255 stay inside the 100 mV of the calibration row (80.1 mV at most, code 255 at ss_3v0_125, as the sum of the two).

With mismatch (four samples at tt_3v3_27) the worst step is 0.103 to 0.171 LSB and the range 75.48 to 75.92 mV.

The bench solves 17 operating points (code 0, one more unit at each step up to code 255, codes 128 and 170, and the two calibration points) and builds every code from the units' shares, which it prints in a table in its log. It does not solve each of the 256 codes on its own. A DC sweep over the codes converged only through gmin stepping at every code, at 1 to 6 CPU-s a code, and where that failed ngspice returned the output of another code (Design failures, tac_dac). The post script fails if the sum of the units misses the direct points of codes 128 and 170 by more than 0.05 LSB. The settling figure is the worse of the full jump from code 0 to 255 and the MSB step from 127 to 128, each to 0.5 LSB of its final value. The state machine changes the code on the first clock of RESET, so the 50 ns of RESET bound it (row dac_settle).

Removing and restoring the fixed shift moves the output by about 0.6 V through the feedback network's 52 ns time constant. `make calsettle` (sweeps/calsettle.toml, outside CI) steps shift_off_lv at code 0 and measures the settling of outp - outn to 0.5 LSB (0.147 mV) of its level 1 us later. The calibration waits CAL_SETTLE_CLOCKS, 120 clocks (600 ns), after each change.

| Corner | Shift removed | Shift restored |
|---|---|---|
| tt_3v3_27 | 389 ns | 389 ns |
| ss_3v0_m40 | 470 ns | 487 ns |
| ss_3v0_125 | 488 ns | 472 ns |
| ff_3v6_m40 | 309 ns | 323 ns |
| ff_3v6_125 | 322 ns | 374 ns |

The table comes from `make calsettle` on the circuits of commit 6ccaa5d, 2026-12-21.

### Range with dither

The dither adds up to 37.5 mV either way, and the results stay inside the ADC's +/-600 mV only over part of the interval range. The model bench gives, per corner, the interval range over which the model's transfer plus every code's dither stays inside +/-600 mV, on its grid of 0.1 ns (dither_low_ns and dither_high_ns). The shortest interval that converts is the lower end wherever the dithered results stay inside there.

| Corner | Dithered results inside +/-600 mV | Model gain (mV/ns) | Model pedestal (mV) |
|---|---|---|---|
| tt_3v3_27 | 0.5 to 19.4 ns | 59.37 | -591.8 |
| ss_3v0_m40 | 1.6 to 20.0 ns | 54.06 | -641.0 |
| ss_3v0_125 | 1.6 to 20.0 ns | 53.86 | -644.3 |
| ff_3v6_m40 | 0.4 to 16.6 ns | 65.92 | -534.8 |
| ff_3v6_125 | 0.5 to 16.8 ns | 65.93 | -542.0 |

The table comes from the model bench in the clean-clone `.ci/run` of fc85b03.

At the slow corners the held result at short intervals already lies below -600 mV without dither, and at the fast corners, where the gain is near 66 mV/ns, the result passes +600 mV before 20 ns, because the fixed shift is a current through rppd while the gain is a current into cap_cmim, and the two do not track. Centring the output span on vcm at every corner would need a shift that tracks the capacitors, for example a charge shift in the integrators, and is not built.

## Layout of the conversion stage

tac_integrator is drawn by `make core`, which runs layout/tac_integrator.tcl in Magic with the kit's device generators and straight metal, and writes build/core/tac_integrator.gds. The cell measures 287 by 377 um (108,220 um2).

The two OTAs are interdigitated. Every OTA device (tail, input pair, folding sources, cascodes and mirror) is drawn in two halves, and each OTA row holds two or three of these devices of both OTAs in common-centroid order. The left half of a row runs from its end to its centre, and the right half repeats it in reverse (n_m3 p_m3 p_m4 n_m4, then n_m4 p_m4 p_m3 n_m3 in the folding-source row), so every device of both OTAs has its centroid on the row's centre line and a gradient or a thermal step moves both sides alike. The OTA that takes the outer places alternates from row to row, and the wiring bars of each routing channel keep the two OTAs' nets apart with the shared nets between them. The wiring capacitance of each internal OTA node is then within 4.4 fF of its twin's, and no two internal nodes of different OTAs couple by more than 5.4 fF. The bias devices sit at the ends of the folding-source and mirror-cascode rows. The steering switches and the dump follower sit below the OTAs, mirrored between the two sides. The twelve capacitor units of intp and intn form a 2 by 6 checkerboard with a ring of 20 dummy units whose plates are tied to vssa. Each side's reset switch and its dummies sit above the array's outer corner on that side, with the 1 pF dump capacitor between the two. Every MOS has its own guard ring, and every port is labelled on metal in the top cell. Top plates leave the array on TopMetal1 and TopMetal2, bottom plates on Metal5 and Metal4.

The layout passes the kit's KLayout DRC deck with no error and matches the schematic in LVS (Magic and netgen), with 2,015 fF of extracted wiring capacitance in 292 capacitors (the extraction of `signoff run signoff/tac_core.toml` on 2026-12-21, on the interdigitated layout). `make extract` writes the extraction to build/extracted/tac_integrator.spice. Magic lists every finger of a MOS as a device of its own, so `make extract` also writes a copy with the fingers of each device merged back into one device with ng fingers and summed junction areas, which is how the kit's model takes a multi-finger device. The benches simulate that copy. It takes about 40% less CPU time, and the reset bench at tt_3v3_27 gives figures within 0.01 ns and 0.004 mV of the finger-by-finger netlist (runs of 2026-12-20). A planted slip that joins one capacitor unit to the other side (tests/faults/core_cap_crossed.patch) fails LVS.

![Layout of tac_integrator](plots/tac_integrator_layout.png)

## Mismatch

The inl bench runs four fixed-seed mismatch samples at tt_3v3_27 in every sign-off. The pedestal is the best-fit line's value at 0 ns. These figures come from the `.ci/run` of 44d7303. The samples draw other values than in earlier runs, because the interdigitated core splits each OTA device into halves of its own.

| Run | Gain (mV/ns) | INL (% FS) | Pedestal (mV) |
|---|---|---|---|
| Nominal | 59.36 | 0.031 | -593.9 |
| Sample 1 | 59.83 | 0.028 | -580.2 |
| Sample 2 | 59.49 | 0.031 | -609.6 |
| Sample 3 | 59.62 | 0.030 | -580.6 |
| Sample 4 | 59.01 | 0.030 | -568.2 |

The gain moves by 1.4% over the samples, while the pedestal moves by 41 mV, about 0.7 ns of full scale, so a system that needs an absolute time must calibrate the pedestal of each macro. In the 20 ns conversion at vdda 3.0 V on the fast corners no sample trips the over-range comparator, and intp stays 68.7 to 87.6 mV below vth (82.6 and 85.4 mV nominal at ff_3v6_125 and ff_3v6_m40).

## Shortest converting interval

`make shortest` converts 1 and 3 ns for a reference line, then intervals from 0 to 0.8 ns, at each corner. An interval converts when its stop edge sets the stop latch within 5 ns and no over-range follows, and its error is the held result's distance from the reference line. These runs were made with the deck of `make shortest` on the circuits of cc22793 on 2026-12-20, and they were not repeated on 44d7303. The capture latches and their drivers have not changed since, and the model bench's search on tac_ctrl alone gives the same shortest intervals (0.31 to 0.62 ns) in the `.ci/run` of 44d7303.

| Corner | Shortest converting interval | Error there | Error 0.1 ns longer | Longest that aborts |
|---|---|---|---|---|
| tt_3v3_27 | 0.4 ns | -0.75 mV | -0.09 mV | 0.3 ns |
| ss_3v0_m40 | 0.5 ns | -0.87 mV | -0.19 mV | 0.4 ns |
| ss_3v0_125 | 0.6 ns | +0.71 mV | -0.27 mV | 0.5 ns |
| ff_3v6_m40 | 0.3 ns | -1.77 mV | +0.21 mV | 0.2 ns |
| ff_3v6_125 | 0.4 ns | -0.86 mV | +0.14 mV | 0.3 ns |

Every interval at or below the one listed as aborting, 0 ns included, ends as an over-range abort.

## Arm-to-start setup

arm reaches the start latch's data through a level shifter and a gate, so a start edge that comes too soon after arm rises is missed, or the latch resolves late and the result reads low. ready therefore rises one clock (5 ns) after arm.

`make armsetup` (sweeps/armsetup.toml, not in CI) starts from the IDLE operating point and drives clr and arm as the state machine does, with arm low during each 50 ns clr pulse and rising one clock after it. Each 5 ns conversion starts a set delay after arm crosses half of vddd at its pin, and its result 30 ns after the stop is compared with the same interval started 100 ns after arm. A delay converts when the stop edge ends the conversion with no over-range and the result lies within 0.1 mV of that reference. The setup is the shortest delay from which every longer delay of the sweep converts. These runs were made with the deck of `make armsetup` on the extracted core, with the circuits of e5962d8, on 2026-12-21.

| Corner | 0 ns | 0.2 ns | 0.5 ns | 1 ns | 2 ns | 3 ns | 5 ns | Setup |
|---|---|---|---|---|---|---|---|---|
| tt_3v3_27 | missed | -1.635 mV | -0.095 mV | -0.011 mV | -0.021 mV | -0.021 mV | -0.006 mV | 0.5 ns |
| ss_3v0_m40 | missed | missed | -0.031 mV | -0.053 mV | -0.014 mV | -0.013 mV | -0.013 mV | 0.5 ns |
| ss_3v0_125 | missed | missed | missed | -0.056 mV | -0.002 mV | +0.002 mV | -0.002 mV | 1.0 ns |
| ff_3v6_m40 | -0.086 mV | -0.052 mV | -0.155 mV | -0.004 mV | +0.022 mV | -0.032 mV | +0.001 mV | 1.0 ns |
| ff_3v6_125 | missed | missed | -0.045 mV | -0.047 mV | -0.035 mV | -0.026 mV | -0.046 mV | 0.5 ns |

The two references of each run agree within 0.028 mV. At tt_3v3_27 the start 0.2 ns after arm sets the latch 27 ps later than the others, which is the 1.6 mV it reads low. At ff_3v6_m40 the latch takes even a start at 0 ns, but a start 0.5 ns after arm reads 0.16 mV low, so the setup there is 1.0 ns. The delays are sampled at the steps of the table, so the setup is known only to that resolution. One clock covers the longest setup, 1.0 ns, with 4 ns to spare, and a start 5 ns after arm, on the rising edge of ready, reads within 0.05 mV of the reference at every corner.

## Crossed corners

`make crossed` runs each block's shortest bench once at the crossings of the specification's ranges that the locked corners leave out, and judges them by the same rows (sweeps/crossed.toml, not in CI). The run of 2026-12-20 on commit c30390a (the circuits of cc22793, with the extracted core) took 714 s with seven simulations at a time, and every row is met at every crossing. It has not been repeated since the interdigitated core, the boost gate without vddd, the longer RESET after an abort, the benches abort, pd_novddd and rx from operating points, the mirror's cascode neutralisers and the input networks' 30 fF, so the table covers none of these.

| Crossing | Process | vdda | Temperature | Passives and HBT | vddd |
|---|---|---|---|---|---|
| sf_3v3_27 | sf | 3.3 V | 27 C | typical | 1.2 V |
| fs_3v3_27 | fs | 3.3 V | 27 C | typical | 1.2 V |
| ff_3v0_125 | ff | 3.0 V | 125 C | fast (bcs) | 1.08 V |
| ss_bcs_3v6_m40 | ss | 3.6 V | -40 C | fast (bcs) | 1.32 V |
| ff_wcs_3v0_125 | ff | 3.0 V | 125 C | slow (wcs) | 1.08 V |

| Figure (limit) | sf_3v3_27 | fs_3v3_27 | ff_3v0_125 | ss_bcs_3v6_m40 | ff_wcs_3v0_125 |
|---|---|---|---|---|---|
| Gain (48 to 72 mV/ns) | 59.43 | 59.43 | 65.95 | 66.03 | 53.99 |
| INL (0.1% FS) | 0.028 | 0.030 | 0.041 | 0.038 | 0.029 |
| Pedestal (mV) | -591.5 | -595.2 | -538.4 | -533.0 | -657.4 |
| Reset settling after a 300 ns hold (40 ns) | 25.5 | 26.1 | 28.4 | 24.0 | 26.9 |
| Reset overshoot after a 300 ns hold (2 mV) | 0.13 | 0.15 | 1.16 | 0.06 | 0.19 |
| Trips in 20 ns (0) | 0 | 0 | 0 | 0, and 0 at 3.0 V | 0 |
| Least distance of intp below vth (mV) | 224.5 | 226.4 | 83.3 | 236.8, and 83.8 at 3.0 V | 201.4 |
| Wake-up gain error (1%) | 0.010 | 0.012 | 0.009 | 0.006 | 0.081 |
| Power-down current (5 uA) | 0.023 | 0.021 | 0.28 | 0.016 | 0.29 |
| Largest npn13G2 Vce (1.5 V) | 0.88 | 0.88 | 0.67 | 0.91 | 0.80 |
| Phase margin, integrator (60 deg) | 74.4 | 73.6 | 74.4 | 73.8 | 74.3 |
| Phase margin, buffer (60 deg) | 72.9 | 72.6 | 67.5 | 70.6 | 71.7 |
| Phase margin, common-mode loop (60 deg) | 70.5 | 70.9 | 70.7 | 70.2 | 71.8 |

The reset rows above predate the neutralisers and the input networks' 30 fF. The reset bench alone was run again at every crossing on the circuits of df4789a on 2026-12-22, with the seven crossings of supply and temperature with typical, slow and fast MOS that the locked corners leave out (tt at 3.0 and 3.6 V, -40 and 125 C; ss at 3.6 V, -40 and 125 C; ff at 3.0 V, -40 C), and met both rows at each, cleared 40 ns after the stop edge and after a 300 ns hold: 25.1 to 30.7 ns (ss_3v6_125) and at most 1.22 mV (ff_3v0_125). The other benches have not been run at the seven new crossings.

An earlier run of the same sweep, before the IDLE benches' node shunt was lowered from 1 TOhm to 10 GOhm, could not solve the IDLE operating point of inl, reset and fullscale at sf_3v3_27 (iref at nan). With the 10 GOhm shunt every crossing solves.

## Changes from the 5 V reference

The reference design integrates on a 5 V process around a 1.9 V bandgap level with 1 V per side. On 3.3 V sg13_hv MOS the headroom is halved, so the integrator swings 0.6 V per side around vdda/2 and the full scale is 1.2 V differential. The two buffer halves take complementary input pairs, because intp rises and intn falls and one pair type would clip at vdda 3.0 V. The npn13G2 stands only about 1.6 V from collector to emitter, so each receiver's collectors are cascoded by 3.3 V nMOS, whose gate bias follows Vbe and holds every Vce near 1 V in both input states and in power-down. The logic moves to 1.2 V standard cells behind level shifters, while the start and stop latches stay at 3.3 V, so that no logic supply noise enters the timing path. The macro has no bandgap of its own, so the over-range threshold is a ratio of vdda. The ratio is 0.25 and not the planned 0.227, because at vdda 3.0 V with the capacitors 10% low a full-scale conversion would otherwise abort. The co-integrated dithering DAC of the reference returns, scaled to the 1.2 V range: 75 mV from code 0 to 255, 1/16 of full scale, through a resistor in each buffer half's feedback path (Dithering DAC).
