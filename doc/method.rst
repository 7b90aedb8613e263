Characterisation method
=======================

fringe-sigma characterises each cell from its own layout. Magic extracts the cell from the kit's GDS into one netlist per policy, ``fsig char`` simulates every arc of the cell in ngspice through a deck that it renders from a template in ``decks/``, and the results are written as Liberty under the hd kit's header. This chapter describes each step as it is built today, for the xnor2_1 twins at tt_025C_1v80 in the coupled and plain policies.

Extraction
----------

``flow/extract.tcl`` runs Magic once per cell with the kit's magicrc and writes both netlists of the cell from that run.

.. list-table::
   :header-rows: 1

   * - Policy
     - Contents
   * - coupled
     - the devices, Magic's resistor networks (``extract do resistance``, then ``extresist`` with Magic's default tolerance) and every capacitor (``cthresh 0``, ``rthresh 0``)
   * - plain
     - the same devices with the same W, L, AD, AS, PD and PS, and no wiring resistance or capacitance

Before the layout is loaded, the script reads the cell's ``.subckt`` line from the kit's CDL with ``readspice``. Read from the GDS alone, sky130_fd_sc_hdll__xnor2_1 has no Y port and the hd cell has its ports in layout order, so the CDL is the only source of the kit's port order. The make rule then runs ``fsig check-ports`` against the CDL on both netlists and ``fsig check-plain``, which requires the same devices in both netlists once each coupled node ``NET.t#`` or ``NET.n#`` is mapped to ``NET``.

The substrate of every sky130 cell is VNB, and the script stops if Magic names any other substrate net.

Capacitors of the coupled netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic 8.3.629 turns the coupling capacitance of every net that ``extresist`` processes into capacitance to the substrate, and its ``ext2spice`` output then counts port-to-port coupling twice, grounds coupling to internal nets, and drops the ground capacitance of some internal nets. The script therefore keeps Magic's devices and resistors and writes the capacitors afresh from the lumped ``.ext`` file. Each net's ground capacitance is spread over its nodes in the proportions that the resistance extraction used, and each coupling capacitance is placed between the port node of each net, or for an internal net the node with the largest share. The total capacitance is then the lumped total. For the hd cell that is 4.26 fF, where Magic's own netlist held 7.39 fF (hdll: 4.63 fF and 8.02 fF), as ``flow/extract.tcl`` printed in ``make netlists`` on commit 5af2d28 on 2026-12-20. Magic gives no position for a coupling capacitance, so the placement is an approximation that the coupled, grounded and reduced policies share. The script sorts the coupling lines of the ``.ext`` file before the resistance extraction, because Magic writes them in a new order on each run and the last digits of the values followed that order.

Resistance extraction
~~~~~~~~~~~~~~~~~~~~~

``extresist`` runs with Magic's default tolerance, which leaves out the networks of nets whose resistance is small beside that of their driving devices. In the xnor2_1 cells this keeps the networks of the ports and the supplies and leaves the four internal nets lumped. Note that forcing every net (``extresist all``) gave a kit median error of 11.1% (hd) and 12.4% (hdll) in the coupled policy, above the 10% limit, against 8.6% and 9.0% with the default tolerance. Both figures come from ``signoff run signoff/LIB.toml -D policy=coupled`` on 2026-12-20, on libraries built with the kit's 7 by 7 axes by the flow of the first commit, with only that line of ``flow/extract.tcl`` changed. Much of the difference is contact resistance, because the hd and hdll cells contact most diffusions with one licon cut (585 ohm on p diffusion in the kit's Magic technology file).

Arcs
----

Each delay arc is derived from the output's ``function`` by Boolean difference. For every input and every assignment of the other inputs, the input controls the output when flipping it flips the output, and the side state is positive or negative unate by the direction of that change. xnor2_1 gives four side states: A with B low (negative), A with B high (positive), and the same for B. Each timing group of the written Liberty holds one related pin and one sense, and its tables hold the slowest side state at each point, because a group without ``when`` must cover all of its states.

Decks
-----

One deck holds every measurement of one cell, corner and policy. The deck text contains the DUT netlist in full, the ngspice version and a SHA-256 fingerprint of the kit's combined model folder, so the text alone determines the result. The models are loaded with ``.lib`` from the kit's ``libs.tech/combined/sky130.lib.spice`` in the corner's section. A ``.control`` loop over each side state steps the input ramp and the load with ``alter`` and runs one transient per point.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
   * - input
     - a straight ramp of full-swing duration slew / (0.8 - 0.2), which is the hd header's ``normalized_driver_waveform``; ``fsig char`` stops if that waveform is not a straight ramp
   * - load
     - an ideal capacitor from the output to ground at the index value
   * - delay
     - input at ``input_threshold_pct_*`` to output at ``output_threshold_pct_*`` (50% and 50%)
   * - transition
     - 20% to 80% of the swing (``slew_*_threshold_pct_*``), times ``slew_derate_from_library``
   * - pin capacitance
     - charge over swing: the integral of the input source's current over one edge, divided by the supply, at the middle slew and the first load, the largest over the pin's side states
   * - hold and stop times
     - each edge is held for the ramp plus 100 ps plus 5 x 25 kohm x (load + 5 fF)
   * - settling
     - the output must lie within 1% of the swing from its rail just before the next edge and at the end, or the deck fails

Every measurement is printed as ``fsig POINT QUANTITY VALUE``. A missing, repeated, failed, ``nan`` or garbled line, or any ngspice error line, fails the deck, and no value is ever defaulted.

The simulator runs with ``method=gear``, ``reltol=1e-3`` and ``trtol=0.15``. The truncation limit is tighter than ngspice's default because a loose one moves the 50% crossing of slow input edges by several percent.

Job pool and cache
------------------

``fsig`` runs ngspice in batch on ``FSIG_WORKERS`` workers (two by default), each in its own run folder under ``build/run/``, with ``set num_threads=1`` in the deck and ``OMP_NUM_THREADS=1`` in the environment. There is no wall-clock time-out, because every transient is bounded by its stop time. A deck that fails is copied with its log to ``build/run/JOB/failed/`` and is never cached. The measurement lines of a deck that passed are cached under ``build/cache/`` by the SHA-256 of the deck text, written to a temporary name and renamed, and an entry without its closing line is never read.

Grid
----

The kit's index axes of each table are the base grid. ``make grid`` refines them at each built corner in the coupled policy and commits the result under ``grids/LIB/CELL.toml``, which every other step reads.

Each pass simulates the grid and probe points in one deck: the arithmetic midpoint of every slew interval at every grid load, the arithmetic midpoint of every load interval at every grid slew, and the arithmetic and geometric centres of every cell. Signoff's between items lie at arithmetic centres. Where bilinear interpolation of a table misses a probe by more than 80% of the bound (5% or 2 ps, whichever is larger), the interval that the probe tests is split at its arithmetic midpoint. Points are added worst first, and an axis holds at most 13 points. Passes repeat until no probe misses or no axis can grow.

Written Liberty
---------------

Every written library carries the hd header of its corner: thresholds, ``slew_derate_from_library``, units, ``nom_*``, operating conditions, ``voltage_map`` and ``normalized_driver_waveform``. ``fsig header-check`` compares every merged library's header with the hd header, and the hd header with the hdll header on thresholds, units, ``nom_*`` and operating conditions. It prints the derate, driver model and ``voltage_map`` differences of the hdll kit as a kit difference. From the kit's Liberty only the interface is read: pins, directions, ``function``, ``area`` and the index axes. No table value comes from the kit. Each output carries ``max_capacitance`` at its last load index.

Limits
------

Every limit is the specification's, in ``signoff/*.limits.toml``. No bound is widened for a class of arcs or for any other reason. An arc, cell or corner whose model misses its bound is left out of the written library and listed in ``signoff/pending`` by name, with its measured error, until it passes.
