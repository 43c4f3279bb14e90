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

All figures below come from the schematic (transistor netlists with junction areas and estimated wire loads, SAR in Icarus where the bench needs it). They were printed by `signoff run signoff/hunvelt.toml` in the CI run (`.ci/run` on a clean clone) of commit e7c2cdc, and are read from its `build/signoff/hunvelt/spec` report; the mismatch figures come from the same run at tt with its fixed-seed samples (30 for calib, 16 for drift). The model, logic and flow rows are not built yet and stand in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| sensitivity (mV/°C) | 60 to 120 | 82.37 | 78.21 | 87.49 | gain |
| gain asymmetry, calibrated code (%) | ≤ 5 | 0.01 | 0.03 | 0.02 | gain |
| gain asymmetry, code +31 (%) | ≤ 5 | 0.41 | 0.36 | 0.80 | gain |
| gain asymmetry, code -31 (%) | ≤ 5 | 0.97 | 0.99 | 1.57 | gain |
| DAC step (°C), printed | | 0.271 | 0.278 | 0.262 | gain |
| DAC range (°C) | ≥ 8 | 8.52 | 8.76 | 8.23 | gain |
| residual offset (°C) | ≤ 0.3 | 0.067 | 0.114 | 0.011 | calib |
| residual offset, 30 samples, worst (°C) | ≤ 0.3 | 0.172 | | | calib |
| offset before trim (°C), printed | | 0.071 | -0.027 | 0.142 | calib |
| offset before trim, 30 samples, 3σ bounds (°C), printed | | -2.32 / 2.62 | | | calib |
| ambient drift (°C/°C) | ≤ 0.02 (stretch 0.005) | 0.00028 | 0.00013 | 0.00019 | drift |
| ambient drift, 16 samples, worst (°C/°C), project row | ≤ 0.02 | 0.0016 | | | drift |
| calibration cycles | ≤ 16 | 11 | 11 | 11 | startup |
| noise, 1 Hz to 10 kHz (°C rms) | ≤ 0.02 | 0.0059 | | | noise |
| analog supply current (µA) | ≤ 170 | 99.6 | | | idd |
| 2 °C step, whole circuit (mV/°C) | 60 to 120 | 82.39 | 78.23 | 87.52 | func |
| bias settling, 1 µs / 100 µs ramp (µs) | ≤ 16 | 1.65 / 0 | 1.73 / 0 | 1.76 / 0 | bias |

The DAC step is about 0.27 °C rather than 0.25 °C, because 31.5 steps of 0.25 °C reach only 7.875 °C and the range must cover ±8 °C at every corner. The range limit is the specification's and has no locked row, so the gain bench prints it and the table above holds it.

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
