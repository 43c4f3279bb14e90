Design notes
============

Each entry is a failure met while building the design, with its cause and the fix.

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

Drawn bias: start-up stub shorted to vss
----------------------------------------
The first extraction of the drawn hv_bias shorted startup to vss. A gate stub coming down from one row of the start-up array landed on a source stub going up from the row below, in the same metal2 channel. The channel buses are now ordered so that the lower row's nets sit at the bottom and the upper row's at the top, and the script stops when two nets' stubs overlap in a channel.

Drawn bias settled in 8.5 us
----------------------------
The extracted bias settled in 8.5 us at tt after the 1 us ramp, against 2.0 us on the schematic. The slew boost's sense node carried 145 fF of wiring against about 12 fF of gates, and only about 0.1 uA moves it either way. The eight sense units now sit in one column of the vbd block, joined on metal2, with the boost device and its sink next to them. That gave 3.6 us.

Start-up let go too early
-------------------------
At 3.2 to 3.3 us the drawn bias still missed the 3 us that the power-up search needs. The cause was in the schematic: the start-up sense device was 25 times the pull-up, so the injector let go at a few per cent of I_B, and the loop could fall back and be kicked again. On the schematic alone, 2 fF more on startup moved the settling at tt from 2.0 to 2.9 us. The sense device is now W=0.42 L=8, about twice the pull-up, so the injector stays on until I_B is near half its final value. With 0 to 27 fF on startup the settling at tt now stays between 2.73 and 2.84 us, and the injector still ends off (0.73 nA at ff_hot). The vbd units also got their gate contact at one end only, which took 105 fF off vbd.

Drawn comparator: metal 3 below its minimum area
------------------------------------------------
The first hv_comp script drew each via3 stack on a metal 3 square the size of the via's landing, and Magic's rules flagged every one as below metal 3's minimum area. Each stack now lands on a 0.5 µm metal 3 pad, drawn by the same primitive that every stack uses.

Drawn comparator: metal 2 spacing in the SR latch rows
------------------------------------------------------
In the rows of the SR latch two neighbouring metal 2 stubs came closer than the rule allows. A spacer entry in the row now keeps the stubs of both halves at their pitch.

Drawn comparator: offset from its own wiring
--------------------------------------------
The first complete drafts of hv_comp, whose latch halves did not mirror each other exactly, added +0.44 mV and, in one draft, +2.1 mV to the comparator offset at tt. The offset moves by about 2 mV for each fF of difference between x1 and x2, or between d1 and d2. The latch is now an exact mirror about one axis that every array shares, its trunks run in a corridor on that axis, and every stub crosses all the buses of its side of the channel, so both halves see the same crossings. The comparator bench figures of the drawn comparator against its schematic are in the table of the floorplan. The load segments read 3.7 % high in the extraction, from their contact heads; both loads carry the same heads, so the preamp's balance does not move, and they are kept.

Gain of a mismatch sample from another draw
-------------------------------------------
The calibration and drift benches converted a mismatch sample's output to °C with a gain from an hv_afe deck, which draws its devices in another order and so is another sample: over the 30 samples the gain spread from 79.7 to 86.2 mV/°C, so a printed residual could be several per cent off. Both benches now take the gain from two held runs of the whole circuit, the calibrated code held through trim_load with the transducers at their operating point and with one heated by 1 °C. The same netlist in the same element order draws the same devices, so the gain belongs to the sample. Each held run is its own ngspice process, because d_cosim allows one transient a session (a second ``tran`` or a ``reset`` loses the co-simulator's ports: "mismatched XSPICE/co-simulator input counts"). The bench fails when the held base output differs from the calibrated output by more than 2 mV, which would mean another draw. At tt with hv_core extracted, the held base read within 0.05 mV of the calibrated output, and two mismatch samples gave 80.8 and 83.4 mV/°C. In the CI run of commit 6c51f9d, with the three drawn blocks extracted, the 30 calibration samples' gains, each from its own draw, spread from 79.46 to 85.46 mV/°C, and every held base agreed with its calibrated output within the 2 mV that the bench allows.

Model off its fitted code
-------------------------
The model was held to the transistors only near the code at which it was fitted. With an input offset planted across the DAC range, the whole circuit and the model picked codes one step apart at 3 of 12 offsets (tt, and ff_hot with 3.0 V), their residuals differed by up to 0.23 °C, and at code ±31 on the nominal die the model's ±2 °C step was 2 to 4 % off at the corners and 13 % off at ff_hot with 3.0 V. The model bench took the output at every code on the nominal die, so at a large code the output stood up to 0.8 V from mid, where the output stage compresses; in use a large code always nulls a large offset and the output stays near mid. The bench now measures each code under its own hold: an input offset planted on every finger of the input device (a delvto ``alter``, read back in the deck) that holds the output near mid at that code, within 11.2 mV at tt. The model solves the pair's tanh law for the correction that each code nulls at the input, so the DAC's levels, its DNL and the half unit come from the state of use, and the compression far from mid is left out.

``make model-vs-circuit`` calibrates the whole circuit and the model at 12 planted offsets from -8 to +8 °C, at tt and at ff_hot with 3.0 V. On the files of commit 6c51f9d (run just before they were committed; the later edits before that commit changed only the model's record label, and none of the benches' circuits or figures) it printed codes equal at 12 of 12 offsets at tt and 11 of 12 at ff_hot with 3.0 V. At the circuit's own code the residuals agree within 0.0024 °C at tt and 0.0033 °C at ff_hot with 3.0 V, and the ±1 °C gains within 0.21 % and 1.29 %. What remains is the one offset where the codes differ: at ff_hot with 3.0 V and -6.3 °C, the circuit kept magnitude bit 2 at a trial where the model's static output was 5.21 mV past the trip point, so the circuit ended at +20.5 steps with a residual of +0.215 °C and the model at +19.5 steps with -0.081 °C. The model's residual at the circuit's code is +0.214 °C, so its levels agree there; the model has no settling, kickback or comparator noise, and which of these moved that decision was not run down. The circuit's residual there is still inside the 0.3 °C limit.

Parts of the worst mismatch residual
------------------------------------
In the CI run of commit 8cdd5cd the worst of the 30 mismatch samples at tt left 0.205 °C, about 0.05 °C above half a step. The calibration bench now splits a sample's residual into its parts when ``HUNVELT_RESIDUAL_PARTS=1`` is set: the half step and the rounding (what the half unit leaves when zero lies in the interval that the search picked), the decision part (how far zero lies outside that interval, from a comparator trip point or an unsettled output), the DAC part (how far the half unit and the units used put the output from the interval's centre) and the settling (the largest difference between the output that the comparator saw before its strobe and the held output, at the two ends of the interval). ``make residual-parts`` runs the 30 samples at tt with the parts printed.

``make residual-parts`` on the files of commit 6c51f9d (run just before they were committed, with the same samples as the CI run of that commit, whose worst is the same 0.185 °C), with hv_core, hv_comp and hv_bias extracted, found the worst sample (sample 22) left 0.185 °C: a half step of 0.148 °C, all of it used by the rounding, a decision part of 0.044 °C (3.8 mV at its 85.5 mV/°C), a DAC part of 0.007 °C and 1.3 mV (0.016 °C) of settling. The largest part is the rounding, as designed; the largest part beyond it is the decision, and it is the only sample of the 30 with one. Its settling at the two ends of the interval was 1.3 mV, so most of the 3.8 mV most likely lies at the comparator's trip point; the entry on the last search decision above puts a 4 mV trip point at about three sigma of the comparator's mismatch offset (its preamp pair is W=16 L=2 a side). The trip point of this sample was not measured on its own. The worst residual is now under the 0.2 °C goal for every one of the 30 samples, so the comparator was left as it is; a pair of four times the area would halve that offset, at the price of four times its capacitance on vout. The extracted blocks change the order in which a sample draws its devices, so sample 22 here is not the worst sample of the earlier run.

make sim stopped on the modes' rows
-----------------------------------
Once the lock held the rows of the two modes, ``signoff sim signoff/hunvelt.toml calib`` and ``func`` reported those rows as not measured and exited non-zero, so ``make sim``, the README's first command, failed at tt although every figure that it prints was there, and ``make test``, which runs it on a fresh copy, would have failed CI. ``signoff sim`` judges every row of a bench and does not read ``signoff/pending``. ``make sim``, ``make residual-parts`` and the two drift targets now run their benches through ``benches/sim.toml``, which holds the corner, cells and benches of the project's configuration and no row; a unit test holds it to them. Every row is still judged by ``signoff run`` in CI.

Differential output: the mode follows the SAR, not the pin
----------------------------------------------------------
The fully differential output adds a second output stage to hv_core, the mirror image of the first, and the comparator then compares ``vo`` with ``von`` through hv_cmpsel. A first reading of the plan let the pin drive the stage, and then an ``fd`` edge would have moved the output while ``done`` was high, or started a search while the monitored block was hot, which nulls a real difference (design review, case 23). The SAR now takes ``fd`` only when reset is released and when it accepts a ``cal_req``, and drives ``fd_sel``. A request that changes the mode waits one cycle before its sign compare, because the second stage must turn on from zero current. We measured that transient in the calibration run at tt with hv_core, hv_comp and hv_bias extracted (the corner plan, files of this issue with the 16-step trial paused). On the edge that accepts a change to the differential mode, vref swings from 1.65 V up to 2.09 V 55 ns later and down to 0.83 V at 335 ns, pmn rises 92 mV above vdda at 65 ns, and vo - von peaks at 696 mV at 295 ns. vref is back at 1.67 V and vo - von within 1.6 mV 1 µs after the edge, and vo - von reads 0.0 mV at the sign strobe 1.5 µs after it. The change back to single-ended mode is smaller (vref between 1.44 and 1.73 V, pmn 2 mV above vdda, vo - von at most 321 mV). The search has not been run without the wait cycle.

``make mode-change`` on commit 6b1875d runs that sequence at each corner: power-up in differential mode, ``fd`` lowered and a ``cal_req`` that searches both pairs single-ended, a change of pair, then ``fd`` raised and a second ``cal_req``. Every search ended where the calibration runs of the corners put it (single-ended -0.5 steps at tt and ss_cold and -1.5 at ff_hot, differential +0.5 steps everywhere), with residuals of 0.043, 0.110 and 0.134 °C single-ended and 0.155, 0.160 and 0.149 °C differential at tt, ss_cold and ff_hot, the same for either pair to 0.0004 °C.

voutn's switch closes on ``done`` and ``fd_sel`` together, through a sky130_fd_sc_hd__and2_1 on the logic side. On a change to the differential mode ``done`` falls on the same edge as ``fd_sel`` rises, so the gate could pass a runt pulse. In a tt calibration run the and2 output peaked at 0.75 mV and the level-shifted enable at 0.13 mV during that edge, so the switch never closed.

Mismatch samples drawn anew
---------------------------
A mismatch sample draws its devices in netlist order, and the second output stage, hv_cmpsel, two level shifters and the second output switch add devices throughout the extracted netlists, so the 30 calibration samples and the 16 drift samples of the CI run of commit 39265fb are other dies than those of the earlier runs, although their seeds are the same. The worst single-ended residual of the 30 is now 0.205 °C (sample 27), against 0.185 °C before, and so 0.005 °C over the 0.2 °C that the entry above set as a goal. It is still under the 0.3 °C limit. The calibration bench with the parts printed, run on that sample's netlists from the CI run of commit b97917d (whose circuit and layout are those of 39265fb), split it into a rounding of 0.157 °C (this die has a larger step than the earlier worst sample), a decision part of 0.046 °C, a DAC part of 0.002 °C and 0.033 °C of settling. The character is that of the earlier worst sample, a decision moved by a few mV near the comparator's trip point, so the comparator was left as it is. The worst drift sample moved from 0.0015 to 0.0023 °C/°C, against a limit of 0.02. On the nominal dies of the three corners the single-ended figures moved from the CI run of commit 6457c41 by at most 0.005 mV/°C in gain, 0.001 °C in residual and offset, 0.015 percentage points in asymmetry, 1e-5 °C/°C in drift and 0.02 us in bias settling (the bias bench's load on vbd follows the new extraction, 860 fF against 854 fF).

Flow constraints for the new ports
----------------------------------
The first flow run on the new SAR flagged ``fd`` with no input delay, ``fd_sel`` with no output delay, and the first synchroniser flop of ``fd`` as unconstrained. ``fd`` is now constrained like the other synchronised pins (a buf_2 driver, a 10 ns maximum delay and no hold check) and ``fd_sel`` like the code bits (450 ns before the strobe, held 20 ns after). The new and2 adds about 1.5 fF to the load on ``done``, so its load went from 0.030 to 0.032 pF.

Untrimmed differential offset read in the wait cycle
----------------------------------------------------
The calibration bench first read the differential offset before trim 0.1 us before the wait cycle ended, not 0.1 us before the sign strobe, so it read the core output 0.9 us after the second stage turned on. The read now comes 0.1 us before the strobe, as for the single-ended search. Only this printed figure moved (on one mismatch sample from -2.14 to -2.20 °C), and no row uses it.

Held codes as operating points
------------------------------
The first CI run with the differential mode (commit b97917d) took 11077 s of CPU time, 185 minutes, against the 150 that CI may use. The 33 calibration runs took 4878 s and the 19 drift runs 4339 s, timed from the first to the last file of each run folder. Each held code was its own transient from a supply ramp, because d_cosim allows one transient a session: four a calibration run and twelve (twenty-four at the corners) a drift run, each about 1000 time points of which 400 are the ramp. Stopping the clock once the trim code was applied saved a fifth of the points but only a tenth of the time, and a longer maximum step in the calibration transient saved nothing measurable, so neither was kept.

The held codes now come from operating points. The bench writes a copy of hunvelt.spice with the SAR's co-simulator and bridges taken out and a source on each of its ten outputs, set to the searched code with ``done`` high. Every other element stays in its place, so a mismatch sample draws the same devices, and with no co-simulator one ngspice session runs every operating point: both modes, base and heated, at one temperature. On the fifth mismatch sample and at ss_cold and ff_hot the gains agreed with those of the held transients to four or five digits, and every held output agrees with its calibrated output within the 2 mV that the bench allows. The held outputs are now the settled values: the transient read 6 us after the ramp was still 77 uV (0.001 °C) short at 27 °C and up to 160 uV at 125 °C, so the printed offsets moved by that much and the drift figures by less than 1e-5 °C/°C. Each operating point needs ngspice's gmin stepping, and the bench fails if the log reports that one did not converge.

Second pair's mux at the OTA gates
----------------------------------
The second pair switches the OTA gates, not the transducers, so all four transducers stay biased and a change of pair is only a step at the OTA input. The four NMOS switches are W=2 L=0.5 with their gates at vdda or vss. They carry no DC current, so their on resistance adds no offset and nothing to the drift, and on the extracted core at tt the pair-1 figures of the gain, func, noise and drift benches on the nominal die came out the same as pair 0's to the printed digit. The input pair's gates moved from ea and eb to new nets ina and inb, so the bench stimulus that plants an input offset now finds the input devices by the gate net ina, and the test netlists in tests/cases were given the mux.

Requests while done is low
--------------------------
The SAR judged a ``cal_req`` by a synchronised copy of ``done``, so that a request raised in the last search cycles would not start a second search. With two pairs, a change to a pair that has had no search since reset holds ``done`` low, and such a request would then never be accepted. The request check now uses a synchronised copy of the idle state (no search and no wait cycle), which equals ``done`` everywhere else. The logic bench has cases for a request accepted with ``done`` low on either pair, and a planted return to the old check fails them.

A request searches both pairs
-----------------------------
A ``cal_req`` now takes 13 cycles (14 with a change of mode), because it searches pair 0, waits one cycle while the OTA input steps to pair 1 at code 0, and then searches pair 1. The 255 cases of the logic bench that held a request expected 6 or 7 cycles, and 145 of them failed on the first RTL with the new search before the testbench's model was given both searches. The idd bench's window after the differential request moved from 11.5 to 18.5 us after the request for the same reason.

Whole-circuit runs past ngspice's time guard
--------------------------------------------
The first runs of the calibration and idd benches with the new plan stopped at the 600 s guard that the benches put on each ngspice run. Those were run with the mismatch samples of two benches and five other benches at once, about 24 processes on 8 cores, where a 55 us transient took three times its time alone. The guard is there to stop a hung run, not to judge speed, so it is now 1800 s.

Output step at a change of pair read from the done step
-------------------------------------------------------
The first cut of the calibration bench read the output step of a change of pair from the ``pair`` edge, which came 0.25 us after ``done`` rose, so it read the tail of the output's own settling after ``done`` and printed 9.9 mV. The pin now moves 1.25 us after ``done``, the step is read from the clock edge that applies the pair's code, and the settling time from the pin edge adds the synchroniser's 2.75 us. On the nominal die at tt the output then moves by 0.2 mV and never leaves the 1 mV band.

Settling read that dropped its last sample
------------------------------------------
The first ``settle_time`` asked for a sample at exactly the end of its window, and its unit test failed because 1000 × 1e-9 is a hair above 1e-6 in floating point. The window now needs samples past its end, which a transient that runs beyond the read always has, and the settling is judged on the samples inside it.

Metal 3 notch between two vdda vias in hv_core
----------------------------------------------
The wider feeds row (six devices and two dummies) moved the input pair's row so that each pair dummy's gate stub landed 0.405 um from the inner terminal of the feed dummy below it, both on the vdda bus. The two via pads left a 0.005 um gap, which KLayout (m3.2, 4 errors) and Magic (8 errors) flagged as metal 3 spacing. The layout script now covers two stubs of one bus that land less than 0.7 um apart with one patch of metal 2 and metal 3.

CI past its CPU budget with the second pair
-------------------------------------------
The first CI run with the second pair (commit 4490fbe) ended in SIGNOFF PASS for every configuration, but ``make test`` took 2144 s of wall time and 12206 s of CPU time, 203 minutes against the 150 that CI may use. The calibration transient had grown to hold three searches on a mismatch sample (37.9 us from the ramp) and four at a corner (55.9 us). Each deck of that run, rerun alone on an idle machine, took 138 s of CPU for a calibration sample, 177 s for a calibration corner, 131 s and 58 s for the drift bench's corner and sample transients, 70 s for each of the startup bench's two power-ups and 146 s for the idd bench; under CI's eight parallel runs each took about 1.3 to 1.7 times as long. A sample's transient had 12112 time points, about 300 for each microsecond of searching and 150 to 200 for each idle microsecond, most of them within a few ns of the clock edges with steps down to 2 ps.

Calibration transient at a reltol of 1e-3
-----------------------------------------
The calibration transient (calib, drift and startup benches) now runs at a relative tolerance of 1e-3, set in its own control block, while every held code's operating point, and every other bench, keeps the project's 1e-4. The transient's figures are the comparator's decisions and output levels read after they have settled, and the gains, drift and noise come from operating points. On mismatch sample 1 at tt the transient took 7445 time points in place of 12112 and 51 s of CPU in place of 136 s alone. ``signoff sim signoff/hunvelt.toml calib --corner tt`` then ran the nominal die and the 30 mismatch samples at tt, and against the CI run of commit 4490fbe every search of all 31 dies kept its code, every residual and offset before trim moved by at most 1e-6 °C, and the output step at the change of pair, read from the waveform, moved by at most 0.09 mV and its settling time by at most 9 ns. That run took 2912 s of CPU for the 31 dies with their held codes.

Mismatch samples redrawn by the second pair
-------------------------------------------
The second pair's transducers, feeds, switches and shifter add devices throughout the netlists, so the 30 calibration samples and the 16 drift samples of the CI run of commit b9dca0b are other dies than those of 39265fb, with the same seeds. The worst single-ended residual of the 30 fell from 0.205 °C to 0.184 °C (sample 26) and the worst differential one rose from 0.183 °C to 0.218 °C (sample 14, a code of +3.5 steps on an offset of -0.87 °C, one step past the interval that holds the offset: a decision near its trip point). The second pair's worst is 0.179 °C (sample 13). The spread of the single-ended offset before trim narrowed from 3σ bounds of -2.71 and 3.23 °C to -1.99 and 2.21 °C, which is within what 30 draws allow. The worst drift sample moved from 0.0023 to 0.0030 °C/°C. The noise bench's share of negative noise from fully-on 5 V NMOS devices rose from about 1e-12 % to 0.004 %, because the pair switches are such devices at the OTA gates; the bench fails above 1 %.

Sleep current left by a floating follower gate in hv_bias
---------------------------------------------------------
The first power-down circuit parked ``pgate``, ``vbp``, ``vbd`` and ``boost`` at vdda and ``vbn`` at vss, as planned, and left the follower pair's gate ``follow`` floating. The follower from ``vbd`` then kept conducting with a current that decays over milliseconds. The extracted hv_bias alone drew 185 nA at tt and 327 nA at ss_cold 20 µs into sleep, and the whole circuit on schematics averaged 0.23 µA at tt and 0.36 µA at ss_cold over 12 to 22 µs after ``ena`` fell. An NMOS W=1 L=1 on ``ena_b`` (XSLEEPF) now pulls ``follow`` to vss. The extracted hv_bias then draws 0.14 nA at tt and 1.7 nA at ff_hot in sleep, the whole circuit 0.045 µA at ss_cold, and every figure with ``ena_sel`` high is unchanged within 0.02 µs of settling. The clamp leaks 62 pA at ff_hot while the sensor runs, against the follower's 1 µA.

Bias bench after the start-up injector was gated
------------------------------------------------
Three faults showed up while drawing the sleep switches into hv_bias. LVS failed first because the new ``ena_sel`` port had no label. The bias bench then failed at every corner because its start-up probe still looked for the injector between ``pgate`` and vss, while its source is now on ``inject`` above the gate switch; the probe now takes ``pgate`` to ``inject``. With the injector drawn the other way round, the start-up current read negative. ngspice's ``@m...[id]`` already follows the channel current whichever way the netlist lists drain and source (checked both ways on the kit's device), so the bench's sign flip was wrong, and its unit test had it built in. Both now read the device as it is, and the start-up current is back to +0.003 nA at tt.

The first placement ran the ``ena_sel`` and ``ena_b`` trunks beside the boost trunk and added 4.9 fF to the boost node, which only about 0.1 µA moves. The trunks now run at the far left edge, which leaves 3.5 fF. Putting the PMOS switches in the PMOS array instead would have cut that further, but made the block 6 µm taller and the settling at tt 2.78 µs, so the first placement stayed.

Twin nets of hv_core wired alike
--------------------------------
The extracted wiring of the twins differed by 17.5 % (pmn 262.0 fF against pm 222.9 fF) and 13.6 % (db 234.4 against da 206.3). The buses are now nested about da and db in every channel, with empty slots between nets that are not twins. Four tries failed on the way. Nesting with no gaps put ``vout`` beside ``pm`` and raised that coupling from 8.7 to 71 fF, a Miller load on the mirror node in single-ended mode, so ``von`` is now nested next to ``pm``. Pairs drawn side by side left the group edges unequal (pm to von 34 fF, pmn to vout 1 fF), so the pairs are nested in mirror order. A script fault grouped each twin with its partner even when both were present, which undid the nesting. The mirror row's dummy gates put the vdda bus beside ``pm`` only (+10 fF), so those dummies are tied off locally. The new order then unbalanced ``ina`` and ``inb`` (84.2 and 72.2 fF), which are now treated as twins too. The twins then differed by 1.8 % (pm 213.6, pmn 209.8 fF) and 0.7 % (da 195.7, db 194.3 fF), and with the divider switches moved to the rails (below) by 1.8 % (215.6, 211.8 fF) and 0.7 % (197.3, 195.9 fF). The block grew from 273.1 × 431.2 to 281.2 × 454.4 µm, mostly for the empty slots, and to 283.9 × 460.8 µm with the rail switches. Without them it would be 274.0 × 420.8 µm, with every twin carrying more wiring and pm and pmn 5 fF apart.

Search trials short at their strobe
-----------------------------------
The first magnitude trial moves the comparator's input from code 0 to 16 steps, about 400 mV, and one 500 ns window did not settle it. We now read the input 5 ns before every strobe of the nominal die's four searches and compare it with the settled input at that trial code from an operating point (calib bench, ``strobe_error_steps``). With hv_core, hv_comp and hv_bias extracted and one cycle a trial, the gaps in steps at the sign and the trials of 16, 8, 4, 2 and 1 steps were:

.. list-table::
   :header-rows: 1

   * - run
     - sign
     - 16
     - 8
     - 4
     - 2
     - 1
   * - tt, single-ended, one cycle a trial
     - 0.000
     - 0.561
     - 0.077
     - 0.028
     - 0.010
     - 0.019
   * - ff_hot at 3.0 V, differential, one cycle a trial
     - 0.000
     - 0.623
     - 0.176
     - 0.067
     - 0.027
     - 0.033
   * - ff_hot at 3.0 V, differential, 16-step trial paused
     - 0.000
     - 0.019
     - 0.167
     - 0.067
     - 0.027
     - 0.033
   * - ff_hot at 3.0 V, differential, 16 and 8 paused
     - 0.000
     - 0.019
     - 0.009
     - 0.071
     - 0.027
     - 0.033
   * - tt, single-ended, 16 and 8 paused
     - 0.000
     - 0.011
     - 0.006
     - 0.031
     - 0.010
     - 0.019

With one cycle a trial, offsets planted to read ±15.7 steps before trim left 0.249 °C at tt and 0.240 °C at ff_hot with 3.0 V, against about 0.06 °C for a settled search. A second cycle for the 16-step trial alone fixed the first trial, but at ff_hot with 3.0 V the 8-step trial was then the worst, at 0.167 steps. So the SAR now gives the two largest trials a second cycle with no strobe (``LONG_TRIALS = 5'b11000``) rather than making the output faster, which would have meant more current in the output stage and a change to every gain figure. Power-up now ends at cycle 13 and a requested search of both pairs takes 17 cycles (18 with a change of mode). The largest gap is now 0.031 steps at tt, 0.011 at ss_cold, 0.059 at ff_hot and 0.071 at ff_hot with 3.0 V, always on the 4-step trial, and the carry residual is 0.060 to 0.065 °C at every corner. These runs were ``signoff sim`` of the calib bench at each corner with ``--samples 0`` on the files of this issue before its CI run, which gives the figures of record.

``make carry`` on commit 82dfd84 (with the wake wait still at four cycles, which no search uses) planted offsets reading ±7.7 and ±23.7 steps before trim, in both output modes. Every one of the 32 searches ended at the expected ±7.5 or ±23.5 steps, and the worst residual was 0.062 °C at tt, 0.065 °C at ss_cold, 0.060 °C at ff_hot and 0.060 °C at ff_hot with 3.0 V. No case failed.

Power-down logic
----------------
The first power-down RTL failed 47 cases of the logic bench. A search or a trim load that ended while the sequencer already saw ``ena`` low still raised ``done`` and ``connect`` for one cycle and left ``ena_sel`` high, because ``powered`` was still low and the sleep branch only took over on the next edge. Those branches now give ``done``, ``connect`` and ``ena_sel`` the synchronised ``ena``, so a power-up search with ``ena`` low ends straight into sleep. A ``cal_req`` seen on the edge that starts a sleep also moved ``fd_sel`` while the sequencer dropped the request, so the kept codes no longer matched the mode after the wake and ``done`` stayed low with no search run. A request is now accepted only while awake.

The extra cycles and the new registers no longer fit the flow's 70 µm die: global placement stopped at 103 % of the core. The die is now 80 µm square.

Planted offsets that clip the held output
-----------------------------------------
The carry cases plant an input offset that must read ±15.7 steps before trim. The first version read the input at code 0 with the offset planted, and in differential mode the core output clipped at ±0.41 V, about 17 steps, so every plant read the same. The plant is now read at the held code nearest the target (15 steps for 15.7), where the input is a fraction of a step, and corrected once from that reading. The same deck first carried the single-ended plant into the differential reading, because each plant was only set where it was needed; every held point now plants afresh, 0 °C included.

Output not settled at done after a wake
---------------------------------------
With the plan's wait of four cycles after ``ena_sel`` rises, the sleep bench on the extracted circuit at tt read the output at ``done`` 0.0498 °C from its value before sleep, against the 0.05 °C of the wake_shift row, while 4 µs later it was within 0.0002 °C. On schematics the same bench gave 0.003 °C. The drawn bias restarts more slowly (the DAC current is within 0.5 % 3.2 µs after ``ena_sel`` rises), and the output, which starts from a code near full scale with the pin preset near vdda, has the rest of the wait to settle. The SAR now waits six cycles, so ``done`` rises on the ninth edge after the pin, still well inside the 16 of the wake_cycles row.

Divider switch beside vref without gate drive
---------------------------------------------
The first power-down circuit cut the vdda/2 divider with an NMOS W=20 L=0.5 in each leg, both beside vref, so that they matched. The gain bench on the extracted core then gave a gain asymmetry of 20.9 % at code +31 and tt, against 0.39 % before, while code -31 and the calibrated code were unchanged. At code +31 the output current through R_L lifts vref by a few hundred mV. The upper switch has its source on vref and its body on vss, so with its gate at vdda its overdrive fell to about zero, and its on-resistance, now a strong function of the output, bent the gain to one transducer. The same bench with both switches replaced by 1 mohm gave 0.38 %, as before. The switches now sit at the rails: twelve PMOS fingers W=2 L=0.5 between vdda and the top leg, driven by an inverter of ena_sel inside hv_core, and four NMOS fingers between the bottom leg and vss. Each has the whole supply as gate drive, and its on-resistance of a few hundred ohm lies in series with 165 kohm. The gain bench then gave 0.40 % at code +31 and tt, and hv_core's own configuration ends in SIGNOFF PASS (161 devices, 16 ports).

make model-vs-circuit stopped on hv_cmpsel
------------------------------------------
``make model-vs-circuit`` had failed since the differential stage landed, with "unknown subckt hv_cmpsel", because the model_check bench in benches/crossings.toml listed its cells by hand. Every whole-circuit bench in the three configurations now lists the cells of ``[library] cells`` in signoff/hunvelt.toml, and a unit test holds them, and the deck builder's own list, to it. The target then stopped on the model bench, whose comparator deck still instantiated hv_bias without ``ena_sel``, which the CI run would have met too. With both mended, on commit 137a3bf, it gave codes equal at 12 of 12 planted offsets at tt and 11 of 12 at ff_hot with 3.0 V. At tt the residuals agree within 0.0025 °C and the gains within 0.21 %. At ff_hot with 3.0 V they agree within 0.0030 °C at the circuit's own code and the gains within 1.3 %. The one offset where the codes differ is -6.3 °C, as before the search was slowed: the circuit kept a trial where the model's static output lay 5.23 mV past the trip point, and ended at +20.5 steps with 0.2145 °C against the model's +19.5 steps and -0.081 °C. The strobe error of that corner is at most 0.071 steps, about 1.8 mV, so settling is not what moved that decision; the comparator's trip point and kickback at fast, hot and 3.0 V were not run down. The residual is inside the 0.3 °C limit.

Residual parts of the worst samples
-----------------------------------
``make residual-parts`` now splits both output modes. On commit db4db12, with the divider switches still beside vref, the worst of the 30 samples left 0.170 °C single-ended (sample 26, decision part -0.019 °C) and 0.167 °C differential (sample 30, decision part -0.023 °C), both under the 0.2 °C goal. The rail switches of commit 137a3bf add devices, so the samples are other dies with the same seeds, and there the worst is sample 23 in both modes. Single-ended it leaves 0.229 °C: the rounding's 0.163 °C, a decision part of 0.067 °C (about 5.5 mV) and a DAC part of -0.001 °C, with 2.0 mV (0.025 °C) of settling at the ends of its interval. Differential it leaves 0.207 °C: 0.130 °C rounding, 0.045 °C decision and 0.032 °C DAC. Over the 30 samples the decision part lies between -0.030 and +0.067 °C single-ended and -0.035 and +0.045 °C differential, and the settling part is at most 0.025 °C. The slower search removed the settling from the nominal die's decisions, but the decision part of this sample is mostly the comparator's trip point, which is set by the preamp pair's mismatch (W=16 L=2 a side). A pair of four times the area would halve it, at four times its capacitance on vout and a redrawn hv_comp. That was not done in this issue, so the 0.2 °C goal is missed by this sample in both modes, while the 0.3 °C limit holds.

CI past its CPU budget with power-down
--------------------------------------
The CI run of commit bebb181 took 2187 s of wall time and 10225 s of CPU time, 170 minutes against the plan's 150, where commit 2d20b74 before this issue took 127. The 30 calibration samples took about 65 CPU-minutes, each search now two cycles longer. The corners' calibration runs grew from about 3.5 to 7 minutes each with the strobe comparison and the four carry searches, and ``make sim`` runs one of them again. The sleep bench adds 8 minutes and the startup bench's two new power-ups about 4. The budget is not met, and the item stays in signoff/pending. The cheapest cuts not yet made are a ``make sim`` that skips the carry searches, and carry searches that end 2 µs sooner; neither reaches 20 minutes on its own.


Metal 3 to metal 4 contacts with no cut
---------------------------------------
The first hv_afe whose small cells (hv_cmpsel and the two hv_outsw) were reached from metal 4 failed LVS with those pins open. The via3 contacts had been painted smaller than the 0.32 µm square that Magic's sky130 tech file takes as a via3 contact, and Magic then wrote the metal pads but no cut into the GDS, so no via was there for DRC to check either. Every via3 in layout/hv_afe.tcl is now painted 0.32 µm square, and LVS matches all 20 ports and 420 devices.

A d_cosim time reversal with the extracted hv_cmpsel
----------------------------------------------------
With hv_cmpsel extracted, the calibration bench of its own configuration stopped at ss_cold on "Error: time reversal (5.44108e-07->5.432198842e-07) in Icarus Shim VPI", which ngspice prints when it retries a time step after Icarus has already moved past it. It came during the supply ramp, while the SAR is held in reset and its outputs cannot change. The calibration searches then ignored a time reversal whose two times both lie before the end of the ramp, where reset is released, and still failed on every later one and on every other error line (three unit tests in tests/test_bench_modules.py hold both sides). The first sign-off run with hv_afe extracted flat met the same reversal at ss_cold in the sleep bench (5.4614e-07 to 5.4574e-07 s, inside its 1 µs ramp), which builds its own deck; the sleep, startup and idd decks now take the same rule, and the sleep bench at ss_cold then met its three rows with that one reversal in its log.

Wire loads under the estimates
------------------------------
The 18 estimated wire capacitors of cells/hv_afe.spice came from a 300 µm × 200 µm floorplan. The drawn hv_afe is 653.2 µm × 509.9 µm, because the blocks as drawn are larger than that plan (hv_core alone is 283.9 µm × 460.8 µm), and the shifter row at the vdig edge lies under the whole channel, so every code line runs from its shifter along the channel to hv_core's far side. Extracted (layout/wire_loads.py, the leaves taken out), the code lines carry 53 to 83 fF against the 10 to 15 fF estimated, ena_sel_h 103 fF against 15, vbd 74 fF against 30 and vo 32 fF against 20; inn is 10 fF as estimated. The figures that moved with the drawn wires are listed in doc/floorplan.rst.

CI over 30 minutes of wall time with every block drawn
------------------------------------------------------
The first CI run with every block drawn (commit d220bb6, green) took 2226 s of wall time and 12050 s (201 min) of CPU time. hunvelt.toml ran on six cores beside the blocks' lane on two. Its spec took 1624 s and its faults 554 s, and the faults were the tail: the ungated start-up fault reran the whole circuit's sleep transient, about 6 minutes a corner on the flat hv_afe, at the three corners, two at a time, while the other faults had ended. The blocks' lane, with ``make sim-fresh`` and the eight block configurations, ended after about 17 minutes and left its two cores idle. Two changes followed. hunvelt.toml now runs on all eight cores, and the blocks' lane on one. The ungated start-up is now caught by a project row on hv_bias alone, bias_standby_current (at most 1 µA, 0.14 nA at tt, 315,627 nA with the fault at tt), whose bench takes seconds; the whole circuit's standby_current row is unchanged. The next run (0b3b607) was stopped after 21 minutes: with one core beside hunvelt.toml's eight, the blocks' lane had finished three of its eight configurations and had become the longer lane. With two cores (0003d76) the run took 1926 s of wall time and 220 CPU-minutes, green: hunvelt.toml's spec 1620 s, its faults 254 s, the blocks' lane 26 minutes beside it. That is still over 30 minutes. The next run, of ae93054, which changed records only, took 1585 s and 179 CPU-minutes with the same figures, so the wall time is met there but with no margin for the way this machine's speed varies, and the CPU budget is missed in every run; both stay open in signoff/pending. The work before the faults is about 185 minutes of single-process runs, which eight cores cannot end much under 23 minutes; only less work would give a margin.
