# ginger-ramp

ginger-ramp is a time-to-amplitude converter (TAC) hard macro on IHP SG13G2 for an automotive LiDAR receiver. A start edge and a stop edge become a differential voltage of 60 mV/ns, 1.2 V at the 20 ns full scale, which an external 10-bit ADC samples. It follows the SiGe BiCMOS TAC of Acconcia et al., "A 1.9 ps-rms Precision Time-to-Amplitude Converter With 782 fs LSB and 0.79%-rms DNL" (IEEE Transactions on Instrumentation and Measurement, 2023, Section III): two conversion currents from one reference integrate on two cap_cmim capacitors, each around its own single-ended folded-cascode OTA, so that no common-mode loop has to recover when the charged capacitors are shorted at reset. The analog circuit runs on 3.3 V sg13_hv MOS and npn13G2, and a SystemVerilog state machine at 1.2 V sequences it. The macro is duty-cycled between laser frames, so it wakes from power-down to a valid conversion within 1 us.

```
 start_p/n --> tac_rx --+                                       +--> tac_orcomp --ovr--+
                        +--> tac_ctrl --st,sp--> tac_integrator -+ intp, intn           |
 stop_p/n  --> tac_rx --+      ^  |                 ^   ^        +--> tac_buffer --> outp, outn (ADC)
                               |  +--ovr (forced stop) <-----------------------------+     ^ vcm
 iref 20 uA --> tac_mirror --i_p, i_n, replicas, bias, vref, vth --> every block
 1.2 V logic: tac_fsm (clk, rst_n, en, reset_tac, strobe, ready, overrange)
              <--> tac_ctrl level shifters (arm, clr, pd, boost / started, stopped, ovr_lv)
```

## Results

Every figure below is from the schematic (transistors with junction areas and estimated wire loads), simulated in ngspice 45 by `.ci/run` (`signoff run signoff/tac.toml`) in a fresh clone of commit ab49f40 on 2026-12-20. The worst corner is named for each row. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis. Rows not met are listed in `signoff/pending` with their reasons.

| Row | Bench | Limit | Typical | Worst (corner) | State |
|---|---|---|---|---|---|
| Whole-circuit gain | tb | 48 to 72 mV/ns | 59.8 mV/ns | 54.1 (ss_3v0_125) to 66.5 (ff_3v6_m40) | met |
| Valid conversions flagged | tb | 3 | 3 | 3 at every corner | met |
| Over-range aborts | tb | 1 | 1 | 1 at every corner | met |
| Active power | tb | 26 mW | 19.0 mW | | met |
| Conversion gain | inl | 48 to 72 mV/ns | 59.8 mV/ns | 54.2 (ss_3v0_125) to 66.4 (ff_3v6_m40) | met |
| Conversion gain, 4 mismatch samples | inl | 48 to 72 mV/ns | 59.7 to 59.9 mV/ns | | met |
| Integral nonlinearity | inl | 0.1% FS | 0.025% FS | 0.035% FS (ff_3v6_125) | met |
| Jitter at 19 ns (estimate) | noise | 8 ps | 6.11 ps | 7.27 ps (ss_3v0_125) | met |
| Jitter at 19 ns, stretch | noise | 4 ps | 6.11 ps | | missed (stretch) |
| Reset settling to 1 mV | reset | 40 ns | 24.0 ns | 29.0 ns (ss_3v0_125) | met |
| Reset overshoot | reset | 2 mV | 0 mV | 2.42 mV (ff_3v6_125) | open |
| Wake-up gain error at 1 us | wake | 1% | 0.019% | 0.23% (ss_3v0_m40) | met |
| Power-down current on vdda | pd | 5 uA | | 0.39 uA (ff_3v6_125) | met |
| Largest npn13G2 Vce | rx | 1.5 V | 0.88 V | 1.01 V (ss_3v0_m40) | met |
| Phase margin, integrator | stab | 60 deg | 71.9 deg | 70.5 deg (ss_3v0_m40) | met |
| Phase margin, buffer | stab | 60 deg | 72.8 deg | 65.4 deg (ff_3v6_125) | met |
| Phase margin, common-mode loop | stab | 60 deg | 67.8 deg | 65.8 deg (ff_3v6_m40) | met |
| No trip in a 20 ns conversion at 3.0 V, fast capacitors | fullscale | 0 | | 0 at ff_3v6_m40 and ff_3v6_125 | met |

The jitter estimate at the typical corner splits into 5.99 ps from the hold noise (358 uV rms at the output), 1.16 ps from the conversion currents and 0.22 ps from each receiver. Active power reaches 23.5 mW at ff_3v6_m40, where the limit does not apply. The model, logic bench and place-and-route rows are not built yet.

### Mismatch

The rows inl_mismatch and fullscale_mismatch were added after that run. Their figures come from `signoff sim` with `--samples 4` on 2026-12-20, on the circuits of 9392e1c with the benches that start from the IDLE point. The pedestal is the best-fit line's value at 0 ns.

| Run | Gain (mV/ns) | INL (% FS) | Pedestal (mV) |
|---|---|---|---|
| tt_3v3_27, nominal | 59.71 | 0.026 | -595.1 |
| tt_3v3_27, sample 1 | 59.71 | 0.023 | -591.7 |
| tt_3v3_27, sample 2 | 59.91 | 0.023 | -580.8 |
| tt_3v3_27, sample 3 | 59.72 | 0.032 | -560.3 |
| tt_3v3_27, sample 4 | 59.68 | 0.029 | -618.5 |

The gain moves by 0.4% over the samples, while the pedestal moves by 58 mV, about 1 ns of full scale. In the 20 ns conversion at 3.0 V on the fast corners no sample trips. intp stays 62.8 to 81.6 mV below vth at ff_3v6_m40 (76.5 mV nominal) and 67.8 to 81.8 mV at ff_3v6_125 (77.6 mV nominal).

### Shortest converting interval

`make shortest` converts 1 and 3 ns for a reference line, then intervals from 0 to 0.8 ns, at each corner. An interval converts when its stop edge sets the stop latch within 5 ns and no over-range follows. The error is the held result's distance from the reference line. Runs of 2026-12-20 with the whole sweep. The runs at the ss corners and ff_3v6_125 used the 1 TOhm node shunt, and those at tt_3v3_27 and ff_3v6_m40 the 10 GOhm one that benches/idle.inc now carries. Earlier runs at those two corners with the 1 TOhm shunt gave the same shortest intervals, with errors within 0.1 mV of these.

| Corner | Shortest converting interval | Error there | Error 0.1 ns longer | Longest that aborts |
|---|---|---|---|---|
| tt_3v3_27 | 0.4 ns | +3.89 mV | -0.36 mV | 0.3 ns |
| ss_3v0_m40 | 0.5 ns | -1.46 mV | -0.77 mV | 0.4 ns |
| ss_3v0_125 | 0.6 ns | +1.03 mV | -0.75 mV | 0.5 ns |
| ff_3v6_m40 | 0.3 ns | +13.6 mV | +0.41 mV | 0.2 ns |
| ff_3v6_125 | 0.4 ns | +9.67 mV | +0.22 mV | 0.3 ns |

Every interval at or below the last one listed as aborting, 0 ns included, ends as an over-range abort.

### Crossed corners

`make crossed` runs each block's shortest bench once at the crossings of the specification's ranges that the locked corners leave out, and judges them by the same rows (`sweeps/crossed.toml`). The run of 2026-12-20 on commit 4648bab took 29 minutes with two simulations at a time. At sf_3v3_27 the IDLE operating point of inl, reset and fullscale failed in that run, with iref at nan. Those three benches were run again at sf_3v3_27 with the 10 GOhm node shunt that benches/idle.inc now carries, and the other crossings' figures of them come from the 1 TOhm shunt of the first run.

| Crossing | Process | vdda | Temperature | Passives and HBT | vddd |
|---|---|---|---|---|---|
| sf_3v3_27 | sf | 3.3 V | 27 C | typical | 1.2 V |
| fs_3v3_27 | fs | 3.3 V | 27 C | typical | 1.2 V |
| ff_3v0_125 | ff | 3.0 V | 125 C | fast (bcs) | 1.08 V |
| ss_bcs_3v6_m40 | ss | 3.6 V | -40 C | fast (bcs) | 1.32 V |
| ff_wcs_3v0_125 | ff | 3.0 V | 125 C | slow (wcs) | 1.08 V |

| Figure (limit) | sf_3v3_27 | fs_3v3_27 | ff_3v0_125 | ss_bcs_3v6_m40 | ff_wcs_3v0_125 |
|---|---|---|---|---|---|
| Gain (48 to 72 mV/ns) | 59.71 | 59.72 | 66.30 | 66.38 | 54.23 |
| INL (0.1% FS) | 0.024 | 0.027 | 0.038 | 0.031 | 0.027 |
| Pedestal (mV) | -593.4 | -596.9 | -531.4 | -567.7 | -624.5 |
| Reset settling (40 ns) | 23.9 | 24.3 | 27.8 | 22.7 | 24.5 |
| Reset overshoot (2 mV) | 0.003 | 0.006 | 1.98 | 0.012 | 0.23 |
| Trips in 20 ns (0) | 0 (0 at 3.0 V) | 0 | 0 | 0 (0 at 3.0 V) | 0 |
| Least distance of intp below vth (mV) | 216.6 (138.2 at 3.0 V) | 220.3 | 77.6 | 224.8 (70.6 at 3.0 V) | 198.1 |
| Wake-up gain error (1%) | 0.017 | 0.017 | 0.001 | 0.009 | 0.047 |
| Power-down current (5 uA) | 0.023 | 0.021 | 0.28 | 0.015 | 0.28 |
| Largest npn13G2 Vce (1.5 V) | 0.88 | 0.88 | 0.67 | 0.91 | 0.80 |
| Phase margin, integrator (60 deg) | 72.1 | 71.5 | 72.3 | 71.8 | 72.2 |
| Phase margin, buffer (60 deg) | 72.6 | 72.6 | 65.7 | 70.5 | 70.1 |
| Phase margin, common-mode loop (60 deg) | 67.6 | 68.0 | 67.8 | 67.3 | 68.8 |

With those reruns every row is met at every crossing. The reset overshoot at ff_3v0_125 (1.98 mV) lies close to its 2 mV limit, as at ff_3v6_125 among the locked corners.

## Run time

Every transient bench except tb and wake starts from the IDLE operating point (benches/idle.inc) in place of 1 to 2 us of wake-up. Its post script fails unless started, stopped and ovr_lv are low before the first edge, because the capture latches can settle set while the log still reports a converged point. The operating point itself costs about 21 s of CPU time at the typical corner, in dynamic gmin stepping. inl converts its ten intervals 92 ns apart (sample 30 ns after stop, clr from 32 to 82 ns, next start 10 ns after clr falls), and the 20 ns trip case runs alone in the short fullscale bench.

The table gives the CPU time (user plus system) of one run of each bench at tt_3v3_27, measured with `/usr/bin/time -v` around `signoff sim signoff/tac.toml BENCH --corner tt_3v3_27 --samples 0 -j 1` on 2026-12-20, with the machine loaded by about eight other simulations. The earlier inl figure is for the bench that still spent the wake-up (commit 5fafc25), measured the same way on the same day, and the earlier reset figure is for the run with its 3.0 V variant (commit 9392e1c). The earlier figures of the unchanged benches were measured on commit 0abd407 with fewer simulations beside them.

| Bench | Runs in a sign-off | CPU time for one run | Earlier |
|---|---|---|---|
| tb | 5 | 412 s | 5.6 min |
| inl | 9 (five corners, four mismatch samples) | 301 s (228 s in a later run beside fewer simulations), 265 s mean with the four samples | 368 s |
| reset | 5 | 87 s (95 s in a later run) | 169 s for the run and its 3.0 V variant |
| fullscale | 10 (two ff corners at 3.0 V, four mismatch samples at each) | 47 s (63 s at ff_3v6_m40) | new |
| wake | 5 | 199 s | 3.0 min |
| noise | 2 | 109 s | 1.5 min |
| stab | 5 | 90 s | 1.4 min |
| rx | 5, and 5 more for the planted receiver fault | 63 s | 1.1 min |
| pd | 1 | 25 s | 0.4 min |

Summed over the runs of a sign-off, these figures give about 129 CPU-minutes for signoff/tac.toml, where the wake-up inl and the reset bench's 3.0 V variant gave about 138. The eight mismatch runs of fullscale take 7 of the minutes saved. Most of the CPU time of inl goes into its edges, not its quiet stretches. Its ten conversions take about 8,300 time points, where the wake-up version took 13,900, of which 4,600 were in the wake-up. `make test` starts every configuration in `signoff/` at once. The time of a clean-clone `.ci/run` with these benches has not been measured.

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
| strobe, ready, overrange | output | 1.2 V | Valid result in hold, armed, last conversion aborted |

## Set-up

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy, and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. On a fresh machine, install the rest with:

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
| `make stab`, `make wake`, `make noise` | Stability, wake-up and noise benches (also `inl`, `reset`, `fullscale`, `pd`, `rx`) at `CORNER` |
| `make test` | Unit tests and sign-off of every configuration |
| `make core` | Draws the conversion stage with Magic into `build/core/tac_integrator.gds` |
| `make extract` | Extracts the drawn conversion stage into `build/extracted/tac_integrator.spice` |
| `make core-plot` | Draws `doc/plots/tac_integrator_layout.png` from the built GDS with KLayout |
| `make shortest` | Shortest converting interval at the five corners, from `sweeps/shortest.toml` (not in CI) |
| `make crossed` | Each block's shortest bench at the crossed corners of `sweeps/crossed.toml`, judged by the same rows (not in CI) |
| `make model`, `make pnr` | Not built yet; each says so and exits non-zero |

Corners are tt_3v3_27, ss_3v0_m40, ss_3v0_125, ff_3v6_m40 and ff_3v6_125 (process, vdda, temperature). Slow corners take the slow passives and HBT, fast corners the fast ones.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One SPICE subcircuit file per block, and `tac_top.sp`, which joins them |
| logic/ | The state machine and its d_cosim wrapper |
| benches/ | ngspice decks, their shared harness and the measurement scripts |
| signoff/ | The sign-off configuration, the locked limits and the pending list |
| sweeps/ | Configurations and decks of the sweeps that CI does not run |
| tests/ | Unit tests of the measurements and their input cases |
| doc/ | Design review, design failures and the datasheet |
