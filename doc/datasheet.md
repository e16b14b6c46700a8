# ginger-ramp datasheet

ginger-ramp converts the interval between a start edge and a stop edge into a differential voltage of 60 mV/ns, 1.2 V at the 20 ns full scale, centred on the ADC's common mode. It is a hard macro on IHP SG13G2 with its analog circuit on 3.3 V sg13_hv MOS and npn13G2 and its state machine on 1.2 V logic. The conversion stage (tac_integrator) is drawn, and every bench simulates its extracted layout with capacitance only. The other five blocks are simulated as schematics with junction areas and estimated wire loads.

## Operation

You enable the macro with en. The state machine leaves OFF for WAKE, where the mirror's gate lines are precharged by the boost replica for 400 ns and every latch is held clear, and reaches IDLE 800 ns after en. One clock after clr falls, arm and ready rise. A start edge then opens the reset switches of both integrators through the 3.3 V start latch, so integration begins on the analog edge, not on a clock. A stop edge steers both conversion currents and their replicas into the dumps, and strobe rises 4 clocks after the synchronised stop is seen, at least 25 ns after the stop edge. strobe stays high until you assert reset_tac, after which clr is held for 10 clocks (50 ns) and IDLE follows.

An unstopped start runs intp into the over-range threshold at vref + 0.25 vdda (about 27 ns at the typical corner). The comparator forces the stop within about 2.5 ns, the state machine aborts to RESET and overrange pulses for one clock, with no strobe. If the comparator never trips, the state machine aborts after 12 clocks in CONVERSION. A stop before a start, a second start and any edge outside IDLE and CONVERSION are ignored. The start latch holds once set and only clr clears it, and the stop latch takes the start latch's output as its data, so a second start or stop edge in CONVERSION or HOLD leaves the result as it is.

The stop latch sets only once the start latch has risen, so a stop edge that follows the start by less than the latch delay is missed and the conversion ends as an over-range abort. A 0 ns interval always reads as an over-range. The shortest interval that converts is 0.4 ns at the typical corner and 0.6 ns at ss_3v0_125 (table below). Close to that limit the stop latch resolves late, and the result then reads up to 1.8 mV (0.03 ns) away from the line. en low returns the macro to OFF from any state.

## Timing

| Quantity | Value |
|---|---|
| Clock | 200 MHz |
| Enable to IDLE | 800 ns (160 clocks), boost for the first 400 ns |
| arm after clr falls | 1 clock |
| strobe after the synchronised stop | 4 clocks |
| RESET | 10 clocks (50 ns) |
| CONVERSION timeout | 12 clocks |
| Shortest converting interval | 0.6 ns (ss_3v0_125), 0.4 ns typical |
| Dead time | about 120 ns plus the ADC's hold time |

## Blocks

| Cell | Circuit |
|---|---|
| tac_rx | npn13G2 pair on a 400 uA nMOS tail, collectors cascoded by sg13_hv nMOS whose gate sits at Vgs + Vbe + 0.5 V, folded by pMOS diodes into a push-pull CMOS output |
| tac_ctrl | Rising-edge flip-flops with dominant clear for start and stop (the start flip-flop holds once set, the stop flip-flop takes its data from the start flip-flop), over-range gating after start, matched switch drivers, 1.2 to 3.3 V level shifters and back, and a leakage detector that asserts pd and clr while vddd is absent |
| tac_mirror | Cascoded 12:1 mirror from the 20 uA reference for i_p and i_n, switched replicas, five 20 uA bias sinks, filtered gate lines (24 pF in all) with boost precharge, and one gated rppd divider for vref = vdda/2 and vth = 0.75 vdda |
| tac_integrator | Two identical nMOS-input folded-cascode OTAs, each with 8 pF of cap_cmim (six 29.8 um units) and an nMOS reset switch with half-size dummies, and the steering of all four currents between the virtual grounds, the outputs and the dumps. Drawn, see below |
| tac_orcomp | nMOS-input comparator with cross-coupled loads for 13 mV of hysteresis, intp against vth |
| tac_buffer | Two class-AB followers with rppd feedback, nMOS input on intp and pMOS input on intn, a fixed shift on the + side, a common-mode loop to vcm that drives 15 shift units in each half, and a matching R_F and C_F network ahead of each non-inverting input |

## Layout of the conversion stage

tac_integrator is drawn by `make core`, which runs layout/tac_integrator.tcl in Magic with the kit's device generators and straight metal, and writes build/core/tac_integrator.gds. The cell measures 287 by 377 um (108,220 um2).

The two OTAs sit side by side in mirror image, with their bias between them. Each differential pair, tail, folding source, cascode and mirror is split into halves placed in ABBA order. The steering switches and the dump follower sit below the OTAs, mirrored between the two sides. The twelve capacitor units of intp and intn form a 2 by 6 checkerboard with a ring of 20 dummy units whose plates are tied to vssa. Each side's reset switch and its dummies sit above the array's outer corner on that side, with the 1 pF dump capacitor between the two. Every MOS has its own guard ring, and every port is labelled on metal in the top cell. Top plates leave the array on TopMetal1 and TopMetal2, bottom plates on Metal5 and Metal4.

The layout passes the kit's KLayout DRC deck with no error and matches the schematic in LVS (Magic and netgen), with 1,877 fF of extracted wiring capacitance (`signoff run signoff/tac_core.toml`). `make extract` writes the extraction to build/extracted/tac_integrator.spice. Magic lists every finger of a MOS as a device of its own, so `make extract` also writes a copy with the fingers of each device merged back into one device with ng fingers and summed junction areas, which is how the kit's model takes a multi-finger device. The benches simulate that copy. It takes about 40% less CPU time, and the reset bench at tt_3v3_27 gives figures within 0.01 ns and 0.004 mV of the finger-by-finger netlist (runs of 2026-12-20).

![Layout of tac_integrator](plots/tac_integrator_layout.png)

## Changes from the 5 V reference

The reference design integrates on a 5 V process around a 1.9 V bandgap level with 1 V per side. On 3.3 V sg13_hv MOS the headroom is halved, so the integrator swings 0.6 V per side around vdda/2 and the full scale is 1.2 V differential. The two buffer halves take complementary input pairs, because intp rises and intn falls and one pair type would clip at vdda 3.0 V. The npn13G2 stands only about 1.6 V from collector to emitter, so each receiver's collectors are cascoded by 3.3 V nMOS, whose gate bias follows Vbe and holds every Vce near 1 V in both input states and in power-down. The logic moves to 1.2 V standard cells behind level shifters, while the start and stop latches stay at 3.3 V, so that no logic supply noise enters the timing path. The macro has no bandgap of its own, so the over-range threshold is a ratio of vdda. The ratio is 0.25 and not the planned 0.227, because at vdda 3.0 V with the capacitors 10% low a full-scale conversion would otherwise abort. The co-integrated dithering DAC of the reference is left for later work.

## Results

The results at every corner, with the state of each row, are in the README's table, from the clean-clone `.ci/run` of commit cc22793 on 2026-12-20, and what is not met is listed in `signoff/pending`. Every bench simulates the extracted conversion stage and the schematics of the other blocks. The plots below were made by `make plots` (scripts/plots.py) from the typical-corner runs of tb, inl and reset in that run.

![Whole-circuit sequence](plots/tb_tt.png)

![Linearity](plots/inl_tt.png)

![Reset from full scale](plots/reset_tt.png)

### Mismatch

The inl bench runs four fixed-seed mismatch samples at tt_3v3_27 in every sign-off. The pedestal is the best-fit line's value at 0 ns. These figures come from the same `.ci/run` of cc22793.

| Run | Gain (mV/ns) | INL (% FS) | Pedestal (mV) |
|---|---|---|---|
| Nominal | 59.43 | 0.029 | -593.4 |
| Sample 1 | 59.69 | 0.028 | -612.0 |
| Sample 2 | 59.45 | 0.028 | -602.0 |
| Sample 3 | 59.65 | 0.033 | -598.4 |
| Sample 4 | 59.30 | 0.028 | -591.1 |

The gain moves by 0.7% over the samples, while the pedestal moves by 21 mV, about 0.35 ns of full scale, so a system that needs an absolute time must calibrate the pedestal of each macro. In the 20 ns conversion at vdda 3.0 V on the fast corners no sample trips the over-range comparator, and intp stays 78.8 to 91.8 mV below vth (83.3 and 86.6 mV nominal at ff_3v6_125 and ff_3v6_m40).

### Shortest converting interval

`make shortest` converts 1 and 3 ns for a reference line, then intervals from 0 to 0.8 ns, at each corner. An interval converts when its stop edge sets the stop latch within 5 ns and no over-range follows, and its error is the held result's distance from the reference line. These runs were made with the deck of `make shortest` on the circuits of cc22793 on 2026-12-20.

| Corner | Shortest converting interval | Error there | Error 0.1 ns longer | Longest that aborts |
|---|---|---|---|---|
| tt_3v3_27 | 0.4 ns | -0.75 mV | -0.09 mV | 0.3 ns |
| ss_3v0_m40 | 0.5 ns | -0.87 mV | -0.19 mV | 0.4 ns |
| ss_3v0_125 | 0.6 ns | +0.71 mV | -0.27 mV | 0.5 ns |
| ff_3v6_m40 | 0.3 ns | -1.77 mV | +0.21 mV | 0.2 ns |
| ff_3v6_125 | 0.4 ns | -0.86 mV | +0.14 mV | 0.3 ns |

Every interval at or below the one listed as aborting, 0 ns included, ends as an over-range abort.

### Crossed corners

`make crossed` runs each block's shortest bench once at the crossings of the specification's ranges that the locked corners leave out, and judges them by the same rows (sweeps/crossed.toml, not in CI). The run of 2026-12-20 on commit c30390a (the circuits of cc22793, with the extracted core) took 714 s with seven simulations at a time, and every row is met at every crossing.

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
| Reset settling (40 ns) | 25.5 | 26.1 | 28.4 | 24.0 | 26.9 |
| Reset overshoot (2 mV) | 0.13 | 0.15 | 1.16 | 0.06 | 0.19 |
| Trips in 20 ns (0) | 0 | 0 | 0 | 0, and 0 at 3.0 V | 0 |
| Least distance of intp below vth (mV) | 224.5 | 226.4 | 83.3 | 236.8, and 83.8 at 3.0 V | 201.4 |
| Wake-up gain error (1%) | 0.010 | 0.012 | 0.009 | 0.006 | 0.081 |
| Power-down current (5 uA) | 0.023 | 0.021 | 0.28 | 0.016 | 0.29 |
| Largest npn13G2 Vce (1.5 V) | 0.88 | 0.88 | 0.67 | 0.91 | 0.80 |
| Phase margin, integrator (60 deg) | 74.4 | 73.6 | 74.4 | 73.8 | 74.3 |
| Phase margin, buffer (60 deg) | 72.9 | 72.6 | 67.5 | 70.6 | 71.7 |
| Phase margin, common-mode loop (60 deg) | 70.5 | 70.9 | 70.7 | 70.2 | 71.8 |

An earlier run of the same sweep, before the IDLE benches' node shunt was lowered from 1 TOhm to 10 GOhm, could not solve the IDLE operating point of inl, reset and fullscale at sf_3v3_27 (iref at nan). With the 10 GOhm shunt every crossing solves.
