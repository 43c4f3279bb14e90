# Hunvelt

Hunvelt is a self-calibrating differential temperature sensor IP on SKY130. Two diode-connected `pnp_05v5` transducers sit at the two points of a die whose temperature difference we want, and a symmetrical three-current-mirror OTA turns the difference of their emitter-base voltages into a single-ended output around mid-supply, at about 83 mV per °C. A second pair of transducers senses a second pair of points, and the pin `pair` selects which pair drives the OTA. The analog side runs on 3.0 to 3.6 V and the logic on 1.6 to 1.95 V.

Offset is cancelled by injecting a binary-weighted current into the diode load of one OTA branch or the other, never by trimming a transducer or one half of the input pair. Each transducer and each pair device keeps its own bias, so the gain to either transducer stays the same at every code. A SAR written in SystemVerilog sets the sign-magnitude code at power-up and again on `cal_req`, comparing the output with a mid-supply reference through a preamp and a StrongARM latch. The technique follows *Automatic DC Offset Cancellation in Built-in Differential Temperature Sensors* (M. Mashayekhi, Universitat Politècnica de Catalunya, 2012), Sections 5.2 and 5.3, on the OTA of *Differential Temperature Sensors in 0.35 µm CMOS Technology* (E. Aldrete-Vidrio, D. Mateo, J. Altet, THERMINIC 2005), Section 3.

## Block diagram

```
 vdig domain                          |  vdda domain
                                      |
 clk -----> hv_sar ---strobe, sign, ------> 13x hv_lsup --strobe-----------------> hv_comp
 rst_n ---> (Icarus   mag4..0, half,  |                 --sign, mag, half------> hv_core
 cal_req -> through   done, fd_sel,   |                 --fd_sel, pair_sel-----> xqa..xqd, pair mux,
 trim_* --> d_cosim)  pair_sel,       |                                          OTA, DAC, two
 fd, pair,  ena_sel,  connect         |                                          output stages
 ena ------>  ^                       |                 --ena_sel------------> hv_bias, hv_core
              |                       |                 --connect----> hv_outsw <-- vo --> vout pin
              |  connect and fd_sel ----------------------------> hv_outsw <-- von --> voutn pin
              |                       |
              +------- hv_lsdn <---------- hv_comp <-- vo, inn <-- hv_cmpsel <-- vmid or von
                                      |
                                      |  hv_bias --vbp, vbd--> hv_core
                                      |          --vbn-------> hv_comp
```

| block | file | contents |
|---|---|---|
| hv_bias | cells/hv_bias.spice, layout/hv_bias.tcl | constant-gm beta multiplier at the OTA pair's current density, start-up, temperature-flat DAC reference `vbd`, and switches that park every bias line and open the start-up's injector while `ena_sel` is low; drawn 244.3 µm × 359.1 µm, beta multiplier and R_B with R_D matched |
| hv_core | cells/hv_core.spice, layout/hv_core.tcl | two pairs of transducers with 5 µA feeds, an NMOS mux that gives the OTA gates one pair or the other, OTA (B = 4), R_L to a vdda/2 divider, injection DAC of 31 steps and a half step, and a mirror-image second output stage with its own R_L, on only in differential mode, and a switch at each rail of the divider that cuts it while `ena_sel` is low; drawn common-centroid, 283.9 µm × 460.8 µm |
| hv_comp | cells/hv_comp.spice, layout/hv_comp.tcl | NMOS preamp (gain about 7), StrongARM latch, SR latch; drawn 56.2 µm × 158.0 µm, the latch mirrored about one axis |
| hv_cmpsel | cells/hv_cmpsel.spice, layout/hv_cmpsel.tcl | two transmission gates giving the comparator's reference input `vmid`, or `von` in differential mode; drawn 15.5 µm × 36.5 µm, the two gates mirrored about `inn` |
| hv_lsup, hv_lsdn | cells/hv_lsup.spice, cells/hv_lsdn.spice, layout/hv_lsup.tcl, layout/hv_lsdn.tcl | level shifters, one instance per bit; drawn 18.4 µm × 11.1 µm and 11.2 µm × 11.1 µm on one rail frame, hv_lsup's cross-coupled pair mirrored |
| hv_outsw | cells/hv_outsw.spice, layout/hv_outsw.tcl | output switch, one for `vout`, closed while `connect` is high, and one for `voutn`, closed while `connect` is high in differential mode; one drawn cell for both, 11.5 µm × 36.5 µm |
| hv_afe | cells/hv_afe.spice, layout/hv_afe.tcl | every analog block, drawn 653.2 µm × 509.9 µm: the shifter row at the vdig edge, a channel of tracks, and hv_bias, hv_comp, hv_cmpsel with the output switches and hv_core along it, wired by hand |
| hunvelt | cells/hunvelt.spice | hv_afe with the SAR |
| hv_sar | rtl/hv_sar.sv, flow/ | sequencer and search, a kept code and valid flag for each pair, the output mode `fd_sel`, the pair select `pair_sel` and the power state (`ena_sel`, `connect`), taken through the stock OpenROAD flow on sky130hd |

## Pins of hunvelt

| pin | direction | meaning |
|---|---|---|
| vdda, vdig, vss | supply | 3.0 to 3.6 V analog, 1.6 to 1.95 V logic, ground |
| clk | in | 1 MHz clock, running through reset |
| rst_n | in | low until both supplies are final, across at least one rising clock edge |
| cal_req | in | a rising edge while idle starts a search of both pairs, pair 0 first; at least two clock periods wide (a narrower pulse starts one search or none), ignored during the wait cycles, during a search, while asleep and in the wait after a wake |
| trim_load | in | level: while high, the code comes from `trim_code[5:0]` and `trim_half`, no search runs and `done` is high |
| trim_code5..0, trim_half | in | sign, magnitude and half step used while `trim_load` is high |
| fd | in | output mode, 1 for the fully differential output; taken only when reset is released and when a `cal_req` is accepted, so a change of mode is `fd` and then a `cal_req` while calibrated |
| pair | in | sensing pair, 0 for xqa and xqb, 1 for xqc and xqd; taken after its two-flop synchroniser, and during a search at the search's end |
| ena | in | level: low puts the analog side to sleep once the power-up search has ended, with `done` low and both outputs open; high wakes it with the kept code and no search |
| vmid | in | mid-supply reference for the comparator |
| vout | out | sensor output, connected while `done` is high and during the wait after a wake; valid 4 µs after `done` rises at power-up and after a request; at most 2 pF of external load |
| voutn | out | second output of the differential mode, connected as `vout` is in that mode and left open in the single-ended mode; in the differential mode valid 4 µs after `done` rises at power-up and after a request; at most 2 pF of external load |
| done, code5..0, half | out | the applied pair has a code and no search runs, and the code applied |

The search takes cycle 5 for the sign. The two largest magnitude trials get a second cycle to settle, because one 500 ns window was not enough for the first one (16 steps, about 400 mV at the output): the 16-step trial is applied in cycle 6 and strobed in cycle 7, the 8-step trial applied in cycle 8 and strobed in cycle 9, and the trials of 4, 2 and 1 steps are strobed in cycles 10 to 12. `done` rises at cycle 13 with the half step on. At power-up only the pair that `pair` selects when reset is released is searched, so calibration still ends at cycle 13. A `cal_req` searches both pairs, pair 0 first, with one wait cycle between them, and then applies the code of the pair that `pair` selects. The SAR keeps each pair's code, and a change of `pair` applies the other pair's code and `pair_sel` on one clock edge, the third after the pin moves, with `done` staying high. A change to a pair that has had no search since reset holds `done` low, and the output switches open, until the next `cal_req`.

In differential mode the output is `vout - voutn`, at about 77 mV/°C, and the comparator compares the two outputs in place of `vout` and `vmid`. The mode is set by `fd` at power-up, or changed later by setting `fd` and then raising `cal_req` while `done` is high. An edge of `fd` alone changes nothing, because a search started by it could run while the monitored block is hot and would null a real difference. The search that changes the mode waits one cycle for the second output stage to turn on or off, so `done` returns 18 cycles after the edge that accepts the request, against 17 for a request in the same mode. The request is accepted on the third rising edge after `cal_req` rises, and `fd` must be set no later than `cal_req` rises, because both pass the same two-flop synchroniser.

| event | mode and pairs searched | cycles to `done` |
|---|---|---|
| power-up | the mode that `fd` selects and the pair that `pair` selects when reset is released | 13 from the release |
| power-up with `ena` low | as above, then sleep; `done` stays low | the search ends at cycle 13 |
| `cal_req`, `fd` unchanged | the same mode, pair 0 then pair 1 | 17 from the accepting edge |
| `fd` changed, then `cal_req` | the new mode, pair 0 then pair 1 | 18 from the accepting edge |
| `fd` changed alone | none, nothing changes | |
| `pair` changed, the new pair has a code | none, its code is applied with `done` high | 3 rising edges from the pin |
| `pair` changed, the new pair has no code | none, `done` low until a `cal_req` | 17 or 18 from the request's accepting edge |
| `ena` falls | a search under way is dropped and the previous code kept; sleep | |
| `ena` rises, the selected pair has a code | none, the kept code and both switches at once | 9 rising edges from the pin |
| `ena` rises, the selected pair has no code | none, `done` low until a `cal_req` | |
| `cal_req` while asleep | none, ignored | |

Asleep, the bias lines are parked at the rails, the divider that sets the output's mid-supply is cut and the start-up is held off, so only leakage flows from vdda. The code pins show the code that a wake will apply. A wake waits two edges in the synchroniser, raises `ena_sel` on the third, applies the kept code and closes the output switches there, and raises `done` six edges later, after the bias has restarted and the output and the pin have settled.

## Results

Every whole-circuit bench (func, noise, calib, sleep, startup, idd and drift) lists hv_afe, so it simulates hv_afe extracted flat from its GDS by Magic (capacitance only): every leaf as drawn and every wire between the blocks, with no estimated load. The gain bench simulates hv_bias, hv_core, hv_cmpsel and hv_comp, each extracted alone, with the drawn wires' loads on vo, von and inn; the bias bench the extracted hv_bias; the model's parameters come from decks of the seven extracted leaves. The SAR runs in Icarus where a bench needs it. The figures were printed by `signoff run` in the CI run (`.ci/run` on a clean clone) of commit 0003d76 and are read from its `build/signoff/*/spec` reports. The mismatch figures are from fixed-seed samples at tt (30 for calib, 16 for drift). signoff's table calls the rows of hunvelt.toml "on the schematic" or "configured", although its netlists folder holds hv_afe and the leaves as extracted by Magic. The model rows come from the Python model with parameters from block runs at the same corner, and the logic and flow rows from Icarus and the OpenROAD flow. Each drawn block has its own configuration, signoff/BLOCK.toml, which signs it off alone (DRC, LVS, extraction and its own row), and hunvelt.toml signs off every row of the specification, in both output modes and for both sensing pairs, and the project's rows on search settling and power-down. `signoff/pending` lists the CI budget of the design review's case 32. doc/datasheet.rst has the curves.

"extracted top level" below means hv_afe extracted flat, leaves and wires together; "four leaves extracted" means the gain bench's hv_bias, hv_core, hv_cmpsel and hv_comp, each extracted alone. The first table holds the single-ended mode on the first pair (xqa and xqb). The model and its rows cover that mode and pair only.

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| sensitivity (mV/°C) | 60 to 120 | 82.72 | 78.36 | 89.09 | gain | four leaves extracted |
| sensitivity of hv_core alone (mV/°C) | 60 to 120 | 82.71 | 78.34 | 89.09 | core (hv_core.toml) | extracted core, bias and comparator as schematics |
| gain asymmetry, calibrated code (%) | ≤ 5 | 0.005 | 0.016 | 0.019 | gain | four leaves extracted |
| gain asymmetry, code +31 (%) | ≤ 5 | 0.40 | 0.39 | 0.61 | gain | four leaves extracted |
| gain asymmetry, code -31 (%) | ≤ 5 | 0.65 | 0.85 | 0.73 | gain | four leaves extracted |
| gain asymmetry at 3.0 V, cal / +31 / -31 (%), project rows | ≤ 5 | | | 0.05 / 3.37 / 2.71 | gain | four leaves extracted |
| DAC step (°C), printed | | 0.306 | 0.315 | 0.296 | gain | four leaves extracted |
| DAC range (°C), project row | ≥ 8 | 9.64 | 9.93 | 9.30 | gain | four leaves extracted |
| DAC range at 125 °C (°C), project rows | ≥ 8 | 8.80 | 8.36 | 9.17 (3.0 V) | gain | four leaves extracted |
| residual offset (°C) | ≤ 0.3 | 0.041 | 0.112 | 0.133 | calib | extracted top level |
| residual offset, 30 samples, worst (°C) | ≤ 0.3 | 0.202 | | | calib | extracted top level |
| residual offset with the drawn comparator alone (°C) | ≤ 0.3 | 0.041 | 0.113 | 0.134 | calib (hv_comp.toml) | extracted comparator, other blocks as schematics with the drawn wires |
| residual offset with the drawn hv_lsup, and with the drawn hv_lsdn (°C) | ≤ 0.3 | 0.041 | 0.113 | 0.134 | calib (hv_lsup.toml, hv_lsdn.toml) | that shifter extracted, other blocks as schematics with the drawn wires |
| 2 °C step read at the pin, 2 pF, 2 µs after the switch closes (mV/°C) | 60 to 120 | 82.25 | 77.79 | 88.63 | func_pin (hv_outsw.toml) | extracted hv_outsw, other blocks as schematics with the drawn wires |
| 2 °C step read at the pin, as above (mV/°C) | 60 to 120 | 82.54 | 78.04 | 88.97 | func_pin (hv_afe.toml) | extracted top level |
| residual with offsets planted at ±15.7 steps, both modes (°C), project row | ≤ 0.3 | 0.062 | 0.065 | 0.060 | calib | extracted top level |
| strobe error, every trial of four searches (steps), project row | ≤ 0.1 | 0.030 | 0.011 | 0.060 | calib | extracted top level |
| offset before trim (°C), printed | | 0.196 | 0.048 | 0.314 | calib | extracted top level |
| offset before trim, 30 samples, 3σ bounds (°C), printed | | -2.48 / 3.25 | | | calib | extracted top level |
| ambient drift (°C/°C) | ≤ 0.02 (stretch 0.005) | 0.00050 | 0.00072 | 0.00037 | drift | extracted top level |
| ambient drift, 16 samples, worst (°C/°C), project row | ≤ 0.02 | 0.0033 | | | drift | extracted top level |
| calibration cycles, power-up on either pair, in differential mode and with `ena` low | ≤ 16 | 13 | 13 | 13 | startup | extracted top level |
| noise, 1 Hz to 10 kHz (°C rms), estimate from .noise | ≤ 0.02 | 0.0065 | | | noise | extracted top level |
| analog supply current (µA) | ≤ 170 | 110.1 | | | idd | extracted top level |
| analog supply current with `ena` low (µA), project row | ≤ 1 | 0.066 | 0.054 | 0.130 | sleep | extracted top level |
| hv_bias alone, vdda current 16 to 20 µs after `ena_sel` falls (nA), project row | ≤ 1000 | 0.14 | 0.13 | 1.70 | bias | extracted bias |
| logic supply current with `ena` low (µA), printed | | 0.012 | 0.010 | 0.079 | sleep | extracted top level, SAR in Icarus (level shifters and pin buffers only) |
| cycles from the `ena` edge to `done` at a wake, project row | ≤ 16 | 9 | 9 | 9 | sleep | extracted top level |
| output at `done` after a wake against before sleep, code -30.5 (°C), project row | ≤ 0.05 | 0.0003 | 0.0008 | 0.0004 | sleep | extracted top level |
| 2 °C step, whole circuit (mV/°C) | 60 to 120 | 82.74 | 78.37 | 89.12 | func | extracted top level |
| bias settling, 1 µs / 100 µs ramp (µs) | ≤ 16 | 2.74 / 0 | 2.30 / 0 | 2.64 / 0 | bias (hunvelt.toml and hv_bias.toml) | extracted bias |
| bias settling before the first strobe, 1 µs / 100 µs ramp (µs), project row | ≤ 3 | 2.74 / 0 | 2.30 / 0 | 2.64 / 0 | bias | extracted bias |
| model against transistors, ±2 °C step (%) | ≤ 5 | 0.0067 | 0.0089 | 0.045 | model | model and seven leaves extracted |
| linearity over ±3 °C (%), stretch | ≤ 3 | 0.0063 | 0.0082 | 0.0059 | model | model |
| worst residual over ±8 °C of offset (°C), project row | ≤ 0.3 | 0.159 | 0.163 | 0.155 | model | model |
| half unit, smallest / largest (steps), project rows | 0.4 to 0.6 | 0.498 / 0.501 | 0.497 / 0.502 | 0.494 / 0.502 | model | model, DAC levels from seven leaves extracted |
| logic testbench failures (644 cases) | 0 | 0 | | | logic | RTL, Icarus |
| outputs unknown after reset | 0 | 0 | | | logic | RTL, Icarus |
| detailed-route violations | 0 | 0 | | | flow | routed layout |
| setup / hold slack, slow corner (ns) | ≥ 0 | 8.51 / 0.24 | | | flow | routed layout |
| setup / hold slack, fast corner (ns) | ≥ 0 | 9.60 / 0.08 | | | flow | routed layout |

The strobe error is the largest gap, over the sign and the five trials of the nominal die's four searches at a corner (two in each output mode), between the comparator's input 5 ns before a strobe and its settled value at that trial code. At ff_hot with 3.0 V, outside CI and before the top level was drawn (hv_core, hv_comp and hv_bias extracted, the other blocks as schematics), it was 0.071 steps, and `make carry` left at most 0.065 °C with offsets planted at ±7.7 and ±23.7 steps (doc/design_notes.rst, "Search trials short at their strobe").

The differential mode (`fd` high) on the first pair, each figure from that mode's own search:

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| sensitivity, vout - voutn (mV/°C) | 60 to 120 | 77.31 | 73.46 | 83.14 | gain | four leaves extracted |
| gain asymmetry, calibrated code (%) | ≤ 5 | 0.0004 | 0.0003 | 0.0004 | gain | four leaves extracted |
| gain asymmetry, code +31 (%) | ≤ 5 | 0.025 | 0.019 | 0.036 | gain | four leaves extracted |
| gain asymmetry, code -31 (%) | ≤ 5 | 0.025 | 0.019 | 0.036 | gain | four leaves extracted |
| gain asymmetry at 3.0 V, cal / +31 / -31 (%), project rows | ≤ 5 | | | 0.0008 / 0.074 / 0.073 | gain | four leaves extracted |
| DAC step (°C), printed | | 0.308 | 0.317 | 0.297 | gain | four leaves extracted |
| residual offset (°C) | ≤ 0.3 | 0.155 | 0.160 | 0.149 | calib | extracted top level |
| residual offset with the drawn hv_cmpsel alone (°C) | ≤ 0.3 | 0.155 | 0.159 | 0.149 | calib (hv_cmpsel.toml) | extracted hv_cmpsel, other blocks as schematics with the drawn wires |
| residual offset, 30 samples, worst (°C) | ≤ 0.3 | 0.217 | | | calib | extracted top level |
| offset before trim, 30 samples, 3σ bounds (°C), printed | | -2.67 / 3.07 | | | calib | extracted top level |
| output common mode (vout + voutn)/2 - vmid after calibration (mV), printed | | 23.6 | 4.4 | 41.7 | calib | extracted top level |
| output common mode, 30 samples, min / max (mV), printed | | -3.4 / 53.7 | | | calib | extracted top level |
| ambient drift (°C/°C) | ≤ 0.02 | 0.00016 | 0.00017 | 0.00013 | drift | extracted top level |
| noise, 1 Hz to 10 kHz (°C rms), estimate from .noise | ≤ 0.02 | 0.0064 | | | noise | extracted top level |
| analog supply current (µA) | ≤ 170 | 150.6 | | | idd | extracted top level |
| 2 °C step, whole circuit (mV/°C) | 60 to 120 | 77.33 | 73.49 | 83.15 | func | extracted top level |

At all three corners the differential offset before trim on the nominal die is within 0.001 °C of zero, so the search ends at +0.5 steps and the residual is half a step. That is the largest residual that the rounding leaves. The mismatch samples, whose offsets are spread across the steps, leave a mean residual of 0.090 °C in the differential mode and 0.094 °C in the single-ended one.

The second pair (`pair` high, xqc and xqd), each figure from that pair's own search in its mode:

| row | limit | tt | ss_cold | ff_hot | bench | from |
|---|---|---|---|---|---|---|
| sensitivity (mV/°C) | 60 to 120 | 82.72 | 78.36 | 89.09 | gain | four leaves extracted |
| gain asymmetry, calibrated code (%) | ≤ 5 | 0.005 | 0.016 | 0.019 | gain | four leaves extracted |
| gain asymmetry, code +31 (%) | ≤ 5 | 0.40 | 0.39 | 0.61 | gain | four leaves extracted |
| gain asymmetry, code -31 (%) | ≤ 5 | 0.65 | 0.85 | 0.73 | gain | four leaves extracted |
| residual offset (°C) | ≤ 0.3 | 0.041 | 0.112 | 0.133 | calib | extracted top level |
| residual offset, 30 samples, worst (°C) | ≤ 0.3 | 0.166 | | | calib | extracted top level |
| offset before trim, 30 samples, 3σ bounds (°C), printed beside the first pair's -2.48 / 3.25 | | -2.53 / 3.06 | | | calib | extracted top level |
| ambient drift (°C/°C) | ≤ 0.02 | 0.00050 | 0.00072 | 0.00037 | drift | extracted top level |
| noise, 1 Hz to 10 kHz (°C rms), estimate from .noise | ≤ 0.02 | 0.0065 | | | noise | extracted top level |
| 2 °C step, whole circuit (mV/°C) | 60 to 120 | 82.74 | 78.37 | 89.12 | func | extracted top level |
| residual offset, differential mode (°C) | ≤ 0.3 | 0.154 | 0.159 | 0.149 | calib | extracted top level |
| 2 °C step, whole circuit, differential mode (mV/°C) | 60 to 120 | 77.33 | 73.49 | 83.15 | func | extracted top level |
| calibration cycles, power-up with `pair` high | ≤ 16 | 13 | 13 | 13 | startup | extracted top level |
| output step at a change of pair, single-ended (mV), printed | | 0.36 | 0.30 | 0.44 | calib | extracted top level |
| from the `pair` edge until vout stays within 1 mV of its final value (µs), printed | | 2.75 | 2.75 | 2.75 | calib | extracted top level |

On the nominal die the two pairs are drawn alike and have no mismatch, so at the corners each pair-1 figure equals the pair-0 figure to the printed digit, and a change of pair moves the output by a fraction of a mV: the time from the pin is the synchroniser's 2.75 µs, after which the new code is applied and the output never leaves the 1 mV band. In the 30 mismatch samples each pair's transducers, feeds and switches are their own draw, so the two pairs' codes differ; the output then steps by up to 35.5 mV and is within 1 mV of its final value at most 1.54 µs after the applying edge, 4.29 µs after the pin edge. The first pair's drift samples (16) are the only drift samples; the second pair's drift row is judged at the corners.

| drawn block | size (µm) | DRC (KLayout and Magic) | LVS | wiring | layout fault |
|---|---|---|---|---|---|
| hv_core | 283.9 × 460.8 | no violation | 161 devices, 16 ports match | 7459 fF | a pair finger on the wrong side, caught by LVS |
| hv_comp | 56.2 × 158.0 | no violation | 35 devices, 7 ports match | 769 fF | a latch device drawn with the other half's nets, caught by LVS |
| hv_bias | 244.3 × 359.1 | no violation | 102 devices, 6 ports match | 4015 fF | none; the start-up left ungated in sleep is planted in hunvelt.toml and caught by bias_standby_current, on hv_bias alone |
| hv_cmpsel | 15.5 × 36.5 | no violation | 6 devices, 6 ports match | 58.7 fF | the von path's PMOS gate drawn on `fd_sel`, caught by LVS |
| hv_outsw | 11.5 × 36.5 | no violation | 4 devices, 5 ports match | 41.2 fF | none |
| hv_lsup | 18.4 × 11.1 | no violation | 8 devices, 5 ports match | 29.1 fF | none |
| hv_lsdn | 11.2 × 11.1 | no violation | 4 devices, 5 ports match | 14.5 fF | none |
| hv_afe | 653.2 × 509.9 | no violation | 420 devices, 20 ports match | 13,630 fF, leaves included | none of its own; the faults of hunvelt.toml planted in hv_core's and hv_bias's scripts reach their rows through it |

CI time. `.ci/run` prints the wall and CPU time of `make test`. The plan's budget is 150 CPU-minutes (design review, row 32), and the issue that drew every block asks for a wall time under 30 minutes on this 8-core machine. Runs on a clean clone, each ending in exit 0 unless said:

| commit | what changed | wall time (s) | CPU time (min) |
|---|---|---|---|
| bebb181 | power-down and search settling, three blocks drawn, configurations one after another | 2187 | 170 |
| 94c77ea | records only; another sign-off run shared the machine, so neither time measures the commit | 4439 | 274 |
| 193911f | the bench library split by concern, on 94c77ea; values.csv of every configuration byte for byte that of 94c77ea | 2486 | 187 |
| d220bb6 | every block drawn, whole-circuit benches on hv_afe extracted flat; hunvelt.toml on six cores beside the blocks' lane on two | 2226 | 201 |
| 0b3b607 | hunvelt.toml on eight cores, the blocks' lane on one, the ungated start-up caught on hv_bias alone; stopped after 21 minutes with three of the eight block configurations done, the blocks' lane starved | | |
| 0003d76 | the blocks' lane on two cores | 1926 | 220 |
| ae93054 | records only, on 0003d76; values.csv of every configuration byte for byte that of 0003d76 | 1585 | 179 |

The CPU time of the first and the third run, on the same benches, differs by 10 %, and earlier runs of unchanged benches varied by a third (96 to 127 CPU-minutes). Where the time goes, from the run of d220bb6: hunvelt.toml's benches took 158 minutes of runs (calib 81, of which the 30 mismatch samples about 60 and the three corners, each with its strobe comparison and four carry searches, 20; drift 27; startup 13; func 10; sleep 9; gain 8; model, idd, flow, bias and noise 12), its faults about 25 (the ungated start-up's reruns of the sleep transient 15 of them), and the rest (the unit tests, the layouts, `make sim-fresh` and the eight block configurations) about 18. The budget of 150 CPU-minutes is not met, and `signoff/pending` keeps it open. The wall time of 30 minutes was met by the run of ae93054, 1585 s (26.4 min: hunvelt.toml's spec 1308 s, its faults 235 s), but the run of 0003d76, with the same benches, took 1926 s (32.1 min), so it is met with no margin for the way this machine's speed varies. In the run of 0003d76 hunvelt.toml's spec took 1620 s and its faults 254 s, while the blocks' lane (`make sim-fresh` for 14 minutes, then the eight configurations for 12) shared the machine for 26 minutes; ten processes on eight cores also raised the CPU time to 220 minutes. The work before the faults is about 185 minutes of single-process runs, so eight cores cannot end it much under 23 minutes, and the faults and the set-up add 5 more. Less work is what would meet both budgets: the startup bench's four power-up transients a corner could share one transient with resets between them, and `make sim`'s calibration could leave out the carry searches, which no row of benches/sim.toml reads; neither was done in this issue.

The DAC step is about 0.30 °C at 27 °C rather than 0.25 °C. The step in °C follows the transducer slope, so it is smallest at 125 °C on slow devices (0.266 °C), and 31.5 steps must still reach 8 °C there. A step of exactly 0.25 °C would reach only 7.875 °C anywhere. The range limit is the specification's and has no locked row, so the project holds it with rows of its own.

The flow takes hv_sar (3734 µm² of cells after routing, 80 % of the 4661 µm² core of an 80 µm × 80 µm die, which grew from 70 µm because global placement stopped at 103 % with the power-down logic) through every stage of the stock flow and times the routed layout at the slow (ss, -40 °C, 1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners, each in its own OpenSTA session with the kit's max or min RC rules and a 5 % derate. The flow's `make lvs` is not run, because its sky130hd deck fails as installed.

## Running it

The whole circuit at typical, printing the calibration (code, residual, offset before trim) and the 2 °C step on one transducer:

    make sim

It runs the two benches through `benches/sim.toml`, which holds the corner, cells and benches of `signoff/hunvelt.toml` and none of its rows, so it prints the figures of the nominal die without the 30 mismatch samples that the rows at tt would ask for. `make test` runs `make sim` once on a fresh copy of the checkout.

The tests and the sign-off, as CI runs them:

    make test

Each bench also runs alone, for example `signoff sim signoff/hunvelt.toml gain --corner ss_cold`. The block benches `comp` (hv_comp offset, delay and kickback) and `shift` (level shifter delays and idle currents) are run the same way; no locked row uses them. Other targets:

| target | what it runs |
|---|---|
| `make layout` | the Magic scripts of the seven leaves and then hv_afe, writing build/layout/BLOCK.gds |
| `make wire-loads` | benches/wire_loads.csv from the drawn hv_afe's own wires (layout/wire_loads.py); `make wire-loads-check`, part of `make test`, fails if the committed table differs |
| `make logic` | the SAR's self-checking testbench and reset test in Icarus |
| `make flow` | hv_sar through the stock OpenROAD flow on sky130hd in build/flow, then its routed slack at the slow and fast corners |
| `make sim-fresh` | `make sim` on a copy of the checkout's files in build/fresh, as a fresh clone would run it (part of `make test`) |
| `make drift-mismatch` | the drift bench on its 16 mismatch samples |
| `make drift-fullscale` | the drift bench with a planted input offset of +8 °C and then -8 °C (`FULLSCALE_C`), so the held code is near ±27 |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, and the whole circuit at two of them (build/crossings) |
| `make residual-parts` | the calibration bench on its 30 mismatch samples at tt with the parts of each residual printed, and the worst sample's parts (build/residual-parts) |
| `make model-vs-circuit` | the model's calibration against the whole circuit's at 12 planted input offsets across the DAC range, at tt and at ff_hot with 3.0 V (build/model-vs-circuit) |
| `make carry` | power-up searches with input offsets planted to read ±7.7 and ±23.7 steps before trim, in both output modes, at every corner and at ff_hot with 3.0 V (build/carry) |
| `make mode-change` | the calibration bench's own sequence at the three corners, printed without its rows: power-up in differential mode, a `cal_req` in single-ended mode, then back (build/mode-change) |
| `make model-records-corners` | the model's records at tt, ss_cold and ff_hot: output over ±8 °C, residual over 2001 untrimmed offsets, noise spectrum (build/model) |

The last eight are outside CI, and their results are recorded in doc/design_notes.rst and doc/datasheet.rst. Those records were made before the top level was drawn, on hv_core, hv_comp and hv_bias extracted and the other blocks as schematics; none of the eight was run again on the drawn top level.

`make test` runs the unit tests with pytest, checks benches/wire_loads.csv against the layout, and then `signoff run` on each configuration in `signoff/`: hunvelt.toml (every row of the specification, on hv_afe extracted flat), on eight cores, and beside it, one after the other on two cores, `make sim-fresh` and the blocks' own configurations: hv_afe.toml (DRC, LVS and the 2 °C step at the pin of the extracted top level), hv_core.toml (the sensitivity of the extracted hv_core alone), hv_comp.toml, hv_lsup.toml and hv_lsdn.toml (the single-ended residual of the whole circuit with that block extracted), hv_cmpsel.toml (the differential residual with the extracted hv_cmpsel), hv_outsw.toml (the 2 °C step read at the pin through the extracted switch) and hv_bias.toml (the bias start-up), each with its DRC, LVS and extraction. The reports of both lanes are printed when both have ended. `signoff` is a tool that the project needs and does not carry: the project's sign-off command, installed on the machine. Only `SIGNOFF PASS` on its last line means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason.

The project also needs ngspice 45 with XSPICE `d_cosim`, Icarus Verilog 13, Magic, OpenROAD with Yosys and KLayout, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 kit under `$PDK_ROOT`, and Python 3 with pytest and numpy (matplotlib for doc/plots.py, and KLayout's Python module for layout/plot_layout.py). `.ci/run` installs the Python packages and Debian's `make` and `patch`, and stops with an error if a tool that no registry serves is missing.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit per block |
| layout/ | one Magic script a drawn block (hv_core, hv_comp, hv_bias, hv_cmpsel, hv_outsw, hv_lsup, hv_lsdn and the top level hv_afe), primitives.tcl (the drawing helpers that they share), plot_layout.py (their pictures) and wire_loads.py (the drawn top level's wire loads for the leaf configurations) |
| rtl/ | hv_sar.sv |
| flow/ | the OpenROAD flow's configuration, constraints and script for hv_sar |
| model/ | the Python model of errors and noise, and its records |
| benches/ | ngspice decks and the Python command benches, with the modules that they share (`deck.py` for the runs, `probes.py` for netlist reading and device probes, `measure.py`, `circuits.py` for the pin drivers of hv_afe and hunvelt, `searches.py` for the calibration plans and `held.py` for the held codes), wire_loads.csv (generated by layout/wire_loads.py); crossings.toml adds the corners of the crossings run |
| signoff/ | copies of the locked limits (.limits.toml of hunvelt and of each drawn block), hunvelt.toml, one configuration a drawn block (hv_afe, hv_core, hv_comp, hv_bias, hv_cmpsel, hv_outsw, hv_lsup, hv_lsdn), pending |
| tests/ | unit tests, the SAR testbenches (`tests/rtl`), fault patches (`tests/faults`) and project-written inputs (`tests/cases`) |
| doc/ | datasheet.rst and its plots (made by plots.py), floorplan.rst, design_review.rst, design_notes.rst |
