Hunvelt differential temperature sensor
=======================================

Hunvelt measures the temperature difference between two points of a die, for example a hot spot of a processor against a quiet corner. Each point holds a diode-connected ``pnp_05v5`` transducer fed with 5 µA. A symmetrical OTA turns the difference of their emitter-base voltages into a single-ended output around mid-supply, at about 83 mV per °C of difference. The IP is built on SKY130 with 5 V devices on a 3.0 to 3.6 V analog supply, and its calibration logic runs on 1.6 to 1.95 V.

The offset of the transducers and the OTA is cancelled at power-up and on request, by injecting a binary-weighted current into the diode load of one OTA branch or the other. Neither transducer nor either half of the input pair is trimmed, so the gain to each transducer stays the same at every code (*Automatic DC Offset Cancellation in Built-in Differential Temperature Sensors*, M. Mashayekhi, Universitat Politècnica de Catalunya, 2012, Sections 5.2 and 5.3). A successive-approximation search sets the code, comparing the output with a mid-supply reference through a preamp and a StrongARM latch.

How it works
------------

The two emitters drive the PMOS input pair of a three-current-mirror OTA (*Differential Temperature Sensors in 0.35 µm CMOS Technology*, E. Aldrete-Vidrio, D. Mateo, J. Altet, THERMINIC 2005, Section 3). The pair's drain currents are copied four times (B = 4) into a poly load resistor R_L tied to an on-chip vdda/2 divider, so the gain is B·gm1·(R_L + R_div/4). A constant-gm bias makes gm1 follow 1/R_B, and the gain becomes a ratio of device sizes and of matched resistors.

The injection DAC has 31 equal steps and a half step, steered into either diode load or into a dump node. Its reference is temperature-flat in volts, so one step is a fixed input voltage and a code held after calibration tracks a threshold-type offset over temperature. One step is about 0.30 °C at 27 °C. In °C the step follows the transducer slope, from 0.26 °C at 125 °C on slow devices to 0.33 °C at -40 °C on fast devices, and the full correction of 31.5 steps covers more than ±8 °C everywhere.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - pin
     - direction
     - function
   * - vdda, vdig, vss
     - supply
     - analog supply, logic supply, ground
   * - clk
     - in
     - 1 MHz clock, running through reset
   * - rst_n
     - in
     - held low until both supplies are final, across at least one rising clock edge
   * - cal_req
     - in
     - a rising edge while idle starts a search of both pairs; at least two clock periods wide, ignored during the wait cycles, during a search, while asleep and in the wait after a wake
   * - trim_load
     - in
     - level; while high the code comes from ``trim_code5..0`` and ``trim_half``, no search runs and ``done`` is high
   * - trim_code5..0, trim_half
     - in
     - sign, magnitude and half step applied while ``trim_load`` is high; held steady from before ``trim_load`` rises until two cycles after it falls
   * - fd
     - in
     - output mode, 1 for the fully differential output; taken when reset is released and when a ``cal_req`` is accepted, never on its own edge
   * - pair
     - in
     - sensing pair, 0 for xqa and xqb, 1 for xqc and xqd; applied three rising edges after it moves, or at the end of a search
   * - ena
     - in
     - level; low puts the analog side to sleep once the power-up search has ended, high wakes it with the kept code
   * - vmid
     - in
     - mid-supply reference for the comparator
   * - vout
     - out
     - sensor output, connected while ``done`` is high and in the wait after a wake; valid 4 µs after ``done`` rises at power-up and after a request
   * - voutn
     - out
     - second output of the differential mode, connected as ``vout`` is in that mode, open in the single-ended mode; in the differential mode valid 4 µs after ``done`` rises at power-up and after a request
   * - done, code5..0, half
     - out
     - the selected pair has a code and no search runs, and the code applied (``code5`` is the sign)

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - condition
     - min
     - max
   * - analog supply vdda (V)
     - 3.0
     - 3.6
   * - logic supply vdig (V)
     - 1.6
     - 1.95
   * - junction temperature (°C)
     - -40
     - 125
   * - clock frequency (MHz)
     - 1
     - 1
   * - load on vout and on voutn (pF)
     -
     - 2
   * - offset before trim that the calibration cancels (°C)
     - -8
     - 8

Sequence
--------

``rst_n`` is released once both supplies are final. The SAR then waits four cycles while the bias and the OTA settle and takes the sign at code 0 in cycle 5. It resolves the five magnitude bits MSB first: the 16-step trial is applied in cycle 6 and strobed in cycle 7, the 8-step trial applied in 8 and strobed in 9, and the trials of 4, 2 and 1 steps strobed in cycles 10 to 12. In cycle 13 it applies the final code with the half step on and asserts ``done``. The comparator is strobed while the clock is low, so each decision sees an output that has settled for 500 ns, or 1.5 µs for the two largest trials, and it is never strobed after ``done``. The first trial moves the output by about 400 mV, and with one window it was still more than half a step short at its strobe on the extracted circuit. ``vout`` is connected once ``done`` is high. The pin then settles from wherever it floated while the switch was open, so read ``vout`` no earlier than 4 µs after ``done`` rises. At power-up only the pair that ``pair`` selects when reset is released is searched. A ``cal_req`` after ``done`` searches both pairs without the wait, because the bias is already up, and ``done`` rises 17 cycles after the edge that accepts it. The second sensing pair and power-down have their own sections below.

With the half step on, the correction lies in the middle of the interval that the search found, so the quantisation residual is at most half a step. For example, an offset of +1.0 °C at a step of 0.30 °C gives a code of sign 1, magnitude 3, and a correction of -3.5 steps (-1.05 °C), leaving -0.05 °C.

Characteristics
---------------

Every whole-circuit figure below comes from benches that simulate hv_afe extracted flat from its layout, every leaf and every wire between the blocks as drawn ("extracted top level" below), with the SAR in Icarus where the bench needs it. The gain bench simulates hv_bias, hv_core, hv_cmpsel and hv_comp, each extracted alone, with the drawn wires' loads ("four leaves extracted"). They were printed by ``signoff run`` in the CI run (``.ci/run`` on a clean clone) of commit 0003d76. The table holds the single-ended mode on the first sensing pair, and the differential mode and the second pair have their own sections below. The model covers the single-ended mode only. The corners are tt (3.3 V, 27 °C), ss_cold (slow devices, high resistors and capacitors, 3.0 V, -40 °C) and ff_hot (fast devices, low resistors and capacitors, 3.6 V, 125 °C). Min and max are over the three corners, or over the samples where the row says so.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - parameter
     - limit
     - typical
     - min
     - max
     - source
   * - sensitivity (mV/°C)
     - 60 to 120
     - 82.72
     - 78.36
     - 89.09
     - four leaves extracted, gain bench
   * - gain asymmetry, calibrated code (%)
     - ≤ 5
     - 0.005
     - 0.005
     - 0.019
     - four leaves extracted, gain bench
   * - gain asymmetry, code +31 (%)
     - ≤ 5
     - 0.40
     - 0.39
     - 0.61
     - four leaves extracted, gain bench
   * - gain asymmetry, code -31 (%)
     - ≤ 5
     - 0.65
     - 0.65
     - 0.85
     - four leaves extracted, gain bench
   * - residual offset after calibration (°C)
     - ≤ 0.3
     - 0.041
     - 0.041
     - 0.133
     - extracted top level, calib bench
   * - residual offset, 30 mismatch samples at tt (°C)
     - ≤ 0.3
     -
     - 0.015
     - 0.202
     - extracted top level, calib bench
   * - offset before trim (°C)
     - printed
     - 0.196
     - 0.048
     - 0.314
     - extracted top level, calib bench
   * - offset before trim, 30 samples, 3σ bounds (°C)
     - printed
     -
     - -2.48
     - 3.25
     - extracted top level, calib bench
   * - ambient drift after calibration at 27 °C (°C/°C)
     - ≤ 0.02 (stretch 0.005)
     - 0.00050
     - 0.00037
     - 0.00072
     - extracted top level, drift bench
   * - ambient drift, 16 mismatch samples at tt (°C/°C)
     - ≤ 0.02
     -
     - 0.00028
     - 0.00327
     - extracted top level, drift bench
   * - bias start-up and calibration (cycles of 1 MHz)
     - ≤ 16
     - 13
     - 13
     - 13
     - extracted top level, startup bench
   * - input-referred noise, 1 Hz to 10 kHz (°C rms)
     - ≤ 0.02
     - 0.0065
     -
     -
     - extracted top level, .noise at tt
   * - analog supply current at 3.3 V after calibration (µA)
     - ≤ 170
     - 110.1
     -
     -
     - extracted top level, idd bench
   * - 2 °C step through the whole circuit (mV/°C)
     - 60 to 120
     - 82.74
     - 78.37
     - 89.12
     - extracted top level, func bench
   * - bias settling after a 1 µs ramp (µs)
     - ≤ 16, and ≤ 3 before the first strobe (project row)
     - 2.74
     - 2.30
     - 2.74
     - extracted hv_bias, bias bench
   * - model against transistors, ±2 °C step (%)
     - ≤ 5
     - 0.0067
     - 0.0067
     - 0.0448
     - model and seven leaves extracted, model bench
   * - output against its best-fit line over ±3 °C (%)
     - ≤ 3 (stretch)
     - 0.0063
     - 0.0059
     - 0.0082
     - model, model bench
   * - half unit (steps), project rows
     - 0.4 to 0.6
     - 0.498 to 0.501
     - 0.494
     - 0.502
     - model, DAC levels from seven leaves extracted
   * - DAC step (°C)
     - printed
     - 0.306
     - 0.296
     - 0.315
     - four leaves extracted, gain bench
   * - DAC range, 31.5 steps (°C)
     - ≥ 8
     - 9.64
     - 8.36 (ss, 125 °C)
     - 9.93
     - four leaves extracted, gain bench
   * - logic testbench failures (644 cases), outputs unknown after reset
     - 0, 0
     - 0, 0
     -
     -
     - RTL in Icarus, logic bench
   * - SAR route violations, worst setup and hold slack (ns)
     - 0, ≥ 0
     - 0, 8.51, 0.08
     -
     -
     - routed layout, flow bench

The noise figure is an estimate from ``.noise`` at a mid code with the comparator idle, because ngspice has no periodic noise analysis and its devices are silent in transient. The kit's fully-on 5 V NMOS devices make negative thermal noise in ``.noise``, and the noise bench checks that their share of the total stays under 1 %. In the CI run of commit 0003d76 it was 0.0042 % at tt in the single-ended mode and 0.0043 % in the differential one, against about 1e-12 % before the pair switches, which are such devices in series with the OTA gates.

Differential output
-------------------

With ``fd`` high the output is ``vout - voutn``. hv_core then turns on a second output stage, the mirror image of the first: four copies of each diode load and a second PMOS mirror drive ``von`` the opposite way to ``vo``, through a second R_L to the divider tap. The two signal currents into the tap cancel, so the gain is 2·B·gm1·R_L, 0.94 of the single-ended gain in the extracted circuit (77.3 against 82.6 mV/°C at tt). The comparator compares ``vo`` with ``von``, chosen by hv_cmpsel in place of ``vmid``, so the same search nulls ``vout - voutn``. In single-ended mode the second stage's gates are held off and it carries no current, so ``von`` rests at the tap and the single-ended gain and current are as they were. The stage takes 40 µA more.

Each output is a resistive load to the tap, so the common mode needs no loop. It is the tap, near vdda/2, plus the two stages' current mismatch times R_L, and the DAC does not correct it. ``voutn`` is connected once ``done`` is high in differential mode, and is left open in single-ended mode.

The SAR takes ``fd`` when reset is released and when it accepts a ``cal_req``, and never on an edge of ``fd`` alone, because a search started by it could run while the monitored block is hot and would then null the real difference. To change the mode, set ``fd`` no later than ``cal_req`` rises and raise ``cal_req`` while ``done`` is high and the monitored block is idle. The request is accepted on the third rising clock edge. The search that changes the mode waits one cycle for the second stage to turn on or off, then takes the sign and five bits, and ``done`` rises 18 cycles after the accepting edge (17 when the mode stays), because a request searches both pairs. For example, with ``fd`` raised at any time after power-up, a ``cal_req`` raised 2 µs after ``done`` gives ``done`` again about 21 µs later, and ``voutn`` carries the differential output from then on.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - parameter
     - limit
     - typical
     - min
     - max
     - source
   * - sensitivity, vout - voutn (mV/°C)
     - 60 to 120
     - 77.31
     - 73.46
     - 83.14
     - four leaves extracted, gain bench
   * - gain asymmetry, calibrated code (%)
     - ≤ 5
     - 0.0004
     - 0.0003
     - 0.0004
     - four leaves extracted, gain bench
   * - gain asymmetry, code +31 (%)
     - ≤ 5
     - 0.025
     - 0.019
     - 0.036
     - four leaves extracted, gain bench
   * - gain asymmetry, code -31 (%)
     - ≤ 5
     - 0.025
     - 0.019
     - 0.036
     - four leaves extracted, gain bench
   * - residual offset after calibration (°C)
     - ≤ 0.3
     - 0.155
     - 0.149
     - 0.160
     - extracted top level, calib bench
   * - residual offset, 30 mismatch samples at tt (°C)
     - ≤ 0.3
     -
     - 0.005
     - 0.217
     - extracted top level, calib bench
   * - offset before trim, 30 samples, 3σ bounds (°C)
     - printed
     -
     - -2.67
     - 3.07
     - extracted top level, calib bench
   * - output common mode (vout + voutn)/2 - vmid after calibration (mV)
     - printed
     - 23.6
     - 4.4
     - 41.7
     - extracted top level, calib bench
   * - output common mode, 30 mismatch samples at tt (mV)
     - printed
     -
     - -3.4
     - 53.7
     - extracted top level, calib bench
   * - ambient drift after calibration at 27 °C (°C/°C)
     - ≤ 0.02
     - 0.00016
     - 0.00013
     - 0.00017
     - extracted top level, drift bench
   * - input-referred noise, 1 Hz to 10 kHz (°C rms)
     - ≤ 0.02
     - 0.0064
     -
     -
     - extracted top level, .noise of vo - von at tt
   * - analog supply current at 3.3 V after calibration (µA)
     - ≤ 170
     - 150.6
     -
     -
     - extracted top level, idd bench
   * - 2 °C step through the whole circuit (mV/°C)
     - 60 to 120
     - 77.33
     - 73.49
     - 83.15
     - extracted top level, func bench
   * - DAC step (°C)
     - printed
     - 0.308
     - 0.297
     - 0.317
     - four leaves extracted, gain bench

The figures come from the same CI run as the table above, each from the differential search's own code on the first pair. The calibration and drift benches hold every search in one transient: the power-up search in differential mode, then ``fd`` low and a ``cal_req`` that searches both pairs single-ended, a change of pair, and at the corners ``fd`` high and a second ``cal_req``. On the nominal die the differential offset before trim is within 0.001 °C of zero at every corner, so the search ends at +0.5 steps and leaves half a step, the largest residual that the rounding allows.

Second sensing pair
-------------------

Transducers xqc and xqd sense a second pair of points, each with its own 5 µA feed. All four transducers stay biased in every mode, and four NMOS switches (W = 2 µm, L = 0.5 µm) connect the OTA's input gates to xqa and xqb or to xqc and xqd under ``pair_sel``. The switches carry no current, so their on-resistance (1.5 kΩ at ss_cold) adds no offset, gain error or drift, and a change of pair is only a step at the OTA's input. In hv_core each end holds one transducer of each pair side by side, so each pair spans the full height of the cell (doc/floorplan.rst). The second pair's feeds add 10 µA to the supply current.

The pin ``pair`` selects the pair, 0 for xqa and xqb and 1 for xqc and xqd. The SAR keeps a code and a valid flag for each pair and drives ``pair_sel`` through a level shifter, so the analog side never sees the pin. At power-up it searches only the pair that ``pair`` selects when reset is released, and calibration still ends at cycle 13. A ``cal_req`` searches both pairs in the mode that ``fd`` selects, pair 0 first, with one wait cycle between them while the OTA input steps to pair 1, and then applies the selected pair's code. To calibrate both pairs, raise ``cal_req`` once while both monitored blocks are idle. To read the other pair, change ``pair``: after its two-flop synchroniser the other pair's code and ``pair_sel`` are applied on one clock edge, with ``done`` high. ``code5..0`` and ``half`` always show the code applied.

.. list-table::
   :header-rows: 1

   * - event
     - pairs searched
     - ``done`` and the output
   * - power-up
     - the pair that ``pair`` selects when reset is released
     - ``done`` rises at cycle 13
   * - ``cal_req``
     - pair 0, one wait cycle, then pair 1, in the mode that ``fd`` selects
     - ``done`` low from the accepting edge; it rises 17 cycles later (18 with a change of mode) with the selected pair's code
   * - ``pair`` changed, the new pair has a code
     - none
     - its code and ``pair_sel`` are applied on the third rising edge after the pin moves; ``done`` stays high
   * - ``pair`` changed, the new pair has had no search since reset
     - none
     - ``done`` falls on the third rising edge and the output switches open, until a ``cal_req``
   * - ``pair`` changed during a search
     - the search goes on
     - the change is applied at the search's end, as above

The figures below come from the CI run of commit 0003d76, each from the second pair's own search. At each corner the calibration transient holds a power-up search in differential mode on pair 0, a ``cal_req`` that searches both pairs single-ended, a change of pair, and a ``cal_req`` that searches both pairs differentially; a mismatch sample runs the first three. On the nominal die the two pairs are drawn alike and have no mismatch, so at the corners each figure equals the first pair's to the printed digit, and a change of pair moves the output by a fraction of a mV. The time from the ``pair`` edge is then the synchroniser's 2.75 µs, after which the output never leaves the 1 mV band. In the mismatch samples each pair's transducers, feeds and switches are their own draw and the two codes differ; the output steps by up to 35.5 mV and is within 1 mV of its final value at most 1.54 µs after the edge that applies the new code. The drift of the second pair is judged at the corners; the 16 drift samples run the first pair.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - parameter
     - limit
     - typical
     - min
     - max
     - source
   * - sensitivity (mV/°C)
     - 60 to 120
     - 82.72
     - 78.36
     - 89.09
     - four leaves extracted, gain bench
   * - gain asymmetry, calibrated code (%)
     - ≤ 5
     - 0.005
     - 0.005
     - 0.019
     - four leaves extracted, gain bench
   * - gain asymmetry, code +31 (%)
     - ≤ 5
     - 0.40
     - 0.39
     - 0.61
     - four leaves extracted, gain bench
   * - gain asymmetry, code -31 (%)
     - ≤ 5
     - 0.65
     - 0.65
     - 0.85
     - four leaves extracted, gain bench
   * - residual offset after calibration (°C)
     - ≤ 0.3
     - 0.041
     - 0.041
     - 0.133
     - extracted top level, calib bench
   * - residual offset, 30 mismatch samples at tt (°C)
     - ≤ 0.3
     -
     - 0.007
     - 0.166
     - extracted top level, calib bench
   * - offset before trim, 30 samples, 3σ bounds (°C); the first pair's are -2.48 and 3.25
     - printed
     -
     - -2.53
     - 3.06
     - extracted top level, calib bench
   * - ambient drift after calibration at 27 °C (°C/°C)
     - ≤ 0.02
     - 0.00050
     - 0.00037
     - 0.00072
     - extracted top level, drift bench
   * - input-referred noise, 1 Hz to 10 kHz (°C rms)
     - ≤ 0.02
     - 0.0065
     -
     -
     - extracted top level, .noise at tt
   * - 2 °C step through the whole circuit (mV/°C)
     - 60 to 120
     - 82.74
     - 78.37
     - 89.12
     - extracted top level, func bench
   * - residual offset after calibration, differential mode (°C)
     - ≤ 0.3
     - 0.154
     - 0.149
     - 0.159
     - extracted top level, calib bench
   * - 2 °C step through the whole circuit, differential mode (mV/°C)
     - 60 to 120
     - 77.33
     - 73.49
     - 83.15
     - extracted top level, func bench
   * - bias start-up and calibration with ``pair`` high (cycles of 1 MHz)
     - ≤ 16
     - 13
     - 13
     - 13
     - extracted top level, startup bench
   * - output step at a change of pair, nominal die (mV)
     - printed
     - 0.36
     - 0.30
     - 0.44
     - extracted top level, calib bench
   * - output step at a change of pair, 30 mismatch samples at tt (mV)
     - printed
     -
     - 0.70
     - 35.5
     - extracted top level, calib bench
   * - from the ``pair`` edge until ``vout`` stays within 1 mV of its final value, nominal die (µs)
     - printed
     - 2.75
     - 2.75
     - 2.75
     - extracted top level, calib bench
   * - the same, 30 mismatch samples at tt (µs)
     - printed
     -
     - 2.75
     - 4.29
     - extracted top level, calib bench

Power-down
----------

With ``ena`` low the analog side sleeps and the SAR keeps both pairs' codes. hv_bias pulls its PMOS gate lines (``pgate``, ``vbp``, ``vbd``, and the boost and follower gates) to the rails and ``vbn`` to vss, so every mirror is off. The start-up's injector is disconnected by a series switch, because clamping the start-up node instead would leave its pull-ups drawing 0.6 to 0.8 µA. hv_core cuts its vdda/2 divider at both rails, so ``vref`` floats and no path is left, and hv_comp's preamp has no tail current with ``vbn`` low and no strobe. Every switch is off while the sensor runs and carries only its leakage, so no figure of the sections above moves.

To sleep, lower ``ena`` at any time after the power-up search. The sensor sleeps from the third rising clock edge after the pin falls: ``done`` falls, both output switches open, a search under way is dropped and the previous codes are kept, and ``code5..0`` and ``half`` show the code that a wake will apply. A ``cal_req`` while asleep is ignored. The power-up search always runs, whatever ``ena`` is when reset is released, so that every pair can have a code; with ``ena`` low it ends straight into sleep and ``done`` stays low.

To wake, raise ``ena``. On the third rising edge the bias restarts, the selected pair's kept code is applied and the output switches close, and ``done`` rises six edges later, the ninth after the pin. A wake never searches, because the monitored block may be hot then and a search would null a real difference. If the selected pair has no code in the present mode, ``done`` stays low until a ``cal_req``. The six cycles cover the bias restart (the DAC current is within 0.5 % about 3.2 µs after ``ena_sel`` rises on the extracted hv_bias at tt) and the settling of the output and the pin from wherever the pin floated while asleep.

A few cases follow from these rules. A ``cal_req`` raised during the wait after a wake is ignored, so one raised together with ``ena`` on a pair with no code leaves ``done`` low until a second ``cal_req``. A request that changes the mode and is cut short by a sleep leaves codes found in the old mode, which are not applied in the new one, so ``done`` stays low after the wake until a ``cal_req``. A trimmed code does not survive a sleep once ``trim_load`` is low, because the wake applies the kept code; keep ``trim_load`` high to hold a trimmed code across a sleep. An ``ena`` pulse that any rising clock edge samples low causes a whole sleep and the wait.

.. list-table::
   :header-rows: 1

   * - pin or node while asleep
     - state
   * - ``done``
     - low
   * - ``code5..0``, ``half``
     - the kept code of the selected pair (or the trimmed code while ``trim_load`` is high)
   * - ``vout``, ``voutn``
     - open; at 125 °C the switch junctions pull a floating pin toward vdda, about 0.1 V/ms by hand
   * - ``cmp`` strobe
     - held low
   * - ``clk``
     - must keep running for the wake to be seen

The figures below come from the CI run of commit 0003d76. The sleep bench runs one transient a corner: the power-up search with an input offset planted for a code of -30.5 steps, sleep, the pin pulled to 0.95 vdda through 100 kohm, a wake, then a second sleep that cuts a ``cal_req`` search short and a wake that must show the kept code. The supply currents are averaged from 12 to 22 µs after ``ena`` falls, while the last of the discharge still decays; the bias bench gives hv_bias alone after 16 to 20 µs.

.. list-table::
   :header-rows: 1
   :widths: 34 14 10 10 10 22

   * - parameter
     - limit
     - tt
     - ss_cold
     - ff_hot
     - source
   * - analog supply current with ``ena`` low (µA), project row standby_current
     - ≤ 1
     - 0.066
     - 0.054
     - 0.130
     - extracted top level, sleep bench
   * - logic supply current with ``ena`` low (µA)
     - printed
     - 0.012
     - 0.010
     - 0.079
     - level shifters and pin buffers, sleep bench
   * - rising clock edges from the ``ena`` edge to ``done``, project row wake_cycles
     - ≤ 16
     - 9
     - 9
     - 9
     - extracted top level, SAR in Icarus, sleep bench
   * - output at ``done`` after a wake against before sleep, code -30.5, pin preset near vdda (°C), project row wake_shift
     - ≤ 0.05
     - 0.0003
     - 0.0008
     - 0.0004
     - extracted top level, sleep bench
   * - sleep current of hv_bias alone (nA), project row bias_standby_current
     - ≤ 1000
     - 0.14
     - 0.13
     - 1.70
     - extracted hv_bias, bias bench
   * - DAC current within 0.5 % after ``ena_sel`` rises (µs)
     - printed
     - 3.25
     - 2.60
     - 3.15
     - extracted hv_bias, bias bench

Model records
-------------

The model's records are too long for CI. ``make model-records-corners`` on commit 39265fb (with documents and comments changed only) ran the model bench at each corner and wrote, from its parameters, the output over ±8 °C, the residual after the model's own calibration over 2001 offsets from -8.5 to +8.5 °C, and the noise spectrum.

.. list-table::
   :header-rows: 1

   * - record (model)
     - tt
     - ss_cold
     - ff_hot
   * - slope of the best-fit line over ±8 °C (mV/°C)
     - 82.58
     - 78.25
     - 88.90
   * - worst distance from that line over ±8 °C (% of the swing)
     - 0.071
     - 0.072
     - 0.082
   * - worst residual over 2001 offsets (°C)
     - 0.159
     - 0.163
     - 0.155
   * - offsets left above 0.3 °C
     - 0 of 2001
     - 0 of 2001
     - 0 of 2001
   * - noise, 1 Hz to 10 kHz (°C rms)
     - 0.0065
     - 0.0067
     - 0.0061
   * - half unit (steps)
     - 0.498 to 0.501
     - 0.497 to 0.502
     - 0.494 to 0.502

The model takes each code's level under an input offset planted to hold the output near mid, as in use (doc/design_notes.rst, "Model off its fitted code"). ``make model-vs-circuit`` on commit 6c51f9d calibrated the whole circuit and the model at 12 planted offsets from -8 to +8 °C: the codes agree at all 12 at tt and at 11 of 12 at ff_hot with 3.0 V, where the circuit ended one step away with a residual of 0.215 °C, still inside the limit. It was not run again after the second output stage was drawn.

Curves
------

The plots are made by ``doc/plots.py`` from the bench logs of the runs named in each caption and from the model's records (``python3 doc/plots.py --calib SPEC --drift SPEC --model build/model --source ...``).

.. figure:: datasheet_transfer.png

   Output against the temperature difference at the calibrated code, at the three corners (model, with its parameters from block runs on the three extracted blocks at each corner, ``make model-records-corners`` on commit 39265fb).

.. figure:: datasheet_residual.png

   Residual offset after calibration against the offset before trim: the 30 mismatch samples of the whole circuit at tt and in differential mode (CI run of 39265fb), and the model's single-ended residual over 2001 offsets across the DAC range at tt. The residual is at most half a step plus the comparator's offset, except where a decision near its threshold goes the other way.

.. figure:: datasheet_drift.png

   Offset with the code held after one calibration at 27 °C, against the ambient temperature, in both modes at the three corners and in single-ended mode on the 16 mismatch samples (drift bench, CI run of 39265fb).

.. figure:: datasheet_noise.png

   Input-referred noise density at tt (``.noise`` on hv_afe with the three blocks extracted, model bench, ``make model-records-corners`` on commit 39265fb).

Layout
------

Every analog block is drawn, each by one Magic script that places the kit's device generators and wires them by hand, and the top level hv_afe places the drawn leaves and wires them together. Every whole-circuit bench simulates hv_afe extracted flat from its layout (Magic, capacitance only), leaves and wires together. doc/floorplan.rst describes the arrays and their matching, the wires between the blocks, and each block's own sign-off.

.. list-table::
   :header-rows: 1

   * - block
     - size (µm)
     - matching
   * - hv_core
     - 283.9 × 460.8
     - one transducer of each pair at each end, the two pairs side by side, input pair, both stages' mirrors and loads common-centroid with dummies in shared arrays, DAC units in a symmetric 8 × 8 array, divider and both R_L from identical segments
   * - hv_comp
     - 56.2 × 158.0
     - preamp pair A B B A with dummies in its isolated p-well, StrongARM and SR latch mirrored about one axis, loads interleaved, MIM capacitors side by side
   * - hv_bias
     - 244.3 × 359.1
     - reference device between the two rows of degenerated units, R_B inside the R_D segments with dummies, follower pair side by side, 51 vbd units about one centre
   * - hv_cmpsel
     - 15.5 × 36.5
     - the two transmission gates mirrored about ``inn``, which runs on the axis between them
   * - hv_outsw
     - 11.5 × 36.5
     - one cell for both outputs
   * - hv_lsup, hv_lsdn
     - 18.4 × 11.1, 11.2 × 11.1
     - one rail frame, so a row abuts; hv_lsup's cross-coupled pair and pull-downs mirrored about one axis
   * - hv_afe
     - 653.2 × 509.9
     - shifter row at the vdig edge, code lines kept apart from the comparator's inputs in the channel, with the vss and vdda tracks between them, transducer ends at the bottom and top of hv_core

Each block exists in these views. The schematic is the hand-written SPICE subcircuit in ``cells/``; the layout is ``build/layout/BLOCK.gds``, written by ``make layout`` from ``layout/BLOCK.tcl``; the extracted netlist is the one that signoff writes into ``build/signoff/CONFIG/netlists/`` (Magic, capacitance only); the model is ``model/hunvelt_model.py``, whose parameters come from decks of the extracted leaves.

.. list-table::
   :header-rows: 1

   * - block
     - schematic
     - layout
     - extracted netlist, simulated by
     - model
   * - hv_core
     - cells/hv_core.spice
     - layout/hv_core.tcl
     - flat in hv_afe for every whole-circuit bench; alone for the gain and model benches and hv_core.toml
     - gain, DAC levels and half unit, from decks of the extracted leaves
   * - hv_comp
     - cells/hv_comp.spice
     - layout/hv_comp.tcl
     - flat in hv_afe; alone for the gain, model and comp benches and hv_comp.toml
     - trip point, from a bisection on the extracted comparator
   * - hv_bias
     - cells/hv_bias.spice
     - layout/hv_bias.tcl
     - flat in hv_afe; alone for the bias, gain and model benches and hv_bias.toml
     - none of its own; it biases the decks of the other terms
   * - hv_cmpsel
     - cells/hv_cmpsel.spice
     - layout/hv_cmpsel.tcl
     - flat in hv_afe; alone for the gain bench and hv_cmpsel.toml
     - none of its own
   * - hv_outsw
     - cells/hv_outsw.spice
     - layout/hv_outsw.tcl
     - flat in hv_afe; alone for hv_outsw.toml
     - none of its own
   * - hv_lsup, hv_lsdn
     - cells/hv_lsup.spice, cells/hv_lsdn.spice
     - layout/hv_lsup.tcl, layout/hv_lsdn.tcl
     - flat in hv_afe; alone for the model's comparator deck, the shift bench, hv_lsup.toml and hv_lsdn.toml
     - none of their own
   * - hv_afe
     - cells/hv_afe.spice
     - layout/hv_afe.tcl
     - flat, for func, noise, calib, sleep, startup, idd and drift, and hv_afe.toml
     - output noise spectrum, from .noise on hv_afe's schematic over the extracted leaves and the drawn wires
   * - hv_sar
     - rtl/hv_sar.sv
     - routed by the OpenROAD flow (flow/)
     - simulated as RTL in Icarus through d_cosim
     - the search's decisions

.. figure:: hv_afe_layout.png

   hv_afe as drawn by ``layout/hv_afe.tcl``: the shifter row along the bottom, the channel of tracks, and hv_bias, hv_comp, hv_cmpsel with the output switches, and hv_core along it.

.. figure:: hv_core_layout.png

   hv_core as drawn by ``layout/hv_core.tcl`` (xqa and xqc at the bottom, xqb and xqd at the top).

.. figure:: hv_comp_layout.png

   hv_comp as drawn by ``layout/hv_comp.tcl`` (the preamp pair at the bottom, the loads and capacitors at the top).

.. figure:: hv_bias_layout.png

   hv_bias as drawn by ``layout/hv_bias.tcl`` (the resistor array at the bottom, the vbd diode block at the top).
