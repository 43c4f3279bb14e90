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
