hv_core floorplan
=================

hv_core is drawn by ``layout/hv_core.tcl``, a Magic script that places the kit's own device generators and wires them by hand. ``make layout`` runs it and writes ``build/layout/hv_core.gds``. The cell is 262.3 µm wide and 393.8 µm tall (103,290 µm²), with transducer xqa at the bottom end and xqb at the top end, so the centres of the two transducers are 387 µm apart. Between them the arrays are stacked in this order, from xqa upwards: feeds, tail and input pair, third mirror, NMOS loads and copies, the NMOS steering switches with the NMOS halves of the bit inverters, the PMOS halves of the bit inverters, DAC, and the resistors.

.. figure:: hv_core_layout.png

   hv_core as drawn (xqa at the bottom). Made by ``layout/plot_hv_core.py`` from the GDS that ``make layout`` wrote from the script committed with this page, the same layout that passed the ``signoff run signoff/hv_core.toml`` recorded below. Shown are nwell, diffusion, poly, the poly resistor implant, li and metal 1 to 3.

Matched arrays
--------------

Every MOS is a single-finger generator cell with its own guard ring turned off. Each array gets one ring of taps, and a tap strip runs along every row inside it, because Magic's latch-up rules want every diffusion within 15 µm of a tap. The PMOS arrays sit in one nwell each, tied to vdda by their n-tap rings, and the NMOS arrays and the resistors are ringed by p-taps on vss. Dummies have every terminal on their array's supply, so LVS drops them.

.. list-table::
   :header-rows: 1

   * - array
     - devices
     - arrangement
     - dummies
   * - feeds and tail
     - xfa, xta, xtb, xfb (W=20 L=4)
     - one row, fa ta tb fb, symmetric about the centre
     - one at each end
   * - input pair
     - xm1 (A) and xm2 (B), four W=25 L=2 fingers each
     - one row, A B B A A B B A
     - one at each end
   * - third mirror
     - xm7 (A) and xm8 (B), four W=20 L=8 fingers each
     - one row, A B B A A B B A
     - one at each end
   * - loads and copies
     - xm3 and xm4 (two W=8 L=8 fingers each), xm5a-d and xm6a-d (two fingers each), xmd
     - two rows of ten about one centre point, see below
     - three a row, with the two xmd fingers at opposite ends
   * - DAC
     - 63 units W=1 L=20, each its own device
     - 8 × 8, each group symmetric about the centre, see below
     - a full ring of 36, plus one spare unit in the centre
   * - resistors
     - R_L, RT and RB of res_high_po w=1.41
     - twelve straight horizontal segments
     - one segment at each end

The loads are split into W=8 fingers so that every finger on the da side (xm3, xm5) and the db side (xm4, xm6) has the same size. The upper row is the lower one with the two sides swapped (5 and 6 stand for the xm5 and xm6 fingers, 3 and 4 for the loads):

.. code-block:: text

   upper   6 5 6 5 4 3 5 6 5 6
   lower   5 6 5 6 3 4 6 5 6 5

Each of the four nets then has its centroid at the array's centre. The DAC units follow the table in the script (4 for mag4's 32 units down to 0 for mag0's 2, h for the half unit). mag4 takes the checkerboard, and each other group takes cells in pairs that are point-symmetric about the centre. The half unit and the spare dummy share the pair nearest the centre. Every unit stays a separate W=1 device because the kit's narrow-width terms would give one wide device a different current.

R_L and the divider are made of segments, so that RT and RB come from identical pieces. RT and RB are four 175 µm segments each, in the order RT RB RB RT RT RB RB RT, which gives them a common centroid, and R_L is two 145 µm halves in the two outer rows. The segments are never bent, because Magic extracts a generator snake about 2 % short of its drawn length (29.34 µm for three 10 µm turns), which fails the 1 % size match. Each segment brings its own contact heads into the extracted netlist. In the kit's model this adds about 0.5 % to the divider and 0.4 % to R_L against the schematic's single devices.

Wiring
------

Every device brings its gate down and its source and drain up on metal 2 stubs into a channel between rows, where each net has one horizontal metal 3 bus. Every bus runs left to the net's vertical metal 2 track in a trunk of 34 tracks along the cell's left edge, so metal 2 is only ever vertical and metal 3 only horizontal, and a crossing never connects by accident. The ports and the probed nets (ea, eb, da, db, vref) are labelled on their trunk tracks in the top cell. Resistor segments join in series through metal 1 stubs and short metal 2 jumpers at their ends.

The extracted netlist is flat and renumbers devices, so the transducers come out as, for example, ``X14 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40``. The benches find them by their emitter nets and heat them through ``@q.xcore.x14.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]``.

Checks
------

``signoff run signoff/hv_core.toml`` signs the cell off on its own: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance-only extraction, and the core bench on the extracted netlist. The core bench biases hv_core with hv_bias and loads it with hv_comp's input, both as schematics, nulls it at its own code and heats each transducer by 1 °C in its own operating point. In the CI run (``.ci/run`` on a clean clone) of commit 8cdd5cd it gave:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS
     - 115 devices and 12 ports match
   * - wiring capacitance
     - 5684 fF
   * - layout fault (a pair finger on the wrong side)
     - caught by LVS

.. list-table::
   :header-rows: 1

   * - figure (extracted layout)
     - tt
     - ss_cold
     - ff_hot
   * - sensitivity_core (mV/°C), limit 60 to 120
     - 82.635
     - 78.28
     - 88.995
   * - VEB slope of the heated transducer (mV/°C)
     - -1.773
     - -1.662
     - -1.895
   * - nulled code (sign, magnitude), half unit on
     - 1, 0
     - 1, 0
     - 1, 1
