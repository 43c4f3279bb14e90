Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix.

Sensitivity read at less than half its value
--------------------------------------------
The first core bench gave 37.5 mV/C at tt. It measured vout against the divider tap vref, but the OTA output current also flows through the divider's Thevenin resistance, so vref moves with vout. The sensitivity is now always taken against vmid, which is what the comparator and the user see. The core then gave 82.8 mV/C.

DAC step of 0.42 C with a wide reference diode
----------------------------------------------
A bench stand-in for vbd used one W=16 L=20 diode for sixteen W=1 L=20 units. The kit's narrow-width terms made each W=1 copy carry far more than a sixteenth, and the step came out at 0.42 C. Every ratio in the DAC and its reference is now made of repeated unit instances, and the step came out at 0.24 C at tt (raised later for the range, below).

vbd settled too slowly
----------------------
I_D alone (about 1.1 uA) needed about 3 us to slew the 3 pF of 64 sub-device gates on vbd down from vdda, and never settled within the bench at ss_cold. hv_bias now has a slew boost: eight unit copies of vbd are compared with a weak sink off vbn, and a small PMOS pulls vbd down until the copy wins. It is off in steady state and does not set I_D. The bias bench now settles in 1.7 us at every corner.

Slew boost oscillated
---------------------
The boost's first sense copy was one W=16 L=20 device, which carries 103 nA against 280 nA for sixteen W=1 units. Its sense node sat low and the boost relaxed in a limit cycle. The copy is now built from unit devices.

Weak start-up
-------------
In the first start-up circuit, coupling lifted vbn during the supply ramp and the injector then barely conducted. The start-up was resized, and a deck that forces the zero-current state with .ic shows the injector starting the loop within 0.1 us at all three corners.

Meter currents drifted in the bias bench
----------------------------------------
With trapezoidal integration the DAC-load meter currents drifted by about 1 % over 25 us while every device current stayed constant. The bias bench uses method=gear.

SAR stayed unknown in co-simulation
-----------------------------------
The first calibration bench never saw done. d_cosim starts every Icarus input at 0 without an event, so rst_n made no falling edge, and with no clock during reset the flops kept X. The asynchronous reset then only acts on a clock edge. The benches now run the clock through the supply ramp and reset, as a system clock would. The Icarus reset test of a later issue must cover the same start.

Noise analysis aborted
----------------------
The first noise run stopped with "no such plot". The noise input source had no AC value, and the operating point of the noise analysis did not converge without it. The vmid source now has an AC value of 1.

Measure at the last time point
------------------------------
A measure at exactly the stop time of a transient fails as out of interval, and ngspice keeps the old value. The supply-current bench now runs 0.2 us past its window, and every bench checks that each figure it uses was printed.

Output pin loaded by the user
-----------------------------
With 10 pF on vout, the pin sat near 0.2 V while the output switch was open, and closing it at done pulled the core output down by about 1.2 V. At ff_hot vout was still 121 mV off 3.5 us later. The largest external load is set at 2 pF (time constant about 0.3 us with the 150 kohm output), every whole-circuit bench applies it, and the residual is read 4 us after done.

Comparator loaded the output too much
-------------------------------------
The first preamp (W=24 L=2, bodies at vss, no cascode) put 107 fF on the core output, against the 80 ns settling budget. Cascodes on the pair took the Miller capacitance off, tying the bodies to the tail (an isolated p-well, to be drawn over deep n-well) made the gate-to-body capacitance follow the input, and a pair of W=16 did the rest once the mismatch run showed room. The input now loads 43 fF, and the offset sigma is 1.23 mV over 30 samples.

Comparator offset, hysteresis and kickback
------------------------------------------
The strobe edge pulled the preamp outputs down by 0.8 V through the latch pair's gate capacitance. That pushed the cascodes into triode, and inp (150 kohm) and inn (1 kohm) recovered at different speeds during the decision, which gave 3.7 mV of offset and 18 mV of kickback. A 290 fF MIM capacitor on each preamp output fixed it, with 0.005 mV of nominal offset and 0.34 mV of kickback.

Previous decision biased the next one
-------------------------------------
A NAND SR latch loaded the two latch outputs differently depending on what it held. Equal inverters on both outputs ahead of a NOR latch removed the memory.

Level shifter leakage at ff_hot
-------------------------------
The 1.8 V input inverters at L=0.15 leaked 245 nA at ff_hot. At L=0.5 they leak 3.4 nA or less with the same delay.

DAC range short of 8 C
----------------------
With 64 reference units on vbd the step was 0.241 C at tt and 0.233 C at ff_hot, so 31.5 steps reached only 7.57 C and 7.30 C against the specification's 8 C. Note that a step of exactly 0.25 C reaches only 7.875 C, so the range sets the step. The vbd diode now has 57 units, which raises every DAC current by 12 % and keeps the temperature balance of I_D. The gain bench gives steps of 0.271, 0.278 and 0.262 C and ranges of 8.52, 8.76 and 8.23 C at tt, ss_cold and ff_hot.

Gain compressed at full positive code
-------------------------------------
The larger DAC current put vout 0.75 V above vmid at full positive code, and asym_pos rose from 2.9 % to 6.2 % at ff_hot. The third-mirror output xm8 (W=20, L=8) carries 27 uA there, with 0.9 V of vdsat against 1.09 V of drain-source voltage, so its output conductance rose fourfold. xm7 and xm8 are now W=40, and asym_pos is 0.80 % at ff_hot.

Full-scale asymmetry at fast, hot and 3.0 V
-------------------------------------------
The gain bench at ff_hot with vdd at 3.0 V gave asym_pos 5.55 % and asym_neg 7.11 %. The corners never reach this case, because ff_hot runs at 3.6 V. At code -31 vout sat at 0.84 V, where each xm6 unit (W=8 L=16) had 0.58 V of vdsat, and at code +31 xm8 (W=40 L=8) had 0.62 V of vdsat against 0.83 V of drain-source voltage. The output mirror's gain then depends on vout, so heating either transducer moves vout by a different amount. Every NMOS load and mirror unit is now W=16 L=8, which keeps the area for flicker noise and matching and halves vdsat, and xm7 and xm8 are W=80. The same case now gives 3.02 % and 2.55 % (with the larger DAC step below), and the noise at tt went from 0.0059 to 0.0065 C rms. The three asymmetry figures at ff_hot and 3.0 V are rows of the project's configuration.

DAC range short of 8 C at 125 C
-------------------------------
With 57 reference units the gain bench at tt and 125 C gave a step of 0.2475 C and a range of 7.77 C, and slow devices at 125 C gave 7.84 C. The step in C follows the transducer slope, which is steepest when hot, while the correction is flat in volts, as held-code drift needs. The vbd diode now has 51 units, so the range is 8.28 C on slow devices at 125 C, the worst point found. The step is then largest on fast devices at -40 C, at 0.331 C, where half a step is 0.165 C of the 0.3 C residual budget. The range is a row at every corner, at 125 C on typical and slow devices, and at 3.0 V on fast devices.

Second search from a late cal_req
---------------------------------
A cal_req raised in search cycle 9 or 10 came out of the two-flop synchroniser after done was high, so the SAR took it as a new request and ran a second calibration, although requests during a search must be ignored. The logic bench found it in 4 of its 168 cases. The request was judged by the state when it left the synchroniser rather than when the pin was sampled. done now passes through two flops beside cal_req, and a request is accepted only if done was high when the pin was sampled.

Co-simulation failed in a folder with capitals
----------------------------------------------
ngspice lowercases the vvp path of d_cosim, so a checkout under a folder with capitals in its name could not open the SAR's image, and the calibration bench failed with "&t_done: no such variable", which does not point at the cause. The benches now copy the image into each run folder and name it there. A calibration run from /tmp/exp/CapTest gave the same figures as the checkout.

Last search decision lost on the extracted core
-----------------------------------------------
The first crossings run on the extracted hv_core gave a residual of 0.202 C at slow devices, -40 C and 3.6 V, with a code of -1.5 steps where the schematic had found -0.5. The 30 mismatch samples at tt gave a worst residual of 0.240 C, against 0.172 C on the schematic. The DAC's steering switches were PMOS with their bodies at vdda, so at about 1 V and tens of nanoamperes they sat deep in subthreshold, and the injection bus stood about 0.4 V above db. Each code change kicked the bus down through the switch gates, and the one-step current (about 40 nA) then needed most of the 500 ns window to recharge the bus and its extracted wiring. At the last decision the output still read +2.7 mV where it settles to -4.2 mV, so the comparator kept a bit that it should have dropped. The steering and sign switches are now NMOS with their bodies at vss, well on at these levels, so the bus follows da or db. The same crossing then gave -0.5 steps and 0.101 C, the output settled to within 0.1 mV before that decision, and the worst of the 30 mismatch samples fell to 0.205 C. That sample's last decision was about 4 mV from its threshold, which is about three sigma of the comparator's offset.

Slow operating points in the model bench
----------------------------------------
Every operating point of hv_core with hv_bias and the hv_comp load ended in dynamic gmin stepping, so the plain Newton attempt was wasted. The model's DC decks set ``option noopiter``, which cut their time by about 40 % with the same solutions.

Drift samples read from another mismatch draw
---------------------------------------------
To save time, the drift bench once took the offset at each temperature from an operating point of hv_afe with the code on its pins, and held the code through trim_load only at 27 C, checking that the two agree. In the CI run of commit 8cdd5cd that check failed every one of the 16 mismatch samples (for example -0.014 C held against -0.370 C from the operating point). A mismatch sample draws its devices in netlist order, so an hv_afe deck is another sample than the whole-circuit deck of the same seed. The bench now holds the code through trim_load in the whole circuit at every temperature again, with 25 ns steps, which read the same offsets as 10 ns steps to 0.01 mC. Only the gain still comes from hv_afe decks, in this bench and in the calibration bench, where a different draw moves the gain by about 2 % and the printed residual by as much.

Full-scale held-code drift
--------------------------
The drift samples of the mismatch run need small codes only, so ``make drift-fullscale`` plants an input offset on the nominal circuit and runs the drift bench with it. The stimulus is an ``alter`` of delvto on every finger of xm1 (gate ea), made in every deck of the run, at 1.78 mV per C of offset. With the step at about 0.30 C at tt, 8 C rather than 7 C brings the code near ±26. The figures below are from the extracted hv_core, printed by ``make drift-fullscale`` on commit 9369fc3.

.. list-table::
   :header-rows: 1

   * - planted offset
     - offset before trim (C)
     - code (steps)
     - drift (C/C)
     - offset held from -40 to 125 C (C)
   * - +8 C
     - 8.47
     - -27.5
     - 0.0027
     - -0.224, -0.207, -0.148, -0.059, 0.035, 0.105
   * - -8 C
     - -8.05
     - +25.5
     - 0.0014
     - -0.081, -0.046, -0.070, -0.117, -0.167, -0.200

Both meet the specification's 0.02 C/C and the stretch bound of 0.005 C/C, so the flat DAC reference tracks a threshold-type offset at large codes of either sign.

Crossings run
-------------
The three corners never reach the crossings of the specification's ranges, such as slow devices at 3.6 V or fast devices with high resistors. We run each block's shortest bench once at each of those crossings, and the whole circuit (calib and startup) where the calibration is most at risk. The run is ``make crossings``, outside CI, which starts 36 runs of ``signoff sim`` three at a time, each with ``--samples 0`` and its own output folder. Each run's printed figures go to ``build/crossings/RUN.log``, and the target prints one line per run, ran or failed by the exit status of ``signoff sim``. It judges no figure itself.

The supply and temperature crossings are a locked corner with ``--at vdd=`` or ``--at temp=``. The passive crossings need corners of their own, because ``signoff sim`` takes ``--at res=low`` as a deck parameter and stops when the deck never uses it. ``benches/crossings.toml`` includes the project's configuration and adds ``ss_cold_rc_low`` and ``ff_hot_rc_high``, and both ``signoff validate`` and ``signoff sim`` accept it. It is kept out of ``signoff/`` because CI runs every configuration there whole. The logic supply follows each corner (1.6 V slow, 1.8 V typical, 1.95 V fast).

.. list-table::
   :header-rows: 1
   :widths: 16 22 8 8 8 10 28

   * - Crossing
     - Corner and setting
     - Process
     - vdda (V)
     - Temp (C)
     - res, cap
     - Benches
   * - ss_cold
     - ss_cold
     - ss
     - 3.0
     - -40
     - high
     - bias, gain, comp, shift
   * - ss_cold_3v6
     - ss_cold, ``vdd=3.6``
     - ss
     - 3.6
     - -40
     - high
     - bias, gain, comp, shift, calib, startup
   * - ff_hot_3v0
     - ff_hot, ``vdd=3.0``
     - ff
     - 3.0
     - 125
     - low
     - bias, gain, comp, shift, calib, startup
   * - tt_cold
     - tt, ``temp=-40``
     - tt
     - 3.3
     - -40
     - typical
     - bias, gain, comp, shift
   * - tt_hot
     - tt, ``temp=125``
     - tt
     - 3.3
     - 125
     - typical
     - bias, gain, comp, shift
   * - ss_cold_rc_low
     - ss_cold_rc_low
     - ss
     - 3.0
     - -40
     - low
     - bias, gain, comp, shift
   * - ff_hot_rc_high
     - ff_hot_rc_high
     - ff
     - 3.6
     - 125
     - high
     - bias, gain, comp, shift
   * - ss_hot
     - ss_cold, ``temp=125``
     - ss
     - 3.0
     - 125
     - high
     - gain, calib
   * - ff_cold
     - ff_hot, ``temp=-40``
     - ff
     - 3.6
     - -40
     - low
     - gain, calib

The figures below are from the extracted hv_core (every other block schematic), printed by ``make crossings`` on the working tree of commit 2467e48 with the NMOS steering switches of the entry above. All 36 runs ran and none failed.

.. list-table:: Gain bench
   :header-rows: 1
   :widths: 20 16 28 16 16

   * - Crossing
     - Sensitivity (mV/C)
     - Asymmetry cal, +31, -31 (%)
     - DAC step (C)
     - DAC range (C)
   * - ss_cold
     - 78.28
     - 0.03, 0.40, 0.84
     - 0.315
     - 9.93
   * - ss_cold_3v6
     - 84.94
     - 0.02, 0.25, 0.28
     - 0.308
     - 9.69
   * - ff_hot_3v0
     - 85.54
     - 0.05, 3.33, 2.69
     - 0.292
     - 9.17
   * - tt_cold
     - 78.11
     - 0.01, 0.27, 0.45
     - 0.327
     - 10.28
   * - tt_hot
     - 90.39
     - 0.03, 0.94, 1.17
     - 0.280
     - 8.80
   * - ss_cold_rc_low
     - 76.59
     - 0.01, 0.52, 1.03
     - 0.326
     - 10.25
   * - ff_hot_rc_high
     - 92.53
     - 0.01, 0.48, 0.58
     - 0.281
     - 8.85
   * - ss_hot
     - 91.93
     - 0.04, 2.00, 2.27
     - 0.266
     - 8.36
   * - ff_cold
     - 78.44
     - 0.04, 0.22, 0.28
     - 0.336
     - 10.57

.. list-table:: Whole circuit, calib and startup benches
   :header-rows: 1
   :widths: 20 16 20 16 14 14

   * - Crossing
     - Residual (C)
     - Offset before trim (C)
     - Code (steps)
     - Cycles, calib
     - Cycles, startup
   * - ss_cold_3v6
     - 0.101
     - 0.256
     - -0.5
     - 11
     - 11
   * - ff_hot_3v0
     - 0.005
     - 0.152
     - -0.5
     - 11
     - 11
   * - ss_hot
     - 0.001
     - 0.134
     - -0.5
     - 11
     - not run
   * - ff_cold
     - 0.112
     - 0.281
     - -0.5
     - 11
     - not run

.. list-table:: Bias, comparator and level shifters
   :header-rows: 1
   :widths: 18 12 10 12 12 12 12 12

   * - Crossing
     - Bias settling, 1 us ramp (us)
     - I_B (uA)
     - Comparator offset (mV)
     - Comparator delay (ns)
     - Kickback (mV)
     - hv_lsup delay (ns)
     - hv_lsdn delay (ns)
   * - ss_cold
     - 1.99
     - 3.92
     - -0.0054
     - 0.776
     - 0.19
     - 1.84
     - 0.936
   * - ss_cold_3v6
     - 2.07
     - 4.22
     - -0.0054
     - 0.626
     - 0.26
     - 1.70
     - 0.947
   * - ff_hot_3v0
     - 2.29
     - 6.51
     - -0.0054
     - 0.938
     - 0.46
     - 1.53
     - 0.604
   * - tt_cold
     - 1.78
     - 4.43
     - -0.0054
     - 0.629
     - 0.27
     - 1.40
     - 0.704
   * - tt_hot
     - 2.65
     - 5.78
     - -0.0053
     - 0.931
     - 0.43
     - 1.62
     - 0.726
   * - ss_cold_rc_low
     - 1.48
     - 5.36
     - -0.0054
     - 0.781
     - 0.24
     - 1.84
     - 0.936
   * - ff_hot_rc_high
     - 2.62
     - 4.96
     - -0.0054
     - 0.788
     - 0.48
     - 1.36
     - 0.635

The gain bench also runs the ``at`` settings of the project's own rows at each crossing, so its logs hold a few more points. The worst of those are a sensitivity of 73.89 mV/C on fast devices at -40 C and 3.0 V, an asymmetry of 3.86 % at code -31 on slow devices with low passives at 125 C, and a DAC range of 8.36 C on slow devices at 125 C.

The bias settles at once after the 100 us ramp at every crossing, and the comparator made no wrong decision in any run. The comparator offset is the nominal one, because mismatch was left out. The level shifters contain no kit resistor or capacitor, so their delays at ss_cold_rc_low equal those at ss_cold.

No block stopped working and no figure missed a limit of the specification at these crossings. The residual comes closest to its limit on fast devices at -40 C, at 0.112 C against 0.3 C, where the DAC step is also largest (0.336 C). The DAC range is smallest on slow devices at 125 C, at 8.36 C against 8 C, and the largest asymmetry in the tables is 3.33 % at code +31 on fast devices at 125 C and 3.0 V, against 5 %. In the tables the sensitivity stays between 76.60 and 92.54 mV/C (limits 60 and 120), every search takes 11 cycles (limit 16), and the bias settles within 2.65 us (limit 16 us).
