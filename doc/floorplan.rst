Floorplans of the drawn blocks
==============================

Every analog block is drawn, each by one Magic script in ``layout/`` that places the kit's own device generators and wires them by hand: the leaves hv_core, hv_comp, hv_bias, hv_cmpsel, hv_outsw, hv_lsup and hv_lsdn, and the top level hv_afe, which places the drawn leaves and draws the wires between them. ``make layout`` runs the scripts and writes ``build/layout/BLOCK.gds``; the drawing primitives that they share (rectangles, vias, wires, device placement, tap rings, bus taps, row widths and the level shifters' rail frame) are in ``layout/primitives.tcl``. Every whole-circuit bench of the project's configuration lists hv_afe, so it simulates hv_afe extracted flat from its GDS (Magic, capacitance only), leaves and wires together. Each block has its own sign-off configuration in ``signoff/``.

The PNGs are made by ``layout/plot_layout.py`` with KLayout's Python module, for example ``python3 layout/plot_layout.py build/layout/hv_comp.gds doc/hv_comp_layout.png``, from the GDS that ``make layout`` wrote from the scripts committed with this page. They show nwell, deep nwell, diffusion, poly, the poly resistor implant, li, metal 1 to 4 and the MIM top plate.

hv_core
-------

hv_core is drawn by ``layout/hv_core.tcl``, a Magic script that places the kit's own device generators and wires them by hand. ``make layout`` runs it and writes ``build/layout/hv_core.gds``. The cell is 283.9 µm wide and 460.8 µm tall (130,819 µm²). Transducers xqa and xqc sit at the bottom end and xqb and xqd at the top end. Between the two ends the arrays are stacked in this order, from the bottom up: feeds, tail and input pair; the two output mirrors; NMOS loads and both stages' copies; the NMOS steering, mode and pair switches with the NMOS halves of the bit inverters; the PMOS halves of the bit inverters with the mode pull-up; DAC; resistors. The second output stage is on only in differential mode. It sits in the same arrays as the first, so the two stages share every gradient.

The second sensing pair (xqc, xqd) is drawn as a copy of the first. At each end the two transducers sit side by side in the same orientation: the first pair's transducer on the left and the second pair's 10 µm to its right, in the same place at both ends. So each end holds one transducer of each pair, and each pair spans the full height of the cell. A gradient along the cell's height then reaches both pairs alike. A gradient across the cell moves both transducers of a pair by the same amount, because they sit at the same x, so it cancels in that pair's difference. Their feeds xfc and xfd go in the feeds row, just outside xfa and xfb, so that each pair's two feeds are mirror images about the row's centre and the tail stays in the middle. The four pair switches (xpa to xpd) stand side by side in the NMOS switch row, so the ina side and the inb side leak alike. The pair_sel inverter is drawn with the other bit inverters.

The divider's sleep switches sit at its two rails, so each keeps the full supply as gate drive whatever the output does: twelve W=2 µm PMOS fingers (xsup1 to xsup12) between vdda and the top leg, in the PMOS inverter row with the ena_sel inverter's PMOS, and four W=2 µm NMOS fingers (xgnd1 to xgnd4) between the bottom leg and vss, in the NMOS switch row. The two legs' ends ``rsup`` and ``rgnd`` reach the resistor block through the trunks and its channel.

The twin nets are wired alike: pm and pmn, da and db, vout and von, dan and dbn, ina and inb. In every channel their buses are nested about da and db, so each twin's neighbours mirror its partner's, empty slots separate nets that are not twins, and a twin's bus is drawn wherever its partner has one, ending at the same point (pm carries a dead-end stub where pmn reaches the mode switch). The mirror row's dummies are tied off locally, so only pm and pmn run in the channel below it. In the extraction pm and pmn carry 215.6 and 211.8 fF and da and db 197.3 and 195.9 fF, against 222.9 and 262.0 and 206.3 and 234.4 fF before the twins were balanced. The 4 fF left between pm and pmn comes from the load row's ABCD DCBA finger pattern, which puts pm's fingers beside the load diodes and is kept for gradient matching.

.. figure:: hv_core_layout.png

   hv_core as drawn (xqa and xqc at the bottom, xqb and xqd at the top).

Matched arrays
~~~~~~~~~~~~~~

Every MOS is a single-finger generator cell with its own guard ring turned off. Each array gets one ring of taps, and a tap strip runs along every row inside it, because Magic's latch-up rules want every diffusion within 15 µm of a tap. The PMOS arrays sit in one nwell each, tied to vdda by their n-tap rings, and the NMOS arrays and the resistors are ringed by p-taps on vss. Dummies have every terminal on their array's supply, so LVS drops them.

.. list-table::
   :header-rows: 1

   * - array
     - devices
     - arrangement
     - dummies
   * - transducers
     - xqa, xqb (first pair), xqc, xqd (second pair), W3p40L3p40 PNP
     - xqa and xqc side by side at the bottom end, xqb and xqd in the same places at the top end
     - none
   * - feeds and tail
     - xfc, xfa, xta, xtb, xfb, xfd (W=20 L=4)
     - one row, fc fa ta tb fb fd, symmetric about the centre
     - one at each end
   * - input pair
     - xm1 (A, gate ina) and xm2 (B, gate inb), four W=25 L=2 fingers each
     - one row, A B B A A B B A
     - one at each end
   * - pair switches
     - xpa, xpb (gate pair_sel_b), xpc, xpd (gate pair_sel), W=2 L=0.5
     - side by side in the NMOS switch row, pa pb pc pd
     - none
   * - output mirrors
     - xm7 (A) and xm8 (B) of the first stage, xm11 (C) and xm12 (D) of the second, four W=20 L=8 fingers each
     - one row, A B C D D C B A A B C D D C B A
     - one at each end
   * - loads and copies
     - xm3 and xm4 (two W=8 L=8 fingers each), xm5a-d, xm6a-d, xm9a-d and xm10a-d (two fingers each), xmd
     - two rows of eighteen about one centre point, see below
     - three a row, with the two xmd fingers at opposite ends
   * - DAC
     - 63 units W=1 L=20, each its own device
     - 8 × 8, each group symmetric about the centre, see below
     - a full ring of 36, plus one spare unit in the centre
   * - resistors
     - both R_L, RT and RB of res_high_po w=1.41
     - fourteen straight horizontal segments
     - one segment at each end

The loads are split into W=8 fingers so that every finger on the da side (xm3, xm5, xm10) and the db side (xm4, xm6, xm9) has the same size. On each side of the diodes the four copy groups run outwards in the order 5 6 9 10 10 9 6 5, so every group has the same mean distance from the diodes, and in the upper row the two groups of each stage swap places (5 and 6 stand for the xm5 and xm6 fingers, 9 and 10 for xm9 and xm10, 3 and 4 for the loads):

.. code-block:: text

   upper   6 5 10 9 9 10 5 6 4 3 6 5 10 9 9 10 5 6
   lower   5 6 9 10 10 9 6 5 3 4 5 6 9 10 10 9 6 5

Each of the six nets then has its centroid at the array's centre. The DAC units follow the table in the script (4 for mag4's 32 units down to 0 for mag0's 2, h for the half unit). mag4 takes the checkerboard, and each other group takes cells in pairs that are point-symmetric about the centre. The half unit and the spare dummy share the pair nearest the centre. Every unit stays a separate W=1 device because the kit's narrow-width terms would give one wide device a different current.

R_L and the divider are made of segments, so that RT and RB come from identical pieces. RT and RB are four 175 µm segments each, in the order RT RB RB RT RT RB RB RT, which gives them a common centroid, and each R_L is two 145 µm halves: the first stage's in the outermost rows at either end and the second stage's in the rows just inside them, so both have their centroid at the array's centre. The segments are never bent, because Magic extracts a generator snake about 2 % short of its drawn length (29.34 µm for three 10 µm turns), which fails the 1 % size match. Each segment brings its own contact heads into the extracted netlist. In the kit's model this adds about 0.5 % to the divider and 0.4 % to each R_L against the schematic's single devices.

Wiring
~~~~~~

Every device brings its gate down and its source and drain up on metal 2 stubs into a channel between rows, where each net has one horizontal metal 3 bus. Every bus runs left to the net's vertical metal 2 track in a trunk of tracks along the cell's left edge, so metal 2 is only ever vertical and metal 3 only horizontal, and a crossing never connects by accident. Where two stubs of one net land on their bus less than 0.7 µm apart, one patch of metal 2 and metal 3 covers both vias. This happens at both ends of the input pair's row, where each dummy's gate lands 0.4 µm from the inner terminal of the feed dummy below it, both on vdda. The ports and the probed nets (ea, eb, ec, ed, ina, inb, da, db, vref) are labelled on their trunk tracks in the top cell. pair_sel is port 15, after von, and ena_sel port 16. Resistor segments join in series through metal 1 stubs and short metal 2 jumpers at their ends.

The extracted netlist is flat and renumbers devices, so the transducers come out as, for example, ``X14 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40``. The benches find them by their emitter nets (ea, eb, ec, ed) and heat them through ``@q.xcore.x14.qsky130_fd_pr__pnp_05v5_w3p40l3p40[dtemp]``. They find the input devices by their gate net ina.

Checks
~~~~~~

``signoff run signoff/hv_core.toml`` signs the cell off on its own: DRC in the kit's KLayout deck and Magic's full rules, LVS, capacitance-only extraction, and the core bench on the extracted netlist. The core bench biases hv_core with hv_bias and loads it with hv_comp's input, both as schematics. It holds pair_sel low, nulls the core at its own code, and heats xqa and then xqb by 1 °C in its own operating point. The figures below are from ``signoff run signoff/hv_core.toml`` in the CI run (``.ci/run`` on a clean clone) of commit bebb181, with the second pair, the balanced twins and the divider's rail switches drawn by this script. It ended in ``SIGNOFF PASS``:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS
     - 161 devices and 16 ports match
   * - wiring capacitance
     - 7459 fF
   * - layout fault (a pair finger on the wrong side)
     - caught by LVS

.. list-table::
   :header-rows: 1

   * - figure (extracted layout)
     - tt
     - ss_cold
     - ff_hot
   * - sensitivity_core (mV/°C), limit 60 to 120
     - 82.71
     - 78.34
     - 89.095
   * - VEB slope of the heated transducer (mV/°C)
     - -1.773
     - -1.662
     - -1.895
   * - nulled code (sign, magnitude), half unit on
     - 1, 0
     - 1, 0
     - 1, 1

The core bench heats the first pair only. The gain bench of hunvelt.toml heats xqc and then xqd with pair_sel high, on the same extracted netlist with hv_comp and hv_bias extracted too, and in the same CI run it gave the second pair the first pair's sensitivity and gain asymmetry at every corner to the printed digit (doc/datasheet.rst, "Second sensing pair").

hv_comp
-------

hv_comp is drawn by ``layout/hv_comp.tcl``. The cell is 56.22 µm wide and 158.00 µm tall (8,882 µm²). From the bottom up: the preamp pair in its isolated p-well, the tails and cascodes, the StrongARM latch with its buffers and the SR latch in two arrays (NMOS, then PMOS), and at the top the two load resistors with the two MIM capacitors over them.

.. figure:: hv_comp_layout.png

   hv_comp as drawn (the preamp pair at the bottom, the loads and capacitors at the top).

.. list-table::
   :header-rows: 1

   * - array
     - devices
     - arrangement
   * - preamp pair
     - xinp (A) and xinn (B), two W=8 L=2 fingers each
     - one row, A B B A, a dummy at each end, in a p-well over deep nwell whose ring is the body net tail, as in the schematic
   * - tails and cascodes
     - xtail1, xtail2, xcn and xcp (two W=6 fingers each)
     - one row, mirrored about the axis
   * - StrongARM and SR latch
     - every latch device of either half, the buffers, the SR latch and the output inverter
     - one NMOS and one PMOS array; each row's right half is its left half mirrored about the axis
   * - loads
     - xrn and xrp, eight 26.5 µm res_high_po w=0.69 segments each
     - sixteen horizontal segments, A B B A four times over, a dummy at each end
   * - capacitors
     - xcon and xcop, MIM 12 × 12 µm
     - side by side over the load segments, each on its own side of the axis

The comparator's offset moves by about 2 mV for each fF of difference between x1 and x2 or between d1 and d2, so the latch is an exact mirror about one vertical axis that every array shares. Its internal nets (s, r, x1, x2, d1, d2) run on metal 2 trunks in a corridor on the axis, the buses of each channel mirror each other about strobe, foot and tail, and every stub crosses all the buses of its side of the channel, so both halves see the same crossings. The other nets reach a trunk of eleven tracks on the left edge; inp, inn and vbn stay in one channel each and are labelled on their buses. The load segments are never bent, for the reason given for hv_core, and each brings its own contact heads, so both loads extract about 3.7 % above the schematic's value, alike.

The ``signoff run signoff/hv_comp.toml`` in the CI run of commit 39265fb gave (its calibration bench runs the single-ended search only):

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS
     - 35 devices and 7 ports match
   * - wiring capacitance
     - 768.6 fF
   * - layout fault (the right regeneration device drawn with the left one's nets)
     - caught by LVS
   * - residual_offset, whole circuit with hv_comp extracted and every other block as schematic (°C), limit 0.3
     - 0.042 (tt), 0.110 (ss_cold), 0.135 (ff_hot)

The comparator bench (``signoff sim signoff/hunvelt.toml comp``, one run a corner on the tree of commit 6c51f9d, run before it was committed with the same hv_comp script and benches) gives, for the extracted hv_comp against its schematic:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - comp_offset_mv, extracted / schematic
     - 0.494 / -0.005
     - 0.244 / -0.005
     - 0.494 / -0.005
   * - comp_delay_ns, extracted / schematic
     - 2.30 / 0.75
     - 2.43 / 0.78
     - 2.38 / 0.79
   * - kickback_mv, extracted / schematic
     - 1.74 / 0.34
     - 1.32 / 0.19
     - 2.21 / 0.61

The offset of the drawn comparator is under 0.5 mV, or 0.006 °C at the core's gain. Its delay, well inside the 500 ns between strobe and the next code, and its kickback grow with the wiring of the latch nodes; the kickback is measured at the bench's input, and on vout it is divided by the preamp and settled before each decision.

hv_bias
-------

hv_bias is drawn by ``layout/hv_bias.tcl``. The cell is 244.32 µm wide and 359.14 µm tall (87,746 µm²). From the bottom up: the resistor array, the DAC's reference PNP, the beta multiplier, the small PMOS and NMOS arrays (the vbp diode, the start-up, the vbn family, the follower pair and the slew-boost sense), the boost pull-down, and the vbd diode block.

The sleep switches stay out of the matched arrays. The four PMOS pull-ups and the PMOS of the ena_sel inverter sit in the boost array's row beside the boost pull-down, and the NMOS of the inverter and the pull-downs of vbn and follow at the end of the boost-sense row. The injector's gate switch XSTARTGATE sits between the injector and the sense device. The ena_sel and ena_b trunks run at the far left edge, away from the boost trunk, because beside it they added 4.9 fF to the boost node, which only about 0.1 uA moves.

.. figure:: hv_bias_layout.png

   hv_bias as drawn (the resistor array at the bottom, the vbd diode block at the top).

.. list-table::
   :header-rows: 1

   * - array
     - devices
     - arrangement
   * - R_D and R_B
     - R_D as twelve 96.6 µm res_high_po w=0.35 segments in series, R_B one 15.8 µm segment
     - one array of equal-width straight segments at a 1.2 µm pitch, R_B in the middle row between two fill dummies, R_D's segments six below and six above it, a full-length dummy at each end
   * - beta multiplier
     - the reference device (four W=25 L=2 fingers on pgate) and the four degenerated units (sixteen W=25 L=2 fingers on rsource)
     - three rows: eight degenerated fingers, the four reference fingers, eight degenerated fingers, each row with a dummy at either end, so both groups centre on the middle row; the degenerated rows sit in their own wells, because their bodies are on rsource
   * - follower pair
     - the two W=4 L=4 followers
     - side by side in one row, a dummy at each end
   * - vbd diode
     - 51 W=1 L=20 units and the eight boost sense units
     - an 8 × 8 block, the 51 units about its centre with five spares, the sense units in the first column, all inside a ring of dummies

The start-up, pull and boost nodes are each moved by well under 1 µA, so their wiring has to stay within a few fF of their devices: the small arrays are stacked and aligned left, and nets that an array keeps to itself are joined on metal 2 in a straight line. Every other net reaches a trunk on the left edge.

The ``signoff run signoff/hv_bias.toml`` in the CI run of commit bebb181 gave:

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, KLayout and Magic
     - no violation
   * - LVS
     - 102 devices and 6 ports match
   * - wiring capacitance
     - 4015 fF
   * - layout fault
     - none listed for hv_bias
   * - bias_startup, settling after a 1 µs / 100 µs supply ramp (µs), limit 16
     - 2.74 / 0 (tt), 2.30 / 0 (ss_cold), 2.64 / 0 (ff_hot)
   * - sleep current of hv_bias alone, 16 to 20 µs after ena_sel falls (nA), printed
     - 0.14 (tt), 0.13 (ss_cold), 1.70 (ff_hot)
   * - wake, DAC current within 0.5 % after ena_sel rises (µs), printed
     - 3.25 (tt), 2.60 (ss_cold), 3.15 (ff_hot)

The same bias bench runs in hunvelt.toml, where the project's own row bias_standby_current holds hv_bias's sleep current to 1 µA (the ungated start-up planted there draws 0.3 mA), and the project's own row bias_settle_search holds the settling to 3 µs, so that the bias has settled well before the first strobe of the power-up search, 4.5 µs after the supplies are final in the worst clock phase (design review, row 25). The design notes record how the drawn bias first settled in 8.5 µs and what brought it under 3 µs.

The small leaves
----------------

hv_cmpsel, hv_outsw, hv_lsup and hv_lsdn are drawn by ``layout/hv_cmpsel.tcl``, ``hv_outsw.tcl``, ``hv_lsup.tcl`` and ``hv_lsdn.tcl`` on the same primitives.

.. list-table::
   :header-rows: 1

   * - block
     - size (µm)
     - arrangement and matching
   * - hv_cmpsel
     - 15.52 × 36.54
     - The two transmission gates mirror each other about one vertical axis, and ``inn`` runs on that axis between them, so it carries the same wiring and overlap whichever gate is closed and both comparator inputs see the same switch. The select inverter sits on the axis below and above the gates. ``fd_sel_b`` runs nearer the gates in the lower channel and ``fd_sel`` in the upper one, so that ``inn`` couples to both selects alike (0.500 and 0.501 fF extracted).
   * - hv_outsw
     - 11.52 × 36.54
     - One column: the inverter below and above the transmission gate, ``in`` on the left strips and ``out`` on the right ones. One cell serves both outputs (xosw on vo, xoswn on von).
   * - hv_lsup
     - 18.41 × 11.10
     - The cross-coupled pair and its pull-downs are mirror images about one axis, the vdig inverter under the vss rail, the output stage at the left edge with its PMOS gate 0.15 µm in from the side so that two cells abut mirrored.
   * - hv_lsdn
     - 11.22 × 11.10
     - Input at the top edge, where it comes down from hv_comp, output at the bottom edge towards the SAR; the thick-oxide inverter in the left column, the core inverter in the right.

Both shifters are 11.1 µm high with their vdig, vss and vdda rails at the same heights (the rail frame in ``primitives.tcl``), so a row of them joins its rails and wells by abutment. Each leaf has its own configuration: hv_lsup.toml and hv_lsdn.toml run the calibration bench in the single-ended mode only, hv_cmpsel.toml in the differential mode only, and hv_outsw.toml reads the 2 °C step at the pin in a transient, 2 pF from 0 V, 2 µs after the switch closes, with the SAR held at the code of a held search (design review, row 33). Each bench simulates the leaf extracted and the other blocks as schematics, inside hv_afe's schematic loaded with the drawn top level's wires (below). hv_cmpsel carries the layout fault: the von path's PMOS gate drawn on ``fd_sel`` instead of ``fd_sel_b``, caught by LVS.

hv_afe
------

hv_afe is drawn by ``layout/hv_afe.tcl``, which reads the leaves' GDS as their own scripts wrote them, places them, and draws every wire between them by hand as a straight segment or an L between named pins and tracks. The cell is 653.24 µm wide and 509.86 µm tall (333,061 µm²).

.. figure:: hv_afe_layout.png

   hv_afe as drawn: the shifter row along the bottom (vdig) edge, the channel of tracks above it, and along the channel from the left hv_bias (mirrored), hv_comp, hv_cmpsel with the two hv_outsw, and hv_core.

- The shifter row lies at the bottom edge, where the SAR's vdig signals arrive: hv_lsdn for ``cmp`` at the left end, then the thirteen hv_lsup cells, abutted so that their rails and wells join. Each shifter output rises on metal 2 to its track, and each logic input is a port on a metal 2 stub at the bottom edge.
- Above the row runs a channel of metal 3 tracks, one a net. The code lines, which toggle during every search, stay at the bottom under a 2 µm vss track; the bias lines (vbd, vbp, vbn) run between vss and a 2 µm vdda track; the comparator's inputs (inn, von, vo), vmid and the outputs run above vdda, away from the code lines. Metal 2 runs only vertically from a pin to its track, as inside the blocks.
- hv_bias sits at the left end, mirrored so that its trunks face the lines that it feeds; hv_comp next to it; hv_cmpsel and the two output switches right of the comparator, beside the core's output; hv_core at the right end, with its two transducer ends at the bottom and top of its 460.8 µm height, away from the other blocks. The small cells' pins lie inside them, so they are reached by a via2 and via3 stack and a metal 4 drop to the track. hv_comp's ``vbn`` leaves on metal 4 at the comparator's axis.
- Every port is labelled on a shape of hv_afe itself: the supplies, vmid and the outputs on their tracks, run on to the cell's left edge, and the logic ports on the shifters' pin stubs.

``signoff run signoff/hv_afe.toml`` signs the assembly off: DRC in KLayout and Magic, LVS against hv_afe's schematic with its leaves' files (420 devices and 20 ports match), extraction (13,630 fF of wiring, leaves included), and the function row from ``benches/func_pin.py`` on the flat extraction alone.

Wires between the blocks
~~~~~~~~~~~~~~~~~~~~~~~~

``layout/wire_loads.py`` extracts hv_afe with its leaves taken out, so that only hv_afe's own wires are counted, sums each net's capacitance (coupling counted as load to ground) and writes ``benches/wire_loads.csv``. The whole-circuit benches do not use it: they simulate the flat extraction, wires included. The leaf configurations, which simulate hv_afe from its schematic around their own extracted leaf, add one capacitor a net from that table, and the gain bench and the model's comparator deck take their ``vo``, ``von`` and ``inn`` loads from it. ``make wire-loads-check`` (part of ``make test``) regenerates the table from the layout and fails if the committed one differs, and a unit test holds its nets to hv_afe's.

.. list-table::
   :header-rows: 1

   * - net
     - estimate before this layout (fF)
     - extracted (fF)
   * - vo
     - 20
     - 32.1
   * - von
     - 20
     - 24.0
   * - inn
     - 10
     - 10.1
   * - vbp
     - 30
     - 41.0
   * - vbn
     - 20
     - 23.7
   * - vbd
     - 30
     - 73.7
   * - strobe_h
     - 15
     - 11.7
   * - sign_h, mag4_h to mag0_h, half_h
     - 10 each
     - 72.5, 70.7, 68.1, 65.6, 63.0, 60.2, 53.2
   * - connect_h, connect_fd_h
     - 10 each
     - 26.1, 21.9
   * - fd_sel_h, pair_sel_h, ena_sel_h
     - 15 each
     - 82.5, 82.5, 103.3
   * - cmp_h
     - 10
     - 33.9
   * - vmid, vout, voutn (no estimate)
     - none
     - 43.0, 48.0, 48.4

Figures that moved with the drawn top level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run before this layout is the CI run of commit 94c77ea (hv_core, hv_comp and hv_bias extracted, the other blocks as schematics, the estimated wire loads). The run with it is the CI run of commit 0003d76 (hv_afe extracted flat). Every row is met in both. At the corners the figures moved little:

- strobe error (search_settling): 0.0322, 0.0119 and 0.0627 steps at tt, ss_cold and ff_hot, now 0.0303, 0.0115 and 0.0602;
- 2 °C step through the whole circuit: 82.73 and 89.115 mV/°C at tt and ff_hot, now 82.735 and 89.12;
- residual offset, carry residual and ambient drift: within 0.3 % of their values before, for example the carry residual 0.0621, 0.0651 and 0.0600 °C, now 0.0622, 0.0653 and 0.0599;
- wake shift: 0.0003, 0.0007 and 0.0002 °C, now 0.0003, 0.0008 and 0.0004, against the 0.05 °C limit;
- output step at a change of pair on the nominal die: 0.17, 0.13 and 0.22 mV, now 0.36, 0.30 and 0.44 mV; the extracted top level adds to the small difference between the two pairs' paths, which was not run down further, and the step stays a fraction of the 1 mV band.

The gain bench, which simulates the leaves alone and reads operating points, gave the same sensitivity and asymmetry as before, except the differential asymmetry at the calibrated code at ff_hot (0.00048 %, now 0.00036 %).

The mismatch samples moved more, but not because the circuit changed: ngspice draws a sample's mismatch in the order of the netlist's devices, and the flat extraction of hv_afe orders them differently, so each seed now gives another die. The worst of the 30 calibration samples is 0.202 °C single-ended (0.229 before), 0.217 °C differential (0.207) and 0.166 °C on the second pair (0.176), the 3σ bounds of the offset before trim are -2.48 and 3.25 °C (-3.10 and 2.95), and the worst of the 16 drift samples is 0.0033 °C/°C (0.0025).

