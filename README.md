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
| hv_bias | cells/hv_bias.spice | constant-gm beta multiplier at the OTA pair's current density, start-up, temperature-flat DAC reference `vbd` |
| hv_core | cells/hv_core.spice, layout/hv_core.tcl | transducers with 5 µA feeds, OTA (B = 4), R_L to a vdda/2 divider, injection DAC of 31 steps and a half step; drawn common-centroid, and every bench simulates its extracted netlist |
| hv_comp | cells/hv_comp.spice | NMOS preamp (gain about 7), StrongARM latch, SR latch |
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

Every analog bench simulates hv_core's extracted netlist (Magic, capacitance only), with the other analog blocks as schematics with junction areas and estimated wire loads, and the SAR in Icarus where the bench needs it. The figures were printed by `signoff run` in the CI run (`.ci/run` on a clean clone) of commit 8cdd5cd and are read from its `build/signoff/*/spec` reports, except the drift rows, which come from `signoff sim signoff/hunvelt.toml drift` at every corner and on the 16 mismatch samples, on commit 9369fc3 (the drift bench was mended there, see doc/design_notes.rst). The mismatch figures are from fixed-seed samples at tt (30 for calib, 16 for drift). signoff's table calls every row of hunvelt.toml "on the schematic", although its netlists folder holds hv_core as extracted by Magic. The model rows come from the Python model with parameters from block runs at the same corner, and the logic and flow rows from Icarus and the OpenROAD flow. signoff/hv_core.toml signs the drawn core off alone. doc/datasheet.rst has the curves.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| sensitivity (mV/°C) | 60 to 120 | 82.64 | 78.28 | 89.00 | gain | extracted core |
| sensitivity of hv_core alone (mV/°C) | 60 to 120 | 82.64 | 78.28 | 89.00 | core (hv_core.toml) | extracted core |
| gain asymmetry, calibrated code (%) | ≤ 5 | 0.01 | 0.03 | 0.01 | gain | extracted core |
| gain asymmetry, code +31 (%) | ≤ 5 | 0.38 | 0.40 | 0.61 | gain | extracted core |
| gain asymmetry, code -31 (%) | ≤ 5 | 0.65 | 0.84 | 0.73 | gain | extracted core |
| gain asymmetry at 3.0 V, cal / +31 / -31 (%), project rows | ≤ 5 | | | 0.05 / 3.33 / 2.69 | gain | extracted core |
| DAC step (°C), printed | | 0.306 | 0.315 | 0.296 | gain | extracted core |
| DAC range (°C), project row | ≥ 8 | 9.64 | 9.93 | 9.30 | gain | extracted core |
| DAC range at 125 °C (°C), project rows | ≥ 8 | 8.80 | 8.36 | 9.17 (3.0 V) | gain | extracted core |
| residual offset (°C) | ≤ 0.3 | 0.043 | 0.110 | 0.133 | calib | extracted core |
| residual offset, 30 samples, worst (°C) | ≤ 0.3 | 0.205 | | | calib | extracted core |
| offset before trim (°C), printed | | 0.197 | 0.050 | 0.312 | calib | extracted core |
| offset before trim, 30 samples, 3σ bounds (°C), printed | | -2.76 / 3.67 | | | calib | extracted core |
| ambient drift (°C/°C) | ≤ 0.02 (stretch 0.005) | 0.00048 | 0.00070 | 0.00035 | drift | extracted core |
| ambient drift, 16 samples, worst (°C/°C), project row | ≤ 0.02 | 0.0023 | | | drift | extracted core |
| calibration cycles | ≤ 16 | 11 | 11 | 11 | startup | extracted core |
| noise, 1 Hz to 10 kHz (°C rms), estimate from .noise | ≤ 0.02 | 0.0065 | | | noise | extracted core |
| analog supply current (µA) | ≤ 170 | 99.8 | | | idd | extracted core |
| 2 °C step, whole circuit (mV/°C) | 60 to 120 | 82.65 | 78.30 | 89.02 | func | extracted core |
| bias settling, 1 µs / 100 µs ramp (µs) | ≤ 16 | 2.01 / 0 | 1.99 / 0 | 2.14 / 0 | bias | schematic, with the core's vbd wiring |
| model against transistors, ±2 °C step (%) | ≤ 5 | 0.0070 | 0.0091 | 0.044 | model | model and extracted core |
| linearity over ±3 °C (%), stretch | ≤ 3 | 0.0063 | 0.0082 | 0.0063 | model | model |
| worst residual over ±8 °C of offset (°C), project row | ≤ 0.3 | 0.154 | 0.159 | 0.149 | model | model |
| logic testbench failures | 0 | 0 | | | logic | RTL, Icarus |
| outputs unknown after reset | 0 | 0 | | | logic | RTL, Icarus |
| detailed-route violations | 0 | 0 | | | flow | routed layout |
| setup / hold slack, slow corner (ns) | ≥ 0 | 8.23 / 0.58 | | | flow | routed layout |
| setup / hold slack, fast corner (ns) | ≥ 0 | 9.57 / 0.10 | | | flow | routed layout |

The DAC step is about 0.30 °C at 27 °C rather than 0.25 °C. The step in °C follows the transducer slope, so it is smallest at 125 °C on slow devices (0.266 °C), and 31.5 steps must still reach 8 °C there. A step of exactly 0.25 °C would reach only 7.875 °C anywhere. The range limit is the specification's and has no locked row, so the project holds it with rows of its own.

The flow takes hv_sar (137 cells, 1632 µm² placed in a 70 µm × 70 µm die) through every stage of the stock flow and times the routed layout at the slow (ss, -40 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners, each in its own OpenSTA session with the kit's max or min RC rules and a 5 % derate. The flow's `make lvs` is not run, because its sky130hd deck fails as installed.

## Running it

The whole circuit at typical, printing the calibration (code, residual, offset before trim) and the 2 °C step on one transducer:

    make sim

The tests and the sign-off, as CI runs them:

    make test

Each bench also runs alone, for example `signoff sim signoff/hunvelt.toml gain --corner ss_cold`. The block benches `comp` (hv_comp offset, delay and kickback) and `shift` (level shifter delays and idle currents) are run the same way; no locked row uses them. Other targets:

| target | what it runs |
|---|---|
| `make layout` | the Magic script, writing build/layout/hv_core.gds |
| `make logic` | the SAR's self-checking testbench and reset test in Icarus |
| `make flow` | hv_sar through the stock OpenROAD flow on sky130hd in build/flow, then its routed slack at the slow and fast corners |
| `make drift-mismatch` | the drift bench on its 16 mismatch samples |
| `make drift-fullscale` | the drift bench with a planted input offset of +8 °C and then -8 °C (`FULLSCALE_C`), so the held code is near ±27 |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the whole circuit at two of them (build/crossings) |
| `make model-records-corners` | the model's records at tt, ss_cold and ff_hot: output over ±8 °C, residual over 2001 untrimmed offsets, noise spectrum (build/model) |

The last four are outside CI, and their results are recorded in doc/design_notes.rst and doc/datasheet.rst.

`make test` runs the unit tests with pytest and then `signoff run` on each configuration in `signoff/`: hunvelt.toml (every row of the specification, on the extracted hv_core) and hv_core.toml (DRC, LVS and the sensitivity of the extracted hv_core alone). `signoff` is a tool that the project needs and does not carry: the project's sign-off command, installed on the machine. Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

The project also needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Magic, OpenROAD with Yosys and KLayout, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python 3 with pytest and numpy (matplotlib for doc/plots.py). `.ci/run` installs the Python packages and Debian's `make` and `patch`, and stops with an error if a tool that no registry serves is missing.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| layout/ | hv_core.tcl (the Magic script that draws hv_core) and the script of its picture |
| rtl/ | hv_sar.sv |
| flow/ | the OpenROAD flow's configuration, constraints and script for hv_sar |
| model/ | the Python model of errors and noise, and its records |
| benches/ | ngspice decks and the Python command benches, with their shared `hvbench.py`; crossings.toml adds the corners of the crossings run |
| signoff/ | hunvelt.limits.toml and hv_core.limits.toml (copies of the locked limits), hunvelt.toml, hv_core.toml, pending |
| tests/ | unit tests, the SAR testbenches (`tests/rtl`), fault patches (`tests/faults`) and project-written inputs (`tests/cases`) |
| doc/ | datasheet.rst and its plots (made by plots.py), floorplan.rst, design_review.rst, design_notes.rst |
