Design review
=============

The plan was reviewed before design work by hand calculation from the kit's model files, without simulation. A second reading of the plan added cases 12 to 16. The first cut was then run at crossings that the three corners do not reach, which added cases 17 to 21, the extracted core added case 22, a review of the plan for the drawn comparator and bias and the two modes added cases 23 to 27, and a review of the differential mode and of the plan for power-down added cases 28 to 30 and 32 (31 and 33 came with the drawing of every leaf, 34 with the documents' read time). Each row gives the failing case, its severity, the fix, and the test or run that covers it, with whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The kit PNP at 5 uA falls by 1.78 mV/C, not 2.2, so a gain of 38.6 leaves the sensitivity under 60 mV/C at the slow cold corner.
     - serious
     - OTA gain of about 48, DAC step of gm1 x 0.445 mV, noise budget of 35.6 uV.
     - Transducer test (exists). Gain bench at every corner (exists).
   * - 2
     - The gain formula left out the divider's Thevenin resistance and the output devices' own resistance.
     - moderate
     - G = B gm1 (R_L + R_div/4), output devices long enough for ten times that resistance.
     - Gain bench at every corner (exists).
   * - 3
     - A bare StrongARM on vout kicks it by about 20 mV per strobe and has about 9 mV of offset, so the residual reaches 0.44 C.
     - serious
     - NMOS-input preamp ahead of the latch, strobe stopped after done.
     - Calib bench at every corner and in the mismatch run (exists). Logic bench, no strobe after done (exists). Model bench, comparator trip point as a block run (exists).
   * - 4
     - A latch strobed by the clock's rising edge decides on the trial before the one just set.
     - moderate
     - Strobe high only while the clock is low during a search.
     - SAR smoke test (exists). Logic bench (exists). Calib bench (exists).
   * - 5
     - A DAC step mirrored from the beta multiplier follows n UT, so the range falls short of 8 C when cold.
     - serious
     - Temperature-flat DAC reference in hv_bias.
     - Gain bench prints dac_step_c and dac_range_c at every corner (exists). Crossings run (make crossings, recorded in the design notes).
   * - 6
     - A held code drifts when the correction follows the bias, and the drift row has no mismatch.
     - serious
     - The flat DAC reference of row 5.
     - Drift bench on 16 mismatch samples, row ambient_drift_mismatch (exists).
   * - 7
     - A search that starts before the bias is up nulls with the wrong sign or code.
     - serious
     - cal_req held through the wait, rst_n released once the supplies are final, bias settled within the wait.
     - Startup bench at every corner (exists). Bias bench at both ramps (exists). Logic bench (exists).
   * - 8
     - An alter of dtemp followed by resume leaves VEB unchanged, so a heated state reads no step.
     - serious
     - The heated state is a new analysis, and every heating bench checks the move of VEB.
     - Func, gain and noise benches, transducer test (exist).
   * - 9
     - At full-scale code the output devices of the two paths see very different VDS, so the gains differ by 6.6 %.
     - moderate
     - Long output devices.
     - Gain bench, asym_pos and asym_neg at every corner (exists).
   * - 10
     - The noise budget left out PNP flicker and the NMOS loads.
     - moderate
     - Pair of 200 um2 a device, loads of 128 um2.
     - Noise bench at tt (exists). With the kit's combined models res_high_po does make 4kTR noise in .noise, so the noise bench checks that on one resistor first and adds nothing by hand.
   * - 11
     - About 40 whole-circuit co-simulations, not 33.
     - minor
     - Each whole-circuit run stays within 2 minutes on one thread.
     - CI prints its own run time (exists).
   * - 12
     - Any real load on vout slows the output during the search. With 1 pF added, a 3.5 C offset ends with a residual of 0.6 C.
     - serious
     - hv_outsw, a transmission gate that connects the core output to the vout pin only once done is high. The largest external load is 2 pF, and every whole-circuit bench applies it.
     - Calib, startup, idd and drift benches with 2 pF on vout (exist).
   * - 13
     - The start-up and calibration rows pass when the search runs before the bias and vbd have settled, because done is counted, not earned.
     - serious
     - Every calibration starts from a supply ramp with rst_n released when the supplies are final. The bias bench settles on I_D as well as on the beta-multiplier current. The startup bench fails when the residual after done exceeds 0.3 C.
     - Calib (1 us ramp), startup (10 us ramp) and bias benches (exist).
   * - 14
     - The drift bench holds a code near zero, so it never tests whether the DAC step tracks a large offset over temperature.
     - serious
     - The flat DAC reference of row 5. The drift bench also runs on 16 fixed-seed mismatch samples, whose codes ran from -6.5 to +3.5 steps on the extracted core (signoff sim on commit 9369fc3), and the project's row ambient_drift_mismatch holds the worst to 0.02 C/C. Codes near the ends of the range are covered by make drift-fullscale (row 19).
     - Drift bench on 16 samples, in signoff run and as make drift-mismatch (exists). Worst 0.0023 C/C at tt on the extracted core, signoff sim on commit 9369fc3.
   * - 15
     - A trim_load taken as a pulse lets the next search overwrite the code, and trim_code has no bit for the half step.
     - moderate
     - trim_load is a level that blocks any search and applies trim_code and the new trim_half pin. The drift bench checks the applied code and half against the calibrated ones.
     - Drift bench (exists). SAR smoke test (exists).
   * - 16
     - A cal_req held until done starts a second, unwanted calibration.
     - moderate
     - cal_req is synchronised and one search starts per rising edge, accepted only while calibrated and after it was seen low. Its minimum width is two clock periods, and requests during a search are ignored.
     - SAR smoke test, held cal_req case (exists). Logic bench, cal_req raised in every search cycle, as a pulse and held, and held across done (exists).
   * - 17
     - Fast devices at 125 C and 3.0 V: at full-scale code vout swings about 0.7 V from mid-supply and the output devices of one path leave saturation, so asym_pos is 5.55 % and asym_neg 7.11 %.
     - serious
     - NMOS loads and mirror units at W=16 L=8 and the third mirror at W=80, which halves vdsat.
     - Gain bench rows asymmetry_cal, asymmetry_pos and asymmetry_neg at ff_hot with vdd 3.0 (exist).
   * - 18
     - Typical devices at 125 C: the DAC step is 0.2475 C and the range 7.77 C, because the step in C falls as the transducer slope steepens.
     - serious
     - vbd diode of 51 units, so the range holds at the hottest point of every process and the residual is checked where the step is largest, on fast devices at -40 C.
     - Gain bench rows dac_range at every corner, dac_range_hot at 125 C on tt and ss_cold, dac_range_hot_low_supply at ff_hot with vdd 3.0 (exist). Crossings run.
   * - 19
     - The drift samples need small codes only, so the held code's tracking at large codes is untested.
     - moderate
     - Drift bench with a planted input offset of about 7 C of either sign, a bench stimulus that every deck applies.
     - make drift-fullscale, recorded in the design notes.
   * - 20
     - The noise bench holds fully-on nfet_g5v0d10v5 devices (hv_outsw, bit inverters), which the kit gives negative thermal noise, so the total could read low.
     - minor
     - The noise bench sums the negative device contributions.
     - Noise bench, fails when they exceed 1 % of the total (exists).
   * - 21
     - The printed code reads 0 for both signs at magnitude 0.
     - minor
     - The benches print the correction in signed steps with the half step.
     - Calib, drift and gain benches print cal_steps (exist).
   * - 22
     - Extracted core, slow devices at -40 C and 3.6 V: the PMOS steering switches sit deep in subthreshold, so after each code change the one-step current needs most of the 500 ns window to recharge the injection bus, and the last decision goes the wrong way (residual 0.202 C, worst mismatch sample 0.240 C).
     - moderate
     - NMOS steering and sign switches with their bodies at vss, drawn in the NMOS array of hv_core.
     - Crossings run (make crossings, recorded). Calib bench at every corner and in the mismatch run (exists).
   * - 23
     - An edge of ``fd`` started a search on its own. At tt with xqa 3 C above xqb while the monitored block runs, that search nulls the real difference (a code near -10.5 steps), and once the block is idle the output reads -3.0 C, ten times the residual limit. Written at cycle 12, it also pushes ``done`` to about cycle 27.
     - serious
     - The SAR samples ``fd`` only when reset is released and when it accepts a ``cal_req``, and its own copy ``fd_sel`` drives the analog side. A change of mode is ``fd``, then ``cal_req`` while calibrated.
     - Logic bench (exists): ``fd`` raised, lowered and pulsed while calibrated, in every wait cycle and in every search cycle of the power-up and of a requested search, with ``trim_load`` high and in reset, leaves the code, ``done`` and ``fd_sel`` as they were until an accepted ``cal_req``. Calib and drift benches (exist): ``fd`` rises after the power-up search and the single-ended output is read with ``fd_sel`` still low.
   * - 24
     - The ports gave ``fd`` and ``pair`` straight to hv_core. For ``fd``, the stage would switch two edges before the SAR knows, with ``done`` high. For ``pair``, the power-up search of pair 1 would run on pair 0's emitters and store pair 0's code.
     - moderate
     - hv_sar drives ``fd_sel`` and ``pair_sel`` through level shifters to hv_core (and ``fd_sel`` to hv_cmpsel and the second output switch). The pins reach only the SAR. ``fd_sel`` changes on the edge that applies the search's first trial, and ``pair_sel`` on the edge that applies the pair's code.
     - Logic bench (exists): ``fd_sel`` and the first trial (code 0, ``done`` low) change on the accepting edge, then one wait cycle, then the sign compare. A change of ``pair`` applies the kept code and ``pair_sel`` on one edge, idle or at the end of a search, with a code or without one. Calib bench (exists): each residual at every corner and in the mismatch run comes from its own mode's and pair's search, and the pins must show the searched pair's select at each read.
   * - 25
     - Searching both pairs at power-up would end at cycle 16 of 16 with one wait cycle less, and a power-on reset released shortly after the supplies are final would make it 17. The shorter wait would also leave 0.85 us between a bias that settles in 2.65 us (tt, 125 C) and the first strobe.
     - moderate
     - Power-up searches only the selected pair, so the wait keeps its four cycles. The drawn bias is held to 3 us, well inside the 4.5 us before the first strobe in the worst clock phase.
     - Bias bench, project row bias_settle_search at 3 us on the extracted hv_bias at every corner and both ramps (exists). Startup bench (exists): a power-up with ``pair`` low and one with it high, the row calibration_cycles on the later of the two. Logic bench (exists): power-up with ``pair`` high searches pair 1 only and ends at cycle 11.
   * - 26
     - "Every row holds in every mode" was not locked for pair 1 (no drift or noise row) or for the differential mode with pair 1, although pair 1 has its own held code, feeds and switches.
     - moderate
     - Rows ambient_drift_pair1, noise_pair1, residual_offset_fd_pair1 and function_fd_pair1 are locked, beside the pair-1 rows of sensitivity, asymmetry, residual and function.
     - Drift bench at every corner on pair 1's own code, noise bench at tt on pair 1, calib bench with a cal_req that searches both pairs in each mode, func bench nulled on pair 1 in both modes (all exist).
   * - 27
     - The supply budget left out the second pair's feeds. In differential mode with them it is 99.8 + 40 + 10 = 149.8 uA at tt, not 140.
     - minor
     - The budget is stated as about 150 uA.
     - Idd bench, row supply_current_fd at 170 uA in differential mode with all four transducers biased (exists).
   * - 28
     - The first magnitude trial moves the output from code 0 to 16 steps, about 400 mV, in one 500 ns window. At tt it was 10 mV short at its strobe in differential mode and 7.9 mV short single-ended. With an offset planted at 15.71 steps the differential search kept the MSB and ended at +16.5 steps, 0.245 °C against 0.063 °C settled, and a comparator trip point of a few mV would take such a die past 0.3 °C.
     - serious
     - The SAR gives the 16-step and 8-step trials a second cycle with no strobe (``LONG_TRIALS``), so power-up ends in cycle 13 and each search takes two cycles more.
     - Calib bench (exists): project row search_settling, the input 5 ns before every strobe of the nominal die's four searches against its settled value at that trial code, at most 0.1 step at every corner; project row residual_offset_carry with offsets planted to read ±15.7 steps in both output modes. ``make carry`` at ±7.7 and ±23.7 steps at every corner and at ff_hot with 3.0 V (recorded).
   * - 29
     - A search held over by ``ena`` would run at the next wake, while the monitored block may be hot, and null a real difference (case 23 again). With ``ena`` low at reset release, calibration would also miss its 16 cycles.
     - serious
     - The power-up search runs whatever ``ena`` is. A ``cal_req`` is taken only while awake. A search writes a pair's kept code and valid flag only when it ends, so one cut short by ``ena`` leaves the previous ones. A wake never searches.
     - Logic bench (exists): ``ena`` low at reset release, ``ena`` falling in every cycle of the power-up and of a requested search on each pair and in each mode, ``cal_req`` while asleep and on the waking edge, wakes with and without a valid code; planted fault of a wake that searches. Startup bench (exists): a power-up with ``ena`` low, held to calibration_cycles.
   * - 30
     - ``done`` would rise before ``vout`` is valid after a wake. A 28.5-step code applied on the edge that raises ``done`` leaves vout 0.72 V off there, and at 125 °C the floating pin drifts toward vdda while asleep, so closing the switch at ``done`` moves the core node by about 1.6 V.
     - moderate
     - At a wake the kept code is applied and both output switches close at once (``connect``), and ``done`` rises six cycles after ``ena_sel``, two more than the plan because four left the output at done 0.050 °C from its value before sleep on the extracted circuit at tt.
     - Sleep bench (exists): project rows wake_shift (0.05 °C, code of 28 steps or more, pin preset near vdda through 100 kohm), wake_cycles and standby_current at every corner; planted fault of a start-up left ungated in sleep, caught by the project row bias_standby_current on the bias bench of hv_bias alone (1 µA; 0.3 mA with the fault), which takes seconds a corner where the sleep bench takes minutes.
   * - 31
     - hv_afe's schematic held 18 ideal wire-load capacitors, which LVS refuses; deleting them would leave the leaf configurations that simulate hv_afe from its schematic with no load between blocks.
     - moderate
     - ``cells/hv_afe.spice`` holds no ideal element. The whole-circuit benches simulate hv_afe extracted flat, wires included, and the leaf configurations load hv_afe's schematic net by net with the drawn top level's extracted wire capacitance (``benches/wire_loads.csv``, written by ``layout/wire_loads.py``).
     - hv_afe.toml LVS against hv_afe's schematic and its leaves (exists); unit tests that the table's nets are hv_afe's and that every net between blocks has its wire, and ``make wire-loads-check`` in ``make test`` (exist).
   * - 32
     - CI time was not budgeted for the power-down and layout work, which would take it past the plan's 150 CPU-minutes.
     - moderate
     - The sleep figures share one transient a corner, the carry residual adds four short power-up transients a corner, and further cases are make targets.
     - CI prints its wall and CPU time (the README records each run). Missed: CI of commit bebb181 took 170 CPU-minutes, and with every block drawn CI took 220 CPU-minutes and 1926 s of wall time for commit 0003d76 and 179 CPU-minutes and 1585 s for commit ae93054 with the same benches, so the 30 minutes of wall time that the issue drawing every block asks for is met without margin; the item stays open in signoff/pending.
   * - 33
     - hv_outsw's row read the step from two operating points, which pass no current through the switch, so any layout that matches reads the same, and the drawn switch's capacitance, charge injection and hot leakage are never seen.
     - minor
     - The step is read in a transient at the pin with its 2 pF, starting from 0 V, 2 µs after ``done`` and ``connect`` close the switch, with the SAR held at the code of a held search.
     - hv_outsw.toml, row function, on the extracted hv_outsw (exists, ``benches/func_pin.py``); hv_afe.toml runs the same bench on the extracted top level.
   * - 34
     - ``vout`` connects as ``done`` rises after power-up or a request, about 8 °C off 0.2 µs later at ff_hot.
     - moderate
     - Documents: read no earlier than 4 µs after ``done``.
     - Calib bench reads power-up 4 µs after ``done`` (exists).
