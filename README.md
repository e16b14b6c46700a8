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

Every figure below comes from the clean-clone `.ci/run` of commit cc22793 on 2026-12-20 (`signoff run` of signoff/tac.toml and signoff/tac_core.toml), simulated in ngspice 45. Every bench simulates tac_integrator from its extracted layout (capacitance only, with the fingers of each device merged) and the other five blocks from their schematics with junction areas and estimated wire loads. signoff's table calls these rows "on the schematic" because five of the six blocks are schematics. The worst corner is named for each row. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis. Rows not met are listed in `signoff/pending` with their reasons.

| Row | Bench | Limit | Typical | Worst (corner) | State |
|---|---|---|---|---|---|
| Whole-circuit gain | tb | 48 to 72 mV/ns | 59.5 mV/ns | 53.9 (ss_3v0_125) to 66.1 (ff_3v6_m40) | met |
| Valid conversions flagged | tb | 3 | 3 | 3 at every corner | met |
| Over-range aborts | tb | 1 | 1 | 1 at every corner | met |
| Active power | tb | 26 mW | 19.0 mW | | met |
| Conversion gain | inl | 48 to 72 mV/ns | 59.4 mV/ns | 54.0 (ss_3v0_125) to 66.0 (ff_3v6_m40) | met |
| Conversion gain, 4 mismatch samples | inl | 48 to 72 mV/ns | 59.3 to 59.7 mV/ns | | met |
| Integral nonlinearity | inl | 0.1% FS | 0.029% FS | 0.045% FS (ff_3v6_125) | met |
| Integral nonlinearity, 4 mismatch samples (project row) | inl | 0.1% FS | 0.028 to 0.033% FS | | met |
| Jitter at 19 ns (estimate) | noise | 8 ps | 5.64 ps | 6.72 ps (ss_3v0_125) | met |
| Jitter at 19 ns, stretch | noise | 4 ps | 5.64 ps | | missed (stretch) |
| Reset settling to 1 mV | reset | 40 ns | 25.8 ns | 31.8 ns (ss_3v0_125) | met |
| Reset overshoot | reset | 2 mV | 0.14 mV | 1.42 mV (ff_3v6_125) | met |
| Integrator reset settling to 1 mV (tac_core.toml) | core | 40 ns | 15.1 ns | 17.7 ns (ss_3v0_125) | met |
| Wake-up gain error at 1 us | wake | 1% | 0.001% | 0.17% (ss_3v0_125) | met |
| Power-down current on vdda | pd | 5 uA | | 0.39 uA (ff_3v6_125) | met |
| Largest npn13G2 Vce | rx | 1.5 V | 0.88 V | 1.01 V (ss_3v0_m40) | met |
| Phase margin, integrator | stab | 60 deg | 74.1 deg | 73.1 deg (ss_3v0_m40) | met |
| Phase margin, buffer | stab | 60 deg | 72.8 deg | 67.3 deg (ff_3v6_125) | met |
| Phase margin, common-mode loop | stab | 60 deg | 70.7 deg | 68.7 deg (ff_3v6_m40) | met |
| Differential output per volt of vcm (project row) | stab | 0.02 V/V | 37 uV/V | 199 uV/V (ff_3v6_125) | met |
| No trip in a 20 ns conversion at 3.0 V, fast capacitors (project row) | fullscale | 0 | | 0 at ff_3v6_m40 and ff_3v6_125 | met |
| The same, 4 mismatch samples at each fast corner (project row) | fullscale | 0 | | 0 in all 8 samples | met |

The jitter estimate at the typical corner splits into 5.51 ps from the hold noise (328 uV rms at the output, 100 uV of it below 1 MHz), 1.16 ps from the conversion currents and 0.22 ps from each receiver. At ss_3v0_125 the margin on the 8 ps row is 16%. Active power reaches 23.4 mW at ff_3v6_125, where the limit does not apply. The drawn core passes the kit's DRC deck with no error and matches its schematic in LVS, and the planted layout fault (one capacitor unit joined to the other side) fails LVS. The datasheet gives the layout, the mismatch spread of the pedestal, the shortest interval that converts and the crossed corners. The model and place-and-route rows are not built yet.

## Run time

The clean-clone `.ci/run` of commit cc22793 took 1,205 s (20.1 minutes) on 8 cores, with signoff/tac.toml (1,082 s of simulations, then 85 s for the planted receiver fault) and signoff/tac_core.toml (4.5 minutes) running side by side.

Every transient bench except tb and wake starts from the IDLE operating point (benches/idle.inc) in place of 1 to 2 us of wake-up. Its post script fails unless started, stopped and ovr_lv are low before the first edge, because the capture latches can settle set while the log still reports a converged point. inl converts its ten intervals 92 ns apart, and the 20 ns trip case runs alone in the short fullscale bench.

The table gives the time of each run in that `.ci/run`, from its run folder's first and last file. Every ngspice run is single-threaded and up to eight ran at once, so these times are close to CPU time on a loaded machine. They add up to 142 CPU-minutes for signoff/tac.toml.

| Bench | Runs in a sign-off | Mean time of one run |
|---|---|---|
| tb | 5 | 513 s |
| inl | 9 (five corners, four mismatch samples) | 323 s |
| wake | 5 | 205 s |
| reset | 5 | 109 s |
| noise | 2 | 105 s |
| stab | 5 | 88 s |
| rx | 5, and 5 more for the planted receiver fault | 70 s |
| fullscale | 10 (two ff corners at 3.0 V, four mismatch samples at each) | 44 s |
| pd | 1 | 23 s |
| core (tac_core.toml, finger by finger) | 5 | 195 s |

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

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog 13, Magic and KLayout, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with NumPy (and matplotlib for `make plots`), and the sign-off command `signoff`, which is installed on the project's machines and is not part of this repository. On a fresh machine, install the rest with:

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
| `make logic` | Runs the self-checking logic testbench (tac_fsm with the real-number model) and the reset test in Icarus, and fails on any failing check or unknown output |
| `make core` | Draws the conversion stage with Magic into `build/core/tac_integrator.gds` |
| `make extract` | Extracts the drawn conversion stage into `build/extracted/tac_integrator.spice` |
| `make core-plot` | Draws `doc/plots/tac_integrator_layout.png` from the built GDS with KLayout |
| `make shortest` | Shortest converting interval at the five corners, from `sweeps/shortest.toml` (not in CI) |
| `make crossed` | Each block's shortest bench at the crossed corners of `sweeps/crossed.toml`, judged by the same rows (not in CI) |
| `make pnr` | Places and routes the state machine with the OpenROAD flow in `build/pnr`, then prints its routed slack, route violations and leakage |
| `make model` | Not built yet; says so and exits non-zero |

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
