# Hunvelt

Hunvelt is a self-calibrating differential temperature sensor IP on SKY130. Two diode-connected `pnp_05v5` transducers sit at the two points of a die whose temperature difference we want, and a symmetrical three-current-mirror OTA turns the difference of their emitter-base voltages into a single-ended output around mid-supply, at about 83 mV per °C. The analog side runs on 3.0 to 3.6 V and the logic on 1.6 to 1.95 V.

Offset is cancelled by injecting a binary-weighted current into the diode load of one OTA branch or the other, never by trimming a transducer or one half of the input pair. Each transducer and each pair device keeps its own bias, so the gain to either transducer stays the same at every code. A SAR written in SystemVerilog sets the sign-magnitude code at power-up and again on `cal_req`, comparing the output with a mid-supply reference through a preamp and a StrongARM latch. The technique follows *Automatic DC Offset Cancellation in Built-in Differential Temperature Sensors* (M. Mashayekhi, Universitat Politècnica de Catalunya, 2012), Sections 5.2 and 5.3, on the OTA of *Differential Temperature Sensors in 0.35 µm CMOS Technology* (E. Aldrete-Vidrio, D. Mateo, J. Altet, THERMINIC 2005), Section 3.

## Block diagram

```
 vdig domain                         |  vdda domain
                                     |
 clk -----> hv_sar ---strobe, sign, -----> 9x hv_lsup --strobe-------------> hv_comp
 rst_n ---> (Icarus   mag4..0, half,  |              --sign, mag, half----> hv_core
 cal_req -> through   done            |                                      xqa, xqb
 trim_* --> d_cosim)                  |                                      OTA, DAC
              ^                       |              --done---> hv_outsw <-- vo
              +------- hv_lsdn <---------- hv_comp <---- vo        |
                                      |        ^ vmid              +-----> vout pin
                                      |  hv_bias --vbp, vbd--> hv_core
                                      |          --vbn-------> hv_comp
```

| block | file | contents |
|---|---|---|
| hv_bias | cells/hv_bias.spice, layout/hv_bias.tcl | constant-gm beta multiplier at the OTA pair's current density, start-up, temperature-flat DAC reference `vbd`; drawn 242.5 µm × 347.4 µm, beta multiplier and R_B with R_D matched |
| hv_core | cells/hv_core.spice, layout/hv_core.tcl | transducers with 5 µA feeds, OTA (B = 4), R_L to a vdda/2 divider, injection DAC of 31 steps and a half step; drawn common-centroid, 262.3 µm × 393.8 µm |
| hv_comp | cells/hv_comp.spice, layout/hv_comp.tcl | NMOS preamp (gain about 7), StrongARM latch, SR latch; drawn 56.0 µm × 157.8 µm, the latch mirrored about one axis |
| hv_lsup, hv_lsdn | cells/hv_lsup.spice, cells/hv_lsdn.spice | level shifters, one instance per bit |
| hv_outsw | cells/hv_outsw.spice | output switch, closed once `done` is high |
| hv_afe, hunvelt | cells/hv_afe.spice, cells/hunvelt.spice | levels above: every analog block, then hv_afe with the SAR |
| hv_sar | rtl/hv_sar.sv, flow/ | sequencer and search, taken through the stock OpenROAD flow on sky130hd |

## Pins of hunvelt

| pin | direction | meaning |
|---|---|---|
| vdda, vdig, vss | supply | 3.0 to 3.6 V analog, 1.6 to 1.95 V logic, ground |
| clk | in | 1 MHz clock, running through reset |
| rst_n | in | low until both supplies are final, across at least one rising clock edge |
| cal_req | in | a rising edge while calibrated starts a new search; at least two clock periods wide (a narrower pulse starts one search or none), ignored during the wait cycles and during a search |
| trim_load | in | level: while high, the code comes from `trim_code[5:0]` and `trim_half`, no search runs and `done` is high |
| trim_code5..0, trim_half | in | sign, magnitude and half step used while `trim_load` is high |
| vmid | in | mid-supply reference for the comparator |
| vout | out | sensor output, connected only while `done` is high; at most 2 pF of external load |
| done, code5..0, half | out | calibration finished, and the code applied |

The search takes cycle 5 for the sign and cycles 6 to 10 for the magnitude, MSB first, and asserts `done` at cycle 11 with the half step on.

## Results

Every analog bench simulates the extracted netlists of the three drawn blocks, hv_core, hv_comp and hv_bias (Magic, capacitance only), with the level shifters and the output switch as schematics with junction areas, the estimated wire loads between blocks (no top level is drawn), and the SAR in Icarus where the bench needs it; the gain bench holds no level shifter or switch. The figures were printed by `signoff run` in the CI run (`.ci/run` on a clean clone) of commit 6c51f9d and are read from its `build/signoff/*/spec` reports. The mismatch figures are from fixed-seed samples at tt (30 for calib, 16 for drift). signoff's table calls the rows of hunvelt.toml "on the schematic" or "configured", although its netlists folder holds hv_core, hv_comp and hv_bias as extracted by Magic and its spec check notes that only hv_lsup, hv_lsdn and hv_outsw were simulated with no layout extracted. The model rows come from the Python model with parameters from block runs at the same corner on the same extracted netlists, and the logic and flow rows from Icarus and the OpenROAD flow. signoff/hv_core.toml, hv_comp.toml and hv_bias.toml sign each drawn block off alone, and all three end in SIGNOFF PASS; hunvelt.toml ends in SIGNOFF OPEN, because the 21 rows of the two modes that are not built yet stand in `signoff/pending`. doc/datasheet.rst has the curves.

"three extracted" below means hv_core, hv_comp and hv_bias extracted.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| sensitivity (mV/°C) | 60 to 120 | 82.65 | 78.30 | 89.00 | gain | three extracted |
| sensitivity of hv_core alone (mV/°C) | 60 to 120 | 82.64 | 78.28 | 89.00 | core (hv_core.toml) | extracted core, bias and comparator as schematics |
| gain asymmetry, calibrated code (%) | ≤ 5 | 0.01 | 0.01 | 0.03 | gain | three extracted |
| gain asymmetry, code +31 (%) | ≤ 5 | 0.39 | 0.39 | 0.61 | gain | three extracted |
| gain asymmetry, code -31 (%) | ≤ 5 | 0.65 | 0.84 | 0.71 | gain | three extracted |
| gain asymmetry at 3.0 V, cal / +31 / -31 (%), project rows | ≤ 5 | | | 0.06 / 3.33 / 2.69 | gain | three extracted |
| DAC step (°C), printed | | 0.306 | 0.315 | 0.296 | gain | three extracted |
| DAC range (°C), project row | ≥ 8 | 9.64 | 9.93 | 9.30 | gain | three extracted |
| DAC range at 125 °C (°C), project rows | ≥ 8 | 8.80 | 8.36 | 9.17 (3.0 V) | gain | three extracted |
| residual offset (°C) | ≤ 0.3 | 0.042 | 0.110 | 0.133 | calib | three extracted |
| residual offset, 30 samples, worst (°C) | ≤ 0.3 | 0.185 | | | calib | three extracted |
| residual offset with the drawn comparator alone (°C) | ≤ 0.3 | 0.042 | 0.110 | 0.134 | calib (hv_comp.toml) | extracted comparator, other blocks as schematics |
| offset before trim (°C), printed | | 0.197 | 0.050 | 0.312 | calib | three extracted |
| offset before trim, 30 samples, 3σ bounds (°C), printed | | -2.34 / 2.03 | | | calib | three extracted |
| ambient drift (°C/°C) | ≤ 0.02 (stretch 0.005) | 0.00048 | 0.00070 | 0.00035 | drift | three extracted |
| ambient drift, 16 samples, worst (°C/°C), project row | ≤ 0.02 | 0.0015 | | | drift | three extracted |
| calibration cycles | ≤ 16 | 11 | 11 | 11 | startup | three extracted |
| noise, 1 Hz to 10 kHz (°C rms), estimate from .noise | ≤ 0.02 | 0.0065 | | | noise | three extracted |
| analog supply current (µA) | ≤ 170 | 99.9 | | | idd | three extracted |
| 2 °C step, whole circuit (mV/°C) | 60 to 120 | 82.66 | 78.32 | 89.02 | func | three extracted |
| bias settling, 1 µs / 100 µs ramp (µs) | ≤ 16 | 2.72 / 0 | 2.60 / 0 | 2.65 / 0 | bias (hunvelt.toml and hv_bias.toml) | extracted bias |
| bias settling before the first strobe, 1 µs / 100 µs ramp (µs), project row | ≤ 3 | 2.72 / 0 | 2.60 / 0 | 2.65 / 0 | bias | extracted bias |
| model against transistors, ±2 °C step (%) | ≤ 5 | 0.0069 | 0.0073 | 0.044 | model | model and three extracted |
| linearity over ±3 °C (%), stretch | ≤ 3 | 0.0063 | 0.0080 | 0.0060 | model | model |
| worst residual over ±8 °C of offset (°C), project row | ≤ 0.3 | 0.159 | 0.163 | 0.155 | model | model |
| half unit, smallest / largest (steps), project rows | 0.4 to 0.6 | 0.498 / 0.501 | 0.497 / 0.502 | 0.494 / 0.502 | model | model, DAC levels from three extracted |
| logic testbench failures | 0 | 0 | | | logic | RTL, Icarus |
| outputs unknown after reset | 0 | 0 | | | logic | RTL, Icarus |
| detailed-route violations | 0 | 0 | | | flow | routed layout |
| setup / hold slack, slow corner (ns) | ≥ 0 | 8.23 / 0.58 | | | flow | routed layout |
| setup / hold slack, fast corner (ns) | ≥ 0 | 9.57 / 0.10 | | | flow | routed layout |

| drawn block | size (µm) | DRC (KLayout and Magic) | LVS | wiring | layout fault |
|---|---|---|---|---|---|
| hv_core | 262.3 × 393.8 | no violation | 115 devices, 12 ports match | 5684 fF | a pair finger on the wrong side, caught by LVS |
| hv_comp | 56.0 × 157.8 | no violation | 35 devices, 7 ports match | 769 fF | a latch device drawn with the other half's nets, caught by LVS |
| hv_bias | 242.5 × 347.4 | no violation | 93 devices, 5 ports match | 3879 fF | none |

CI of commit 6c51f9d: `make test` took 1242 s of wall time and 7464 s (124 min) of CPU time on this 8-core machine, against 599 s and 60 CPU-minutes before this work. Timed from the first to the last file of each run folder, the 19 drift runs took about 61 minutes and the 33 calibration runs about 42, and everything else about 20. Each drift run now holds the code at six temperatures twice, with and without 1 °C of heating, so that its gain comes from the same mismatch draw, and each calibration run adds two such held runs; every whole-circuit run also carries the extracted hv_comp and hv_bias.

The DAC step is about 0.30 °C at 27 °C rather than 0.25 °C. The step in °C follows the transducer slope, so it is smallest at 125 °C on slow devices (0.266 °C), and 31.5 steps must still reach 8 °C there. A step of exactly 0.25 °C would reach only 7.875 °C anywhere. The range limit is the specification's and has no locked row, so the project holds it with rows of its own.

The flow takes hv_sar (137 cells, 1632 µm² placed in a 70 µm × 70 µm die) through every stage of the stock flow and times the routed layout at the slow (ss, -40 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners, each in its own OpenSTA session with the kit's max or min RC rules and a 5 % derate. The flow's `make lvs` is not run, because its sky130hd deck fails as installed.

## Running it

The whole circuit at typical, printing the calibration (code, residual, offset before trim) and the 2 °C step on one transducer:

    make sim

It runs the two benches through `benches/sim.toml`, which holds the corner, cells and benches of `signoff/hunvelt.toml` and none of its rows, so that the rows of the modes not built yet (which `signoff sim` on hunvelt.toml reports as not measured, with a non-zero exit) do not stop it. `make test` runs `make sim` once on a fresh copy of the checkout.

The tests and the sign-off, as CI runs them:

    make test

Each bench also runs alone, for example `signoff sim signoff/hunvelt.toml gain --corner ss_cold`. The block benches `comp` (hv_comp offset, delay and kickback) and `shift` (level shifter delays and idle currents) are run the same way; no locked row uses them. Other targets:

| target | what it runs |
|---|---|
| `make layout` | the three Magic scripts, writing build/layout/hv_core.gds, hv_comp.gds and hv_bias.gds |
| `make logic` | the SAR's self-checking testbench and reset test in Icarus |
| `make flow` | hv_sar through the stock OpenROAD flow on sky130hd in build/flow, then its routed slack at the slow and fast corners |
| `make sim-fresh` | `make sim` on a copy of the checkout's files in build/fresh, as a fresh clone would run it (part of `make test`) |
| `make drift-mismatch` | the drift bench on its 16 mismatch samples |
| `make drift-fullscale` | the drift bench with a planted input offset of +8 °C and then -8 °C (`FULLSCALE_C`), so the held code is near ±27 |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the whole circuit at two of them (build/crossings) |
| `make residual-parts` | the calibration bench on its 30 mismatch samples at tt with the parts of each residual printed, and the worst sample's parts (build/residual-parts) |
| `make model-vs-circuit` | the model's calibration against the whole circuit's at 12 planted input offsets across the DAC range, at tt and at ff_hot with 3.0 V (build/model-vs-circuit) |
| `make model-records-corners` | the model's records at tt, ss_cold and ff_hot: output over ±8 °C, residual over 2001 untrimmed offsets, noise spectrum (build/model) |

The last seven are outside CI, and their results are recorded in doc/design_notes.rst and doc/datasheet.rst. While the modes' rows are pending, each run of `make crossings` on a bench that holds one of them (gain, func, calib) ends with a non-zero status from `signoff sim`, because those rows are not measured; its figures are still printed.

`make test` runs the unit tests with pytest and then `signoff run` on each configuration in `signoff/`: hunvelt.toml (every row of the specification, on the extracted hv_core, hv_comp and hv_bias), hv_core.toml (DRC, LVS and the sensitivity of the extracted hv_core alone), hv_comp.toml (DRC, LVS and the residual of the whole circuit with the extracted hv_comp) and hv_bias.toml (DRC, LVS and the bias start-up of the extracted hv_bias). `signoff` is a tool that the project needs and does not carry: the project's sign-off command, installed on the machine. Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

The project also needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Magic, OpenROAD with Yosys and KLayout, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python 3 with pytest and numpy (matplotlib for doc/plots.py, and KLayout's Python module for layout/plot_layout.py). `.ci/run` installs the Python packages and Debian's `make` and `patch`, and stops with an error if a tool that no registry serves is missing.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| layout/ | hv_core.tcl, hv_comp.tcl and hv_bias.tcl (the Magic scripts that draw the three blocks), primitives.tcl (the drawing helpers that they share) and plot_layout.py (their pictures) |
| rtl/ | hv_sar.sv |
| flow/ | the OpenROAD flow's configuration, constraints and script for hv_sar |
| model/ | the Python model of errors and noise, and its records |
| benches/ | ngspice decks and the Python command benches, with their shared `hvbench.py`; crossings.toml adds the corners of the crossings run |
| signoff/ | hunvelt, hv_core, hv_comp and hv_bias .limits.toml (copies of the locked limits), hunvelt.toml, hv_core.toml, hv_comp.toml, hv_bias.toml, pending |
| tests/ | unit tests, the SAR testbenches (`tests/rtl`), fault patches (`tests/faults`) and project-written inputs (`tests/cases`) |
| doc/ | datasheet.rst and its plots (made by plots.py), floorplan.rst, design_review.rst, design_notes.rst |
