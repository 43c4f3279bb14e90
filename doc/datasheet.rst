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
     - a rising edge while calibrated starts a new search; at least two clock periods wide, ignored during the wait cycles and during a search
   * - trim_load
     - in
     - level; while high the code comes from ``trim_code5..0`` and ``trim_half``, no search runs and ``done`` is high
   * - trim_code5..0, trim_half
     - in
     - sign, magnitude and half step applied while ``trim_load`` is high; held steady from before ``trim_load`` rises until two cycles after it falls
   * - vmid
     - in
     - mid-supply reference for the comparator
   * - vout
     - out
     - sensor output, connected only while ``done`` is high
   * - done, code5..0, half
     - out
     - calibration finished, and the code applied (``code5`` is the sign)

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
   * - load on vout (pF)
     -
     - 2
   * - offset before trim that the calibration cancels (°C)
     - -8
     - 8

Sequence
--------

``rst_n`` is released once both supplies are final. The SAR then waits four cycles while the bias and the OTA settle, takes the sign at code 0 in cycle 5, resolves the five magnitude bits MSB first in cycles 6 to 10, and in cycle 11 applies the final code with the half step on and asserts ``done``. The comparator is strobed while the clock is low, so each decision sees an output that has settled for 500 ns, and it is never strobed after ``done``. ``vout`` is connected once ``done`` is high. A ``cal_req`` after ``done`` restarts at cycle 5 with ``done`` low, because the bias is already up.

With the half step on, the correction lies in the middle of the interval that the search found, so the quantisation residual is at most half a step. For example, an offset of +1.0 °C at a step of 0.30 °C gives a code of sign 1, magnitude 3, and a correction of -3.5 steps (-1.05 °C), leaving -0.05 °C.
