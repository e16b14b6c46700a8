# ginger-ramp datasheet

ginger-ramp converts the interval between a start edge and a stop edge into a differential voltage of 60 mV/ns, 1.2 V at the 20 ns full scale, centred on the ADC's common mode. It is a hard macro on IHP SG13G2 with its analog circuit on 3.3 V sg13_hv MOS and npn13G2 and its state machine on 1.2 V logic. This datasheet describes the first whole circuit, which is simulated as schematics with junction areas and estimated wire loads. No block is drawn yet.

## Operation

You enable the macro with en. The state machine leaves OFF for WAKE, where the mirror's gate lines are precharged by the boost replica for 400 ns and every latch is held clear, and reaches IDLE 800 ns after en. One clock after clr falls, arm and ready rise. A start edge then opens the reset switches of both integrators through the 3.3 V start latch, so integration begins on the analog edge, not on a clock. A stop edge steers both conversion currents and their replicas into the dumps, and strobe rises 4 clocks after the synchronised stop is seen, at least 25 ns after the stop edge. strobe stays high until you assert reset_tac, after which clr is held for 10 clocks (50 ns) and IDLE follows.

An unstopped start runs intp into the over-range threshold at vref + 0.25 vdda (about 27 ns at the typical corner). The comparator forces the stop within about 2.5 ns, the state machine aborts to RESET and overrange pulses for one clock, with no strobe. If the comparator never trips, the state machine aborts after 12 clocks in CONVERSION. A stop before a start, a second start and any edge outside IDLE and CONVERSION are ignored.

The stop latch sets only once the start latch has risen, so a stop edge that follows the start by less than the latch delay is ignored and the conversion ends as an over-range abort. A 0 ns interval always reads as an over-range. The shortest interval that converts is 0.4 ns at the typical corner and 0.6 ns at ss_3v0_125. Close to that limit the stop latch resolves late, so the result can read high, by up to 13.6 mV (about 0.2 ns) at ff_3v6_m40. The README lists the sweep at each corner. en low returns the macro to OFF from any state.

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
| tac_ctrl | Rising-edge flip-flops with dominant clear for start and stop, over-range gating after start, matched switch drivers, 1.2 to 3.3 V level shifters and back, and a leakage detector that asserts pd and clr while vddd is absent |
| tac_mirror | Cascoded 12:1 mirror from the 20 uA reference for i_p and i_n, switched replicas, five 20 uA bias sinks, filtered gate lines (24 pF in all) with boost precharge, and one gated rppd divider for vref = vdda/2 and vth = 0.75 vdda |
| tac_integrator | Two identical nMOS-input folded-cascode OTAs, each with 8 pF of cap_cmim and an nMOS reset switch with half-size dummies, and the steering of all four currents between the virtual grounds, the outputs and the dumps |
| tac_orcomp | nMOS-input comparator with cross-coupled loads for 13 mV of hysteresis, intp against vth |
| tac_buffer | Two class-AB followers with rppd feedback, nMOS input on intp and pMOS input on intn, a fixed shift on the + side, a common-mode loop to vcm, and a matching R_F and C_F network ahead of each non-inverting input |

## Changes from the 5 V reference

The reference design integrates on a 5 V process around a 1.9 V bandgap level with 1 V per side. On 3.3 V sg13_hv MOS the headroom is halved, so the integrator swings 0.6 V per side around vdda/2 and the full scale is 1.2 V differential. The two buffer halves take complementary input pairs, because intp rises and intn falls and one pair type would clip at vdda 3.0 V. The npn13G2 stands only about 1.6 V from collector to emitter, so each receiver's collectors are cascoded by 3.3 V nMOS, whose gate bias follows Vbe and holds every Vce near 1 V in both input states and in power-down. The logic moves to 1.2 V standard cells behind level shifters, while the start and stop latches stay at 3.3 V, so that no logic supply noise enters the timing path. The macro has no bandgap of its own, so the over-range threshold is a ratio of vdda. The ratio is 0.25 and not the planned 0.227, because at vdda 3.0 V with the capacitors 10% low a full-scale conversion would otherwise abort. The co-integrated dithering DAC of the reference is left for later work.

## Results

The results at every corner, with the state of each row, are in the README's table and in `signoff/pending`. The plots below were made by `make plots` (scripts/plots.py) from the typical-corner runs of tb, inl and reset in the `.ci/run` of commit ab49f40 on 2026-12-20.

![Whole-circuit sequence](plots/tb_tt.png)

![Linearity](plots/inl_tt.png)

![Reset from full scale](plots/reset_tt.png)
