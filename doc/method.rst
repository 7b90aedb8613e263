Characterisation method
=======================

fringe-sigma characterises each cell from its own layout. Magic extracts the cell from the kit's GDS into one netlist per policy, ``fsig char`` simulates every arc of the cell in ngspice through a deck that it renders from a template in ``decks/``, and the results are written as Liberty under the hd kit's header. This chapter describes each step as it is built today, for the xnor2_1 twins at tt_025C_1v80 in the coupled and plain policies.

Extraction
----------

``flow/extract.tcl`` runs Magic once per cell with the kit's magicrc and writes both netlists of the cell from that run. The procedures that need no Magic command (file readers and the capacitor block) are in ``flow/extract_caps.tcl``, which ``tests/scripts/test_extract_caps.tcl`` exercises in a plain ``tclsh``.

.. list-table::
   :header-rows: 1

   * - Policy
     - Contents
   * - coupled
     - the devices with ``nrd=0 nrs=0``, Magic's resistor network of every net (``extract do resistance``, then ``extresist all``) and every capacitor (``cthresh 0``, ``rthresh 0``)
   * - plain
     - the same devices with the same W, L, AD, AS, PD and PS, the models' default nrd and nrs on contacted terminals and zero on the others, and no wiring resistance or capacitance

Before the layout is loaded, the script reads the cell's ``.subckt`` line from the kit's CDL with ``readspice``. Read from the GDS alone, sky130_fd_sc_hdll__xnor2_1 has no Y port and the hd cell has its ports in layout order, so the CDL is the only source of the kit's port order. Magic's two netlists go to ``build/extract/LIB/CELL/``, and ``fsig set-access`` writes the netlists under ``build/netlists/`` from them with each terminal's access resistance set (see "Access resistance" below). The make rule then runs ``fsig check-ports`` against the CDL on both netlists, ``fsig check-plain``, which requires the same devices in both netlists once each coupled node ``NET.t#`` or ``NET.n#`` is mapped to ``NET``, and ``fsig check-access`` on both.

The substrate of every sky130 cell is VNB, and the script stops if Magic names any other substrate net. Note that Magic ignores a Tcl error in a script and exits with status 0, so both scripts catch every error themselves and exit with status 1.

Capacitors of the coupled netlist
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The coupled netlist keeps Magic's devices and resistors, and ``flow/extract.tcl`` writes its capacitors afresh from the lumped ``.ext`` file. Each net's ground capacitance, with any coupling to VNB added, is spread over the net's nodes in proportion to the positive node capacitances in ``CELL.res.ext``. Negative node capacitances, which ``extresist`` sometimes writes (-3.82 aF on B of sky130_fd_sc_hd__xnor2_1), are left out, and a net with no positive node capacitance is spread evenly. The ground capacitance written for each net is therefore exactly its lumped value. Each coupling capacitance is placed between the port node of each net, or for an internal net the node with the largest share. Magic gives no position for a coupling capacitance, so this placement is an approximation that the coupled, grounded and reduced policies share. The script stops if a capacitor would sit on a node that no device or resistor of Magic's netlist touches. It also sorts the coupling lines of the ``.ext`` file before the resistance extraction, because Magic writes them in a new order on each run and the last digits of the distributed values followed that order.

The capacitors are rebuilt because Magic 8.3.629 counts coupling twice in its own netlist (``CELL.magic.spice`` in the extraction folder). With the default ``extresist`` tolerance, every net that ``extresist`` processes (the ports and supplies in these cells) receives its ``.ext`` ground capacitance plus its whole coupling capacitance as capacitance to VNB, while ``ext2spice`` still writes the coupling capacitors. Internal nets keep their ground and coupling capacitance. The table gives the total capacitance of each net (ground plus every coupling) in Magic's netlist against a lumped extraction of the same cell.

.. list-table::
   :header-rows: 1

   * - Net
     - xnor2_1 hd
     - xnor2_1 hdll
     - einvp_2 hd
     - einvp_2 hdll
   * - A
     - +77.1%
     - +76.2%
     - +66.3%
     - +65.2%
   * - B (TE in einvp_2)
     - +85.1%
     - +84.8%
     - +60.4%
     - +59.8%
   * - Y (Z in einvp_2)
     - +82.3%
     - +81.8%
     - +96.2%
     - +95.4%
   * - VGND
     - +59.1%
     - +58.5%
     - +58.9%
     - +58.1%
   * - VPWR
     - +64.8%
     - +64.9%
     - +68.5%
     - +67.8%
   * - VPB
     - +29.6%
     - +29.9%
     - +35.9%
     - +35.8%
   * - internal nets
     - -5.7% to +0.2%
     - -5.6% to +0.3%
     - 0.0% to +0.7%
     - 0.0% to +0.4%

The -5.7% on a_129_47 (hd) and a_139_47 (hdll) is a 0.95 aF capacitor to VPWR that ``ext2spice`` writes as 0. ``ext2spice`` prints capacitance to 0.01 aF and wrote every capacitor below 1 aF in these cells as 0, which is why ``flow/lumped.tcl`` writes its capacitors from the ``.ext`` file and keeps Magic's own lumped netlist beside it as ``CELL.lumped.magic.spice``.

.. list-table::
   :header-rows: 1

   * - Cell
     - Lumped run (fF)
     - Magic's netlist (fF)
     - Coupled netlist (fF)
     - Largest net difference, coupled against lumped
   * - sky130_fd_sc_hd__xnor2_1
     - 4.245
     - 7.391
     - 4.256
     - VGND +0.75%
   * - sky130_fd_sc_hdll__xnor2_1
     - 4.610
     - 8.017
     - 4.626
     - VGND +1.04%
   * - sky130_fd_sc_hd__einvp_2
     - 4.554
     - 7.350
     - 4.559
     - a_204_47 +0.72%
   * - sky130_fd_sc_hdll__einvp_2
     - 4.886
     - 7.867
     - 4.891
     - a_214_47 +0.41%

The coupled netlist differs from the lumped run only because ``extract do resistance`` itself raises the ground capacitance of some nets in the ``.ext`` file and leaves every coupling capacitance unchanged. In xnor2_1 it raises VGND by 1.8% (hd) and 2.4% (hdll) and A by 1.2%. The small internal diffusion nets rise by 7% to 15% (a_204_47 of hd einvp_2 by 14.7%), which is under 1% of their total capacitance. The cell totals rise by 0.1% to 0.35%.

With ``extresist all``, which the flow does not use, two further effects appear in Magic's netlist. Coupling capacitors that touch an internal net are left out, and that coupling remains only as ground capacitance. Each internal net also loses its own ground capacitance, so a_47_47 of xnor2_1 carries 14.4% (hd) and 14.3% (hdll) less than in the lumped run, while the ports carry 16% to 67% more. The coupled netlist has the same net totals in both cases.

Every figure of this section was printed by ``scripts/net_capacitance.py`` through the commands below, run on commit a054965 on 2026-12-20. The ``extresist all`` figures come from the same commands with the ``extresist`` line of a scratch copy of ``flow/extract.tcl`` changed to ``extresist all``. To reproduce the figures for sky130_fd_sc_hd__xnor2_1, you run:

.. code-block:: bash

   cell=sky130_fd_sc_hd__xnor2_1
   kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd
   make build/netlists/hd/coupled/$cell.spice
   mkdir -p build/lumped/hd/$cell
   (cd build/lumped/hd/$cell && FSIG_CELL=$cell FSIG_GDS=$kit/gds/sky130_fd_sc_hd.gds \
     FSIG_CDL=$kit/cdl/sky130_fd_sc_hd.cdl FSIG_OUT_LUMPED=$cell.lumped.spice \
     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc ../../../../flow/lumped.tcl)
   python3 scripts/net_capacitance.py lumped=build/lumped/hd/$cell/$cell.lumped.spice \
     magic=build/extract/hd/$cell/$cell.magic.spice coupled=build/netlists/hd/coupled/$cell.spice

For the hdll cells, the kit folder is ``$PDK_ROOT/sky130_fd_sc_hdll`` and hd becomes hdll in the file and folder names. ``flow/lumped.tcl`` refuses to run in a folder that holds a ``CELL.res.ext``, because it would replace that run's ``.ext`` file.

Resistance extraction
~~~~~~~~~~~~~~~~~~~~~

``extresist all`` extracts the resistive network of every net, so that every drain and source terminal of every device has its own network, from the terminal through the licon cuts and the diffusion to the rest of its net. Magic's per-cut values agree with the kit's resistance table, and it divides them by the cut count (585 ohm over three cuts and 185 ohm over two in the hd inv_1, as the design review counted them against the GDS; this project did not count them again). With Magic's default tolerance the four internal nets of the hd xnor2_1 (``a_47_47``, ``a_129_47``, ``a_285_47`` and ``a_377_297``) stayed lumped and got no contact resistance at all.

Access resistance
~~~~~~~~~~~~~~~~~

The sky130 device models carry the contact and diffusion resistance of a contacted source and drain themselves. In the combined models the nfet_01v8 subcircuit sets ``rsh = 89.1 nf/w + 443.5`` and pfet_01v8_hvt ``rsh = 361 nf/w + 1489``, with ``rdsmod = 0`` and default ``nrd = nrs = 0.14/w``, the distance from the contact's middle to the gate in widths. An extracted netlist whose devices keep those defaults counts the access resistance twice, once in the model and once in Magic's network. ``fsig set-access`` therefore writes each terminal's access resistance exactly once:

.. list-table::
   :header-rows: 1

   * - Netlist
     - nrd and nrs
   * - coupled, and so grounded and reduced
     - ``nrd=0 nrs=0`` on every device, because every terminal has its extracted network
   * - plain, terminal on a contacted diffusion
     - the models' defaults, which stand for the contacted layout
   * - plain, terminal on a diffusion with no contact (inside a transistor stack)
     - zero, because there the default would add resistance that the layout does not have

In hd xnor2_1 the nfet stack node ``a_129_47`` has 38.8 ohm extracted between its two terminals against 2 x 125 ohm of defaults, and the pfet stack node ``a_377_297`` 41.4 ohm against 2 x 259 ohm (resistors R59 and R60 of the coupled netlist of ``make netlists`` on commit 90a52ae), so plain and coupled still differ only by wiring. Which nets carry a contact comes from the same Magic run: ``fsig`` reads each node record of ``CELL.ext``, and a net with diffusion area is contacted when it also has local interconnect or metal area, which only a licon can join to diffusion. The reader refuses an ``.ext`` file of another technology or extraction style, or whose resist classes differ from those of sky130A's ngspice style, because it finds the diffusion and local interconnect areas by their place in that list.

``fsig check-access`` refuses an RC netlist (``--rc``) in which a drain or source terminal has no extracted network or has any nrd or nrs other than an explicit 0, and a plain netlist (``--plain`` with ``--ext``) in which a contacted terminal carries any nrd or nrs or an uncontacted one lacks an explicit 0. A garbled value, a value given twice, a device that is not a sky130 transistor and a terminal on a net that Magic did not record are refused too, each with its line. make runs it on the coupled and plain netlists after extraction and on every grounded and reduced netlist after it is written.

As a hand calculation for one terminal, take the drain of the hd inv_1 pfet (w 1 um, one finger) on the output Y:

.. list-table::
   :header-rows: 1

   * - Source
     - Resistance from the drain to Y
   * - models' default: rsh x nrd = (361 x 1 / 1 + 1489) ohm x 0.14
     - 259 ohm
   * - Magic's network in the coupled netlist of ``make netlists`` on commit 90a52ae: 235.56 ohm from ``Y.t1`` to ``Y.n0``, then 2.23 ohm and 1.55 ohm in parallel to ``Y``
     - 236.5 ohm

The two agree within 9%, so keeping both would count the drain's resistance twice. The nfet's default is rsh x nrd = (89.1 / 0.65 + 443.5) ohm x 0.14 / 0.65 = 125 ohm per side.

The delay before and after the repair, at one point of the hd inv_1 coupled netlist (tt_025C_1v80, input slew 0.01 ns, load 67.89 fF), comes from ``fsig char`` on a 2 by 2 grid (slews 0.01 and 0.122474 ns, loads 25.42 and 67.89 fF), run on commit 90a52ae on ``build/netlists/hd/coupled/sky130_fd_sc_hd__inv_1.spice`` as it is and with ``nrd=0 nrs=0`` removed. The hand estimate of the change is the removed resistance (drain and source defaults of the device that switches) times the load that it drives:

.. list-table::
   :header-rows: 1

   * - Arc
     - Defaults kept
     - nrd=0 nrs=0
     - Change
     - Hand estimate
   * - A to Y cell_rise (pfet)
     - 557.7 ps
     - 524.5 ps
     - -33.2 ps
     - -518 ohm x 67.89 fF = -35.2 ps
   * - A to Y cell_fall (nfet)
     - 247.5 ps
     - 235.3 ps
     - -12.2 ps
     - -250 ohm x 67.89 fF = -17.0 ps

Both changes have the estimate's sign and lie within a factor of 1.4 of it, so a factor of 2 or a swapped edge would show.

On the kit's tables, the repair took the coupled libraries at tt from a kit median of 10.44% (hd) and 10.01% (hdll), both left out, to 5.42% and 5.02%, both written (``make corner-medians-full`` on commits ebccd91 and 90a52ae). Single-cut contacts are real extra resistance (585 ohm on a 1 um pfet, the kit's Magic value, against the models' 259 ohm), so the coupled policy still sits above plain.

Grounded and reduced netlists
-----------------------------

The grounded and reduced netlists are written from the coupled netlist of the same cell, so each differs from coupled in one respect and a shift between two policies has one cause. ``make`` runs the two commands for you:

.. code-block:: bash

   fsig ground build/netlists/hd/coupled/CELL.spice --reference VNB -o build/netlists/hd/grounded/CELL.spice
   fsig reduce build/netlists/hd/coupled/CELL.spice --reference VNB -o build/netlists/hd/reduced/CELL.spice
   fsig check-reduction --original build/netlists/hd/coupled/CELL.spice \
     --reduced build/netlists/hd/reduced/CELL.spice --reference VNB

Both commands read the netlist through the parasitic reader, which refuses a resistor or capacitor with a node that no other element, port or global touches, and names its line (``R999 Y nowhere_node 100`` would otherwise be copied by grounding and dropped by reduction without a word). The selected resistors join nodes into conductors. A conductor is retained when one of its nodes is a port, a global (``0``, ``gnd`` or a ``.global`` name), a device terminal or a node that you name with ``--keep``, and every other conductor is floating. Capacitance and conductance are held as sparse nodal matrices in Eigen over every node, the reference's nodes among them.

The reference is the substrate net that you name with ``--reference``, together with all of its distributed nodes (``VNB`` and ``VNB.t#`` in these cells). The option is required, and the net must be the body of the cell's n-channel devices, joined over its resistors. A net that is not that body (``--reference Y``), a cell whose n-channel bodies lie on more than one net and a cell with no n-channel device are refused by ``fsig ground``, ``fsig reduce`` and ``fsig check-reduction``. Node 0 is the reference only when you name it. Otherwise node 0 is a global like any other net, and coupling to it is grounded.

Grounding
~~~~~~~~~

``fsig ground`` first eliminates every floating conductor by star-mesh reduction, the exact Schur complement of its node. Each pair of neighbours (i, j) of a floating node F gains c_Fi c_Fj / sum_k c_Fk. Nodes go in order of fewest neighbours, and a node with more than 64 neighbours at its turn stops the command with its name and count, because the fill would be dense. You should keep the coupled netlist for such a cell. A floating conductor that contains a resistor is refused by name, because one capacitance cannot stand for its dynamics.

Every capacitance between two different conductors, neither of them the reference, is then removed, and its full value is added from each of its two nodes to the reference's port node. Capacitance between nodes of one conductor and capacitance already on a node of the reference stay where they are, and every resistor keeps its name, value and nodes. The total capacitance at every retained node off the reference is therefore the same as in the coupled netlist after floating elimination. Inter-net transfer is gone, so the grounded and coupled netlists are not equivalent, and the policy-shift report lists how far each arc moves instead.

Reduction
~~~~~~~~~

``fsig reduce`` eliminates internal nodes with the TICER rule. An internal node is no port, global, device terminal, kept node or node of the reference. The fastest internal node goes first while its time constant (total capacitance over total conductance) is below ``--tau``. Its conductances are star-mesh reduced, and each of its capacitances moves to its resistive neighbours in proportion to their conductances, so a coupling capacitance moves with its node. A node with more than 64 neighbours at its turn is kept, and the command logs it. The default tau of 45 fs gives an error of about 1% on a transfer admittance at 35 GHz, the band of the fastest input edge (10 ps, 20% to 80%).

``fsig check-reduction`` compares the port admittance Y(s) = G + sC of the reduced netlist with that of the original at DC and at ten frequencies from 3.5 GHz to 35 GHz. The ports are the original's ports, globals, device terminals and reference nodes, and every other node of each netlist is eliminated exactly by Eigen's sparse LU. Every entry larger than 0.1% of its row's diagonal is judged, and the worst relative error must stay below 1%. A row whose expected diagonal lies below 1 uS (4.5 aF at 35 GHz), such as a port that nothing loads, is judged entry by entry against that floor instead, so a reduction that adds admittance to it fails. At DC a node without conductance carries no current and is left out. The check reads the coupled netlist, never an earlier output, prints the node counts before and after, and fails the make step, which then deletes the reduced netlist. It refuses one file given as both networks (compared by device and inode), and it names the entry of the worst error even when every error is zero.

In the xnor2_1 cells no conductor floats. ``fsig ground`` moves 37 coupling capacitances to VNB, 2.27 fF in hd and 2.42 fF in hdll. ``fsig reduce`` eliminates every internal node of the RC networks, 25 of 73 nodes in hd and 26 of 74 in hdll, and the reduction check finds a worst error of 0.068% (hd) and 0.074% (hdll), both at 35 GHz. These figures come from ``fsig ground``, ``fsig reduce`` and ``fsig check-reduction`` on the netlists of ``make netlists`` on commit 90a52ae.

Each command writes its own policy on the netlist's first line (``* CELL grounded, written by fsig ground --reference VNB from PATH``), followed by the coupled netlist's header lines, so that the first line of every netlist names its policy. ``fsig char`` and ``fsig grid`` read it and refuse a ``--policy`` that differs from it or that is not one of plain, coupled, grounded and reduced.

Neither command writes over its input. The output is compared with the input by device and inode, so a symbolic or hard link to the input is refused too, and the netlist is written to a temporary name and renamed, so a command that fails leaves no output.

Corners
-------

You name a corner to ``fsig char`` and ``fsig grid`` by its name in the ``[[corner]]`` table of ``cells.toml``, and the command takes the model section, supply and temperature from that table. The hd Liberty that you give as ``--header-lib`` must be of the same corner: its ``default_operating_conditions`` must carry the corner's name, and that group's voltage and temperature, ``nom_voltage`` and ``nom_temperature`` must equal the corner's. A corner that is in no table, or a header of another corner, is refused before anything is simulated.

Every cell is characterised at tt_025C_1v80, ss_n40C_1v44 and ff_100C_1v95, the three corners that both kits ship, each under the hd header of its corner and on the grid axes of its corner. make merges every characterised cell of a sample into ``build/merged/LIB/POLICY/`` at each corner, for the corner medians. It writes ``build/lib/LIB/POLICY/`` from the cells that ``signoff/pending`` keeps in: a corner with a ``LIB-POLICY:liberty:CORNER/present`` row is not written at all, and a cell with a ``LIB-POLICY:liberty:CELL/CORNER/present`` row (signoff's own form) is left out of that corner's library alone. ``flow/signoff_corners.py`` lists the written corners for each signoff configuration, so a corner that is left out is never judged as written. A present row with nothing after ``/present`` is refused by ``flow/cells.py`` and by ``scripts/corner_medians.py``, which share ``flow/present_rows.py``.

Each library has a core: the mapping base (``[mapping] base`` in ``cells.toml``) and every cell of the timed paths (``flow/timed_path.toml``), today xnor2_1, inv_1 and nand2_1. ABC's classic mapper refuses a library of two cell classes, and the timed path names its cells, so a written library without a core cell could be neither mapped nor timed. A core cell whose median misses therefore leaves its corner out whole, and the corner's row names each such cell with its median. A cell outside the core whose median misses is left out alone, with its measured median in its row. ``flow/cells.py`` refuses a cell row for a core cell. Signoff's reference check still judges each written library as a whole.

``make corner-medians`` measures the kit median of every characterised cell and corner, written or left out. It runs signoff's reference check (``--only reference``) on ``signoff/LIB-corners.toml``, keeps signoff's exit status (1, a median that misses, is expected; any other failure stops the rule) and requires its verdict line. ``scripts/corner_medians.py`` then checks each run's report: the verdict is there, no check other than reference failed, every corner that the run was given (``build/signoff-config/LIB-POLICY-corners.toml``) has its figure, every cell of the sample has entries in the corner's reference table, and the median recomputed from that table equals signoff's figure within 0.01 points. It takes each cell's median of the absolute errors from the table, and fails when:

* a core cell misses and its corner is written, or the corner's row does not name that cell with its median to two decimals;
* every core cell meets its bound and the corner stands out whole;
* a cell outside the core misses and is written, meets and is left out, or is left out without its measured median (``kit median X.XX%``) in its row;
* a cell row stands at a corner that is out whole.

The bound is the locked one: 10% for the extracted policies, 25% for plain. CI characterises the extracted policies at tt only, so their rows at ss and ff are not measured there; CI prints, for each such row, the ``make corner-medians-full`` run that last measured it, which the row must name, and fails a row that names none. ``make corner-medians-full`` judges the full sample and fails any present row that it does not measure.

.. list-table:: Kit median error by corner (make corner-medians-full on commit 90a52ae); signed medians, own against kit, in parentheses
   :header-rows: 1

   * - Library and policy
     - tt_025C_1v80
     - ss_n40C_1v44
     - ff_100C_1v95
   * - hd plain
     - 6.91% (-3.35%), written
     - 20.91% (-19.92%), written
     - 9.16% (+7.78%), written
   * - hd coupled
     - 5.42% (+5.23%), written
     - 15.10% (-11.61%), left out
     - 18.63% (+18.17%), left out
   * - hd grounded
     - 4.80% (+4.62%), written
     - 15.41% (-12.34%), left out
     - 18.01% (+17.55%), left out
   * - hd reduced
     - 5.42% (+5.22%), written
     - 15.10% (-11.61%), left out
     - 18.62% (+18.17%), left out
   * - hdll plain
     - 6.86% (-4.36%), written
     - 19.64% (-13.39%), written
     - 7.39% (+3.74%), written
   * - hdll coupled
     - 5.02% (+4.87%), written
     - 14.69% (-3.42%), left out
     - 14.76% (+14.60%), left out
   * - hdll grounded
     - 4.68% (+4.52%), written
     - 14.91% (-3.77%), left out
     - 14.41% (+14.17%), left out
   * - hdll reduced
     - 5.02% (+4.86%), written
     - 14.68% (-3.42%), left out
     - 14.76% (+14.60%), left out

At tt every policy is written in both kits. The cell furthest from the kit is inv_1, at 9.78% (hd coupled) and 9.86% (hd grounded) against the 10% bound. At ss and ff every extracted corner misses because of at least two core cells, so each is left out whole. The plain policy, the same devices with no wiring, moves by as much as the extracted ones between corners: hd plain goes from -3.35% signed at tt to -19.92% at ss and +7.78% at ff, and hd coupled from +5.23% to -11.61% and +18.17%. The swing across corners therefore comes with the devices under the combined models' corner sections against the kit's tables, not with the wiring, and the rows at ss and ff say so with these figures. Every cell and corner that misses is still characterised, and the comparison reports read its cell libraries.

Arcs
----

Each delay arc is derived from the output's ``function`` by Boolean difference. For every input and every assignment of the other inputs, the input controls the output when flipping it flips the output, and the side state is positive or negative unate by the direction of that change. xnor2_1 gives four side states: A with B low (negative), A with B high (positive), and the same for B. Where one input's side states give both senses, as in xnor2_1, the side state selects the arc, so each of those states is written as its own timing group with its ``when`` (``!B``) and ``sdf_cond`` (``B == 1'b0``). OpenSTA then writes each as an ``IOPATH`` under its own ``COND`` in the SDF and reads it back onto the same arc. Where all of an input's side states give one sense, as for nand2_1, they share one group with no ``when``, whose tables hold the slowest side state at each point, because a group without ``when`` must cover all of its states. Signoff's arcs check simulates the slowest side state that each ``when`` allows. Sequential cells and three-state outputs are refused with a message that says so, because this release characterises combinational cells with one output.

Decks
-----

One deck holds every measurement of one cell, corner and policy. The deck text contains the DUT netlist in full, the ngspice version and a SHA-256 fingerprint of the model folder, so the text alone determines the result. The models are loaded with ``.lib`` from the model subset (see "Model subset" below) in the corner's section. A ``.control`` loop over each side state steps the input ramp and the load with ``alter`` and runs one transient per point.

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
     - the 20% to 80% time of the swing (``slew_*_threshold_pct_*``) divided by ``slew_derate_from_library``, because a reader multiplies the table value by the derate to get the threshold time (at a derate of 0.6, a measured 0.060 ns is written as 0.100 ns)
   * - pin capacitance
     - for each edge apart, 0.55 of the load that the input presents to its driver up to the delay threshold plus 0.45 of its load over the whole edge. The first is the integral of the input source's current from the start of the edge to the input's crossing of ``output_threshold_pct_*`` (the driver's delay threshold), divided by the swing from the rail to that threshold, and the second the integral over the whole edge and its hold, divided by the whole swing (``rise_capacitance`` from the rising edge, ``fall_capacitance`` from the falling edge). Both are taken at the middle slew (nearest the geometric centre of the slew axis) and the first load, and the value written lies midway between the least and the largest over the pin's side states; ``capacitance`` is the mean of ``rise_capacitance`` and ``fall_capacitance``
   * - hold and stop times
     - each edge is held for the ramp plus 100 ps plus 2 ln(100) R (load + 5 fF), where R is the drive resistance measured for the cell, corner and policy (see below)
   * - settling
     - the output must lie within 1% of the swing from its rail just before the next edge and at the end, or the deck fails

Every value is written in ns and pF, so ``fsig char`` refuses a header whose ``time_unit`` is not 1ns or whose ``capacitive_load_unit`` is not (1, pf).

One capacitance per edge has to serve both the driver's delay and its transition. The delay ends where the driver's output crosses the delay threshold, so it depends only on the charge that the input draws up to that point. The driver's 20% to 80% transition also carries the charge that the input draws after it, most of it the Miller charge while the receiver's own output switches. The load up to the threshold alone makes every net's transition too fast in OpenSTA, so a chain times each later stage from too fast an input slew: on the CI libraries of ``make all`` on commit a8908cf, timed with the chain files of commit d301183, the eight-stage chains of the timed-path gate came out up to 13.2% fast (hd plain ss). The whole edge's load alone makes the delay into a falling net too slow: on the CI libraries of commit 99b8bcc, the one-stage path came out 25.6% slow (hdll plain ff). The weight of 0.45 on the whole edge's load is fitted, not derived. Taken linearly between the timed-path rows of commit a8908cf (the load up to the threshold) and of the mean below, the chains at ss need at least 0.30, the one-stage path at hdll plain ff at most 0.48, and the falling transition of the unit test below at least 0.39 (run on the tree of commit 7cd770d, that test gave +9.19%, and +8.49% with 0.5 in place of 0.45). 0.45 lies inside that range, and the timed-path rows and that test are not independent of it. The mean of the two loads, from ``make all`` on the tree of commit 7cd770d with 0.5 in place of 0.45, left the one-stage path 10.46% slow at hdll plain ff.

Where a pin's load depends on its side state, one written value has to serve every state. The load of xnor2_1 B depends on A: a rising B draws more with A low and a falling B more with A high (hd plain at tt, 3.572 fF with A low and 3.128 fF with A high rising, 3.084 fF and 3.266 fF falling, the written values of ``make all`` on the trees of commit 3e3cae6, the largest, and of commit 3e02a98, the midway). The largest over the states loaded the lighter state too heavily, and on the CI libraries of ``make all`` on the tree of commit 3e3cae6 the paths into xnor2_1 B (see "Timed paths") came out up to 12.85% slow (``xnor_b_high``, hd plain ff, 0.05 ns, falling input). The value midway between the least and the largest misses those two states by the same charge and any other state by less.

The committed sample ``samples/hd/plain/sky130_fd_sc_hd__inv_1.tt_025C_1v80.lib`` gives pin A 1.999 fF rising and 1.821 fF falling. The unit test ``pincap: each edge's capacitance loads a driver as its ideal capacitor does, to the delay and over the transition`` drives pin A of hd xnor2_1 (B low) from a step through 23 kohm beside ideal capacitors of the two written values. It holds each edge's 50% time and 20% to 80% time to those of its capacitor within the 10% bound on whole timed paths. It also holds the load up to the threshold alone to the load that gives the pin's own 50% time within 5%. A swapped rise and fall misses that last bound, because the two edges' loads up to the threshold differ by 14% on that pin.

Every measurement is printed as ``fsig POINT QUANTITY VALUE``. A missing, repeated, failed, ``nan`` or garbled line, or any ngspice error line, fails the deck, and no value is ever defaulted.

Every ngspice run of the project, the characterisation decks as well as the direct runs of the shift check and the timed paths, starts in ngspice's compatibility mode ``hsa`` (``ngspice -D ngbehavior=hsa``), which the kit's own ngspice start-up file sets and in which signoff simulates. The mode changes how the models evaluate some devices. The hdll inv_1 pull-up (a 0.18 um pfet_01v8_hvt) at ss_n40C_1v44, at a 79.37 ps slew and 16.04 fF, rises in 450.0 ps in the default mode and in 521.2 ps in ``hsa`` (signoff's own arcs deck of the hdll-plain run on commit 1e5d985, run again in each mode), and a plain library made in the default mode failed 27 of signoff's arcs items at ss for hdll, while every hd item stayed within its 5% or 2 ps. The deck text names the mode beside the ngspice version, so the cache key changes with it.

The simulator runs with ``method=gear``, ``reltol=1e-3`` and ``trtol=0.15``, and the largest time step of each transient is one twentieth of the full-swing ramp plus 5 ps. A largest step of half the ramp left about 0.2% of noise on the delays of slow ramps into large loads (hd inv_1 at 0.65 ns and 0.18 pF gave 1746.4 ps in coupled and 1744.3 ps in reduced, where a direct run of each gives 1742.8 ps, in CI on commit a72d259), which the policy-shift check cannot tell from a shift. The smaller step made the hd xnor2_1 coupled deck at tt about a fifth slower (70.5 s against 59.0 s on one core, a probe on commit a72d259). The truncation limit is tighter than ngspice's default because a loose one moves the 50% crossing of slow input edges by several percent. Every option that a deck needs is in its text, and ngspice starts with ``-n``, so a ``.spiceinit`` in your home folder or in the run folder never reaches a run. Note that such a file does move a run started without ``-n``: ``option rshunt=10k`` in your home folder moves the 50% point of the pool test's RC step from 1.6937 ns (through the pool) to 1.7264 ns (plain ``ngspice -b``), as the unit test ``pool: a .spiceinit in HOME or in the run folder changes nothing`` printed on commit 18def49 on 2026-12-20, and the cache, whose key is the deck text, could not have seen it.

Model subset
------------

Loading the kit's whole combined model library takes 7 to 9 s for each ngspice run, and a Monte Carlo run of 100 samples loads it 100 times. ``fsig models`` therefore writes ``build/models/sky130.lib.spice``, a subset of the kit's library that holds the six sections of the corner table (tt, tt_mm, ss, ss_mm, ff and ff_mm). Each section keeps its own ``.param`` lines, the parameter files and ``models_global.spice`` whole, and from ``models_fet.spice`` only the subcircuits that the netlists of the full sample instance (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8_hvt in every cell built so far) with that file's lines outside any subcircuit. Every other included file is dropped. A device that no kept file defines, or that one section defines twice, stops the command with its name. Before it reads the kit, ``fsig models`` also refuses every card of a netlist that names a model that the subset would not hold (a D, Q, J or M card with a model name, or an R or C card with a model name in place of or after its value) and an X card whose subcircuit no kept section defines, each with its file and line, because such a netlist would otherwise fail later inside ngspice far from its cause. The subset is written under a temporary name and swapped into place, its first line names the kit file, the sections and the devices, and make writes it before the first deck. Every deck of ``fsig char``, ``fsig grid`` and ``fsig mc``, the direct Monte Carlo check and ``make check-shift-full`` load the subset, while signoff, the timed paths and ``make check-shift`` load the kit's full library, so signoff judges the subset's results independently.

``make check-models`` is the subset's identity check (``scripts/check_models.py``). For each corner it runs one deck of the hd xnor2_1 coupled netlist (two transients of one input edge pair each) four times, on the full kit section and on the subset, each nominal and on the mismatch section with the first Monte Carlo seed, and requires the printed measurements of full and subset to be identical strings and the mismatch run to differ from the nominal one. In ``make bench`` on commit 28027d9 every corner was identical, and the subset loaded in 0.14 to 0.26 s against 7.3 to 9.0 s for the full section. ``make check-models-full`` runs the same decks on every netlist of the full sample, each in a run folder named after its library, policy and cell, and names each netlist whose lines differ. B of each nand2_1 is held at the supply so that A switches its output. On the code of commit e23a1a9, before it was committed, all 24 netlists were identical at all three corners (288 ngspice runs in 13 min 14 s on two jobs).

Drive and hold times
--------------------

A fixed drive guess cannot serve every corner. At ss_n40C_1v44 the 25 kohm guess that was tuned at tt left the hd xnor2_1 coupled output at 1.421 V of 1.44 V at the end of its hold (10 ps, 13.4 fF). Before any grid deck, ``fsig char`` and ``fsig grid`` therefore run one drive deck per cell, corner and policy (``decks/drive_state.sp``). It holds one transient per side state at the largest load and the smallest slew of the axes, with a hold long enough for a 1 Mohm output, and it prints the time from the input's 50% crossing to the output's arrival within 1% of its rail, for both edges. The slowest state and edge gives the drive resistance R as an RC that settles within 1% in that time, R = t / (ln(100) (load + 5 fF)). Every hold of the grid deck is then the ramp plus 100 ps plus 2 ln(100) R (load + 5 fF), twice that settling time at each load, and the settle check still fails any point whose output is more than 1% of the swing from its rail. The drive is printed (``drive: ... drives 31 kohm``), and a settling time that is missing, not positive or beyond the probe's 1 Mohm fails the run.

The rising output of the pull-up network sets R in every cell measured so far. For the hd xnor2_1 coupled cell it is 12.2 kohm at tt, 31.1 kohm at ss and 9.74 kohm at ff (``make grid`` on commit b8f8af3). No kit table enters the measurement.

Job pool and cache
------------------

``fsig`` runs ngspice in batch on ``FSIG_WORKERS`` workers (two by default), each in its own run folder under ``build/run/``, with ``set num_threads=1`` in the deck and ``OMP_NUM_THREADS=1`` in the environment. There is no wall-clock time-out, because every transient is bounded by its stop time. The pool fails a run on a non-zero exit, an ngspice error line or an instance line that ngspice drops with a warning, and prints ngspice's first error line with the lines that explain it (for example ``Error: unknown subckt`` and the card) and the path of the kept deck. It hands back the ``fsig`` lines of its log, which ``src/char`` parses before the result is cached. A deck that fails is copied with its log to ``build/run/JOB/failed/`` and is never cached. The measurement lines of a deck that passed are cached under ``build/cache/`` by the SHA-256 of the deck text. A deck loads its models as ``models/sky130.lib.spice``, through a symbolic link named ``models`` that the pool places in each run folder, while the fingerprint of the model files stays in the deck text, so that the key does not depend on where the tree lies and a copied tree or another machine of a batch system reuses the cache. A kept deck in ``failed/`` or ``build/mc/`` needs that link beside it to be rerun. Cache entries are written to a temporary name and renamed, and an entry without its closing line or of an older format is never read.

When ``fsig char`` or ``fsig grid`` receives SIGINT or SIGTERM, it passes the signal on to every running ngspice process, waits for them, starts no further deck, caches nothing from a stopped run and writes no library or grid file. It prints the decks that were stopped and those that were never started, and exits with status 130 (SIGINT) or 143 (SIGTERM). A second signal kills the children that ignored the first. The signals are taken on one thread with ``sigwait``, so no work runs in a signal handler. A test stops a run while a stand-in ngspice blocks, checks that the child is gone and that no output or cache entry was left, and then runs the same command again, which writes the library, and a third time from the cache, which writes the same library.

A pool takes an exclusive lock on its run root for the length of a run, so a second ``fsig`` on the same run folders stops with a message instead of mixing its decks and logs with the first one's.

Each ``fsig char`` call renders one drive deck and one grid deck and runs them one after the other, so ``FSIG_WORKERS`` matters for ``fsig mc``, which runs its sample decks on that many workers, and for ``fsig grid``, which refines the corners side by side, each on a pool of ``FSIG_WORKERS`` workers and run folders of its own, and runs one deck for each policy in each pass. To characterise cells side by side, you run make with ``-j``, and the ngspice processes that run at once can reach ``-j`` times ``FSIG_WORKERS``.

Monte Carlo and LVF
-------------------

``fsig mc`` adds early and late sigma to a characterised cell. It draws on the corner's mismatch section (tt_mm at tt), which sets ``MC_MM_SWITCH=1`` and ``MC_PR_SWITCH=0``, so every sample is the corner plus local mismatch and no process variation. In the FET models that the cells use, the only drawn quantity is each instance's threshold shift, which ngspice draws when it parses the netlist. Sample k of n is one deck of its own with ``.option seed=S0+k``, where S0 and n are the ``[montecarlo]`` seed and samples of ``cells.toml`` (1000 and 100). Each sample deck holds every side state of the cell at every point of its sigma grid, so every measurement of one sample shares one parse and one draw, and each sample's text, seed included, is its cache key. The pool runs the samples on its workers like any other decks, and ``fsig mc`` keeps the text of every sample deck as ``build/mc/LIB/POLICY/CELL.CORNER/sample-K.sp`` for the direct check, and prints ``mc: N of M samples done`` after every tenth sample. Each deck folder that ``fsig mc`` makes holds a marker file, ``.fsig-mc-decks``. Before anything is simulated, ``fsig mc`` refuses a deck folder that is, holds or lies inside any of its inputs or outputs (the model folder among them), that is a file or a link, or that exists without the marker, and on a rerun it removes only the marker and the sample decks that it wrote, so it never clears a folder that it did not make. The drive that sets the hold times is measured on the nominal section, with the same drive deck as ``fsig char``.

The sigma grid is a 4 by 4 sub-grid of the cell's refined axes that holds both ends of each axis, the points at positions round(k (N - 1) / 3) for k = 0 to 3 (for the hd xnor2_1 at tt, slews 0.01, 0.122, 0.467 and 1.5 ns and loads 0.5, 2.59, 9.66 and 69.6 fF). Every sigma point is a point of the nominal tables, so each entry's nominal value d0 is read from the nominal table that ``fsig char`` wrote, never from the sample mean. In each sample, each timing group takes its slowest side state at each point, as the nominal tables do.

For each table entry the sample gives its mean m, standard deviation s (divided by n - 1) and skewness g (m3 / m2^1.5 of the central moments). A reader applies a sigma to the nominal value, so both sigmas are measured from d0:

.. list-table::
   :header-rows: 1

   * - Sigma
     - Definition
   * - late
     - (q(+3) - d0) / 3
   * - early
     - (d0 - q(-3)) / 3

Here q(z) is the quantile, at the normal score z, of the three-parameter lognormal distribution that has the sample's m, s and g. For g > 0 it is q(z) = tau + beta exp(sigma z), with

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - a
     - (1 + g^2 / 2 + g sqrt(1 + g^2 / 4))^(1/3)
   * - w
     - a + 1/a - 1
   * - sigma
     - sqrt(ln w)
   * - beta
     - s / sqrt(w (w - 1))
   * - tau
     - m - beta sqrt(w)

For g < 0 the distribution is mirrored about m, q(z; m, s, g) = 2m - q(-z; m, s, -g), and for |g| below 0.001 it is the normal m + s z. This quantile rises with z at every skewness. The Cornish-Fisher expansion q(z) = m + s (z + (z^2 - 1) g / 6), which the first release used, does not: its slope 1 + z g / 3 is zero at z = -3 when g = 1, so past g = 1 its q(-3) lies on the wrong branch and the early sigma comes out optimistic, and past g = 2.25 the early sigma is negative and ``fsig mc`` stopped for the whole cell. On 100 exponential quantiles (scale 4 ps, shift 96 ps, g = 1.76) with d0 = 100 ps, the expansion gave early 0.86 ps and late 7.01 ps, the true quantiles give 1.33 ps and 7.48 ps, and the lognormal gives 1.98 ps and 7.29 ps. At g = 0.3 the two agree within 0.81% of s. With d0 = 100 ps, m = 104 ps, s = 10 ps and g = 0.5, late is 13.72 ps and early 6.68 ps (the expansion gave 13.56 ps and 6.44 ps). These figures are the unit tests' own cases in ``tests/unit/lvf/test_sigma.cpp``.

For a symmetric sample centred on d0 both sigmas equal s. Taking the slowest side state in each sample and a skewed delay both move m away from d0, which is why neither sigma is taken about m. ``fsig mc`` refuses fewer than 30 samples, a value that is not finite, an entry whose samples are all equal and a nominal that lies beyond either quantile, because the sigma on that side would be negative.

At n = 100 the sigma of one entry carries a sampling error that no estimator removes. The third review ran 500 samples (seeds 70001 to 70500) of ten xnor2_1 entries per kit in the coupled tt library of commit b5b2583, with the product's netlists and decks of its own. Every nominal agreed with the written table within 0.31%, and replaying the product's seeds 1000 to 1099 reproduced the written early and late sigmas within 0.33 ps, so the method itself is sound. Against the 500-sample figures, the 100-sample early and late sigmas scatter by about 12% (root mean square), mostly through the sample's skewness. For example the hd rise transition of A (B low) at the centre point was written as 3.29 ps early and 5.11 ps late, where 500 samples give 3.71 ps and 3.75 ps. Those figures were taken with the Cornish-Fisher quantiles, whose sigmas differ from the lognormal ones by 0.2% of s at |g| = 0.15, 0.8% at 0.3 and 3.9% at 0.64, the largest skewness of the hd xnor2_1 coupled entries. They set what a sigma ratio between twins can show at n = 100, so the hd versus hdll report must give each ratio with its bootstrap interval (pending row ``project:report:hd-vs-hdll``).

Each timing group then carries ``ocv_sigma_cell_rise``, ``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition``, each twice, with ``sigma_type : "early"`` and ``"late"``, on the 4 by 4 template and with their own index, and OpenSTA interpolates between them. The writer refuses an early table without its late one, a sigma table without its nominal table, a table given twice and a negative sigma, and the model reader and the merge keep the groups. ``fsig mc`` also writes the moments of every entry to a CSV beside the library. CI draws the sigma of the xnor2_1 twins at tt in the coupled policy, and ``make full`` draws every cell of the full sample in all four policies at tt. ss and ff carry no sigma yet.

In ``make full`` on commit 28027d9, the delay sigmas of the hd xnor2_1 coupled cell at tt ranged from 0.83 ps (early, B to Y falling at 0.01 ns and 0.5 fF) to 53.8 ps (late, A to Y falling at 1.5 ns and 69.6 fF), and the skewness of its entries from -0.64 to +0.63. At 0.122 ns and 2.59 fF, the A to Y arc with B low (``when : "!B"``) gave a late sigma of 3.14 ps on its rising output and 4.66 ps on its falling output, against 2.96 ps and 4.20 ps of standard deviation, because the delay is skewed to the slow side (g = 0.15 and 0.13). At large slews the sigma grows with the slew (about 42 ps at 1.5 ns), because a threshold shift moves the input's switching point along a slow ramp.

Direct Monte Carlo check
~~~~~~~~~~~~~~~~~~~~~~~~

``make direct-mc`` holds the written sigma to a Monte Carlo run of its own (``scripts/direct_mc.py``), and CI fails when it misses. It reads S0 and n from ``cells.toml`` itself, reads the seed back from every product deck under ``build/mc/`` and fails unless there are exactly n decks whose seeds are S0 to S0 + n - 1, each in its own deck. It then renders, for each seed, one deck of its own from ``decks/direct_mc.sp``, in which every checked point of every side state is a transient written out in full with no ``alter`` loop, runs its own nominal deck on the nominal section, and computes the moments and the lognormal sigmas with its own code. It measures both sigmas from the written nominal d0, as a library user applies them, and holds its own nominal to d0 separately at the standard bound of direct runs (5% of its own nominal or 2 ps, whichever is larger), so that a nominal disagreement is reported as a nominal miss and never moves a sigma error. Measured from its own nominal instead, a written nominal 2.9 ps from the direct one moved both sigma errors by 0.97 ps and passed. The CSV gives each entry's sigma error, both nominals, the nominal error and its bound, and a result for each. Its list of entries is fixed in ``flow/direct_mc.toml``: the four corners and the centre entry (2, 2) of every sigma table of the xnor2_1 twins in the coupled policy at tt. Each written early and late sigma must agree with the direct one within 1 ps, and the check refuses a ``[montecarlo]`` table that ``fsig mc`` would refuse (a seed outside 1 to 10^9, or fewer than 30 or more than 100,000 samples). The check also fails when the samples of an entry are all equal, when no entry of a library has a direct sigma above 3 ps (a collapsed sigma must show), and on any missing or garbled deck, measurement, Liberty group or index. The direct decks include the netlist file unchanged and load the same model subset, so seed N draws the same threshold shifts as the product's sample N, and the check compares the same samples. The sample's own extreme quantiles would not serve, because with n = 100 they lie about 2.5 sigma out. ``make direct-mc-full`` checks the full sample's list (``flow/direct_mc_full.toml``: every cell in all four policies at tt).

In ``make bench`` on commit 28027d9, all 160 checked entries of the CI list were within 1 ps, and the worst was the early rise transition sigma of the hd xnor2_1 A to Y arc with B low at 1.5 ns and 69.6 fF, 0.33 ps from the direct run. The delay entries agreed within 0.04 ps, and the transition entries at the slowest ramp and largest load gave the largest errors. ``make direct-mc-full`` on the same commit passed all 1,120 entries of the full list, with the worst at 0.67 ps (the late rise transition sigma of the hdll xnor2_1 grounded B to Y arc with A low, at the same corner of its table) and every delay entry within 0.19 ps. Direct sigmas of up to 68 ps stood beside those errors, so a sigma that collapsed or took the other side's value would fail by far more than 1 ps.

Grid
----

The kit's index axes of each table at each corner are the base grid of that corner, because the kit uses other axes at each corner (the hd xnor2_1 slews reach 1.5 ns at tt and further at ss). ``make grid`` refines them and commits the result under ``grids/LIB/CELL.toml``, which holds one table of axes per corner and which every other step reads. It refines each corner's axes over every policy of the full sample at once, so each axis takes the union of the points that the policies need, and ``fsig char`` takes the axes of the corner that you name. It is the only step that starts from the kit's axes, and it asks for them with ``--kit-axes``. ``fsig char`` refuses to run without ``--grid`` or ``--kit-axes``, and make stops when a cell's grid file is missing.

Each pass simulates the grid and its probes in one deck per corner and policy. A probe lies at one third and at two thirds of every interval of each axis, at every grid value of the other axis, and at one third and two thirds of the way across every grid cell in both axes. Where bilinear interpolation of a table misses a probe by more than 70% of the bound (5% or 2 ps, whichever is larger), the interval that the probe tests is split at its midpoint. The interpolation error of a smooth table is largest near the middle of an interval, about 1.125 times that at its thirds, so 70% at the thirds keeps the centre below 80% of the bound. Points are added worst first, and an axis holds at most 13 points. Passes repeat until no probe misses or no axis can grow.

No probe lies at the centre of an interval, where signoff's arcs check places its item between grid points. CI therefore judges one point between the grid for each table (signoff's), a point that neither the table nor its refinement has seen, and the project writes no check of its own between grid points.

Written Liberty
---------------

Every written library carries the hd header of its corner: thresholds, ``slew_derate_from_library``, units, ``nom_*``, operating conditions, ``voltage_map`` and ``normalized_driver_waveform``. ``fsig header-check`` compares every merged library's header with the hd header, and the hd header with the hdll header on thresholds, units, ``nom_*`` and operating conditions, and it fails when it is given no written library. It prints the derate, driver model and ``voltage_map`` differences of the hdll kit as a kit difference. From the kit's Liberty only the interface is read: pins, directions, ``function``, ``area`` and the index axes. No table value comes from the kit. Each output carries ``max_capacitance`` at its last load index and ``max_transition`` at its last slew index, so that OpenSTA's slew and capacitance checks stop where the tables end. The library's ``default_max_transition`` is the smallest output ``max_transition`` of its cells, which keeps every input within the slew range that its cell was characterised over.

No command writes over its input. ``fsig char``, ``fsig grid`` and ``fsig merge`` compare their output with every input by device and inode before they read or simulate anything, so an output that is an input, a symbolic link to one or a hard link of one is refused, and every output is written to a temporary name and renamed. ``fsig char`` and ``fsig mc`` also check, before the first deck, that each output's folder exists and takes a file and that two outputs of one command are not one file.

The merged library's first line names what it was made from, for example "Merged by fsig merge of fringe-sigma on commit b5b2583 from 3 cell files in the coupled policy at tt_025C_1v80, with LVF (early and late ocv_sigma) from 100 Monte Carlo samples from seed 1000 for sky130_fd_sc_hd__xnor2_1 only; sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__nand2_1 carry none". ``fsig merge`` reads the policy, the corner and the Monte Carlo plan from the first comment that ``fsig char`` or ``fsig mc`` wrote in each cell file, takes the commit from make, and refuses a cell file without that comment, cells of mixed policies or corners, sigma tables without the ``fsig mc`` comment, and a seed or sample count that differs from the ``[montecarlo]`` table of ``cells.toml``. The commit is that of the merge, so a merged library that make keeps while HEAD moves names the older commit.

Mapping base and Yosys mapping
------------------------------

Yosys's ABC cannot map onto a library of one cell ("Library with only 1 cell classes cannot be used"), so every library also holds the inv_1 and nand2_1 twins, extracted and characterised like xnor2_1 in every policy and at every corner. ``make mapping`` runs ``scripts/check_mapping.py`` on every written library. The Yosys script ``flow/map_design.tcl`` reads the combinational design ``tests/cases/mapping/compare_vote.v`` (a 4-bit equality compare, a 4-bit parity and a majority vote), synthesises it and maps it with ABC's classic mapper (``abc -liberty LIB -script +strash;map;topo``), because ABC's default script ends in "ABC failed with status B" on these three cells. OpenSTA then reads the mapped netlist with the same library (``flow/time_design.tcl``) and reports the worst path against a virtual clock. The check fails on a non-zero exit, on any warning or error line of either tool, on a mapped netlist with a cell that is not in the library, with no cell of the library or with a gate that Yosys left unmapped, and on a missing or garbled path report.

A third Yosys run (``flow/prove_design.tcl``) proves the mapping. It reads the design through generic synthesis alone (``prep -flatten``) as the gold side, and the mapped netlist with every cell built from its Liberty ``function`` (``read_liberty`` without ``-lib``) as the gate side, and proves the two equal with a miter and ``sat -verify -prove-asserts``. The design is combinational, so a proof over one step is complete. Undef modelling is on with defined inputs, because without it an undriven net of the design (an x) would match the zero that ``setundef`` ties in the netlist. This proof alone cannot catch a wrong ``function``, because ABC maps with the same functions that the proof reads: a library whose nand2_1 was written as ``(A&B)`` was mapped with nand2_1 as an AND, and the netlist was equal to the design. The same run therefore also proves the function of every cell that the netlist uses equal to the kit's function of that cell, read from the kit's Liberty of the same corner. A counterexample, an undecided or missing proof, a warning in the proof's log or a crash fails the check, and a counterexample is printed with the input values (for example "Y is 1 in the kit and 0 in the library at A=0 B=0"). A test maps onto a library whose nand2_1 is written as ``(A&B)`` and requires the check to fail, although ABC maps the design and OpenSTA times it.

ABC prints one warning for every written library, "genlib library reader cannot detect the buffer gate.", because the mapping base holds no buffer. The check lets exactly that line through, and ``signoff/pending`` holds it under ``project:check:yosys-mapping/buffer-notice`` until a buffer joins the written libraries.

Timed paths
-----------

``make timed-paths`` holds OpenSTA's arrival over a whole path to one ngspice run of the same path, within 10% for both input edges, on every written library, for six paths and each of their input slews. The path of ``flow/timed_path.toml`` has five stages: xnor2_1 with B tied to VPWR (A to Y positive), inv_1, nand2_1 with B tied high, xnor2_1 with B tied to VGND (A to Y negative) and nand2_1 driven on B. Each stage output drives a wire of three 50 ohm segments with 1, 2, 2 and 1 fF at its nodes, and the path ends in 10 fF. The input slew is 0.1 ns. The path of ``flow/one_stage_path.toml`` is one inv_1 from port ``a`` to port ``y``, with no wire and no load on ``y``. The net ``y`` also drives the A pin of an inv_1 and the A pin of a nand2_1 with B tied high, each of which drives one more inv_1 (the ``[[branch]]`` entries), so the stage's whole load is two written input capacitances. It is timed at 0.5 ns and 0.05 ns. The paths of ``flow/inv_chain_path.toml`` and ``flow/nand_chain_path.toml`` are chains of eight stages from ``a`` to ``y``, with no wire and no load on ``y``, timed at 0.5 ns and 0.05 ns. In the first, each inv_1 drives the next inv_1 and three more inv_1 A pins; in the second, each nand2_1 is driven on A with B tied high and drives the next nand2_1 and two more nand2_1 A pins with B high. Each of those extra pins belongs to a ``[[branch]]`` that ``on_stages`` hangs on every stage output, and its cell drives one more inv_1. The paths of ``flow/xnor_b_high_path.toml`` and ``flow/xnor_b_low_path.toml`` are the one-stage path with both receivers replaced by xnor2_1 driven on B, with A tied to VPWR in the first and to VGND in the second, each driving one more inv_1, timed at 0.5 ns and 0.05 ns. The load of an xnor2_1 B pin depends on A, so these two paths hold one written capacitance to both of its side states. Wire capacitance dilutes a pin capacitance error on the five-stage path, and its rising and falling stages partly cancel. The one-stage path shows the error of each edge's pin capacitance in the driver's delay alone, and the chains carry each net's transition into the next stage, so they show its error in the transition as well.

``scripts/timed_path.py`` writes each path's Verilog, its SPEF where it has wires, and one ngspice deck from ``decks/path.sp`` for each library, corner, policy and input slew. The deck holds the netlist of each stage and branch cell of that policy in full, the same wire RC and a straight input ramp of the library's driver waveform, and it measures the input's 50% crossing to the output's 50% crossing for a rising and a falling input. OpenSTA (``flow/timed_path.tcl``) reads the library, the Verilog and the SPEF, sets the input transition and the load, reports the arrival for both input edges, writes SDF, reads it back, lists the annotated and unannotated arcs (``report_annotated_delay -report_annotated -report_unannotated``) and reports both arrivals again. An arc that the SDF leaves unannotated keeps its Liberty delay, so the arrivals alone could not show it, and the check therefore fails unless every arc of the path is annotated (11 on the five-stage path, five cell arcs and six wires, and 3 on the one-stage path and on each xnor2_1 B path), and names each one that is not. The gate holds all four arrivals to the same 10% and fails on an error above it on either edge before or after the SDF, on any warning or error line of OpenSTA, on a path through an arc that a tied input forbids, on a missing, repeated or failed ngspice measurement, and on a missing or garbled report.

In CI on commit 3e02a98 (``reports/timed-paths.md``), all six paths pass on every written library before and after the SDF. On the five-stage path the errors lie between -3.72% and +1.54% at tt and ff, and the rising edge at ss is the worst, at +5.68% (hd plain) and +6.18% (hdll plain). On the one-stage path they lie between -0.83% and +8.95% (hdll plain ff, 0.5 ns, rising input, after the SDF), on the chains between -8.40% (nand_chain, hd plain ss, 0.05 ns, rising input) and -0.82%, and on the paths into xnor2_1 B between -7.15% (``xnor_b_high``, hd plain ff, 0.5 ns, rising input) and +8.71% (``xnor_b_low``, hdll coupled tt, 0.05 ns, rising input, after the SDF). A bilinear lookup of the first stage's table in the hd coupled tt library at 0.1 ns and 10 fF, computed apart from OpenSTA, gave 0.197843 ns rising and 0.196187 ns falling where OpenSTA reported 0.19784 ns and 0.19619 ns, on a library of the first probe with the kit's axes for inv_1 and nand2_1.

Before the xnor2_1 groups carried their side state, OpenSTA wrote its two A to Y groups as two ``IOPATH A Y`` entries without a condition, and reading them back put the last one's delays on the arc that the tied input leaves enabled, up to +29.6% on hdll plain at ss (CI on commit fc24ca4). With ``when`` and ``sdf_cond`` on each group, each entry carries its ``COND``, and the arrival after the read-back agrees with the one before it within 0.2 ps on every written library (CI on commit 9e81609). A test times a small library with and without the conditions in OpenSTA and requires the read-back to keep the arrival with them and to move it without them.

Path sigma
~~~~~~~~~~

On every written library that carries sigma tables, ``scripts/timed_path.py`` runs OpenSTA once more in its POCV mode. It prints a path's late sigma beside its nominal arrival only where every stage's cell carries a late (or standard deviation) sigma table for the stage's edge, because OpenSTA gives a stage without one a sigma of zero, and a path figure that leaves stages out is too small. Elsewhere the row names the stages without LVF and gives no figure ("partial LVF"), and the reports say "no LVF" for a library without sigma. The mode is set with ``sta::set_pocv_mode normal`` before ``read_liberty``, because OpenSTA 3.1.0 crashed with a segmentation fault when the mode was changed after a timing report. The path is reported at quantile 0, which gives the mean arrival, and at the default quantile of 3, and the path sigma is their difference over 3. OpenSTA prints no path sigma of its own. In CI on commit 5499f04, where only the two xnor2_1 stages carried sigma, the hd coupled path at tt was printed with a sigma of 7.37 ps rising and 6.87 ps falling, while the third review's Monte Carlo of the whole path (300 samples on the tt_mm section, on commit b5b2583) gave 11.22 ps and 13.44 ps. CI's libraries now print no path sigma, and ``reports/full-sample.md`` gives the figures of ``make timed-paths-full``, where every cell carries sigma.

The POCV run uses OpenSTA's lumped-capacitance delay calculator (``set_delay_calculator lumped_cap``). With the default calculator and the path's SPEF wires, OpenSTA 3.1.0 adds a copy of a driver arc's sigma to every wire delay, taken from whichever arc it computed last. On the hd coupled tt library of ``make full`` on commit 28027d9, the path sigma then came out at 16.61 ps rising and 19.29 ps falling, 42% above the stage sigmas summed in quadrature (11.67 ps and 13.58 ps), while with lumped loads OpenSTA printed 11.89 ps and 13.83 ps and the hand calculation agreed to 0.001 ps (a probe through ``timed_path.run_pocv`` on commit f35ded3). A test of ``scripts: timed path`` requires the default calculator to overstate the path sigma by more than 20% on both edges, so that it fails once an OpenSTA release stops doing so. The POCV run's mean arrival therefore differs slightly from the judged arrival, and the judged arrivals still come from the default calculator. The report gives the difference of the two mean arrivals per library and edge beside the sigma, in ps and percent.

A hand calculation checks the printed figure on every library with sigma. It reads each stage's late sigma from the library's own table of the timing group that the stage's ties select, interpolated bilinearly at the input slew and load that OpenSTA printed for the stage (with straight-line extrapolation beyond the axes, as OpenSTA does), and sums them in quadrature. Every stage and the path must agree within 1% plus 2 fs, so a doubled stage, early taken for late and swapped rise and fall tables each fail. On a library with partial LVF each stage is still checked, a stage without a sigma table at zero, as OpenSTA prints it, and no path figure is printed or judged. OpenSTA's normal mode does not carry a slew sigma into the next stage, so this check cannot see a wrong transition sigma table; the direct Monte Carlo check judges those. The path sigma itself is not judged against ngspice until a Monte Carlo run of the whole path exists (``project:check:path-sigma`` in ``signoff/pending``).

Policy-shift report
-------------------

``make report`` runs ``fsig report shifts`` on the cell libraries of the CI sample at tt_025C_1v80 and writes every figure to ``build/report/policy-shifts.csv`` and a short table to ``build/report/policy-shifts.md``, which ``make reports-update`` copies to ``reports/policy-shifts.md``. It compares grounded against coupled, reduced against coupled and coupled against plain. A shift is the first policy's value minus the second's at the same input slew and external load, in ps (or fF for pin capacitance) and in percent of the second value. For each arc (related pin, sense and table) the report gives the median over every point of the table and the worst point, which is the largest shift by magnitude with its sign and its slew and load. The tables of all policies share the cell's grid, so points are compared one to one, and a table on other axes would be interpolated at the first table's points. A three-state output is refused, because its tables are indexed by total load and need the netlist's own Z capacitance. The report names its run, command and date, and it lists shifts without a pass or fail, because the grounded and coupled netlists are not equivalent.

In the run of ``.ci/run`` on a clean clone of commit 3e02a98, whose table is ``reports/policy-shifts.md``, grounding moves the delays of the xnor2_1, inv_1 and nand2_1 twins by medians of -6.36 ps to +0.78 ps per table and by 7.73 ps at most, and it moves the pin capacitance by -1.78% (hd xnor2_1 B falling) to -0.23%, because a coupling capacitance from an input to its own cell's output, which swings the other way, draws twice its charge over the whole edge when coupled and once when grounded. Reduction moves no delay by more than 0.52 ps, and every one of its medians is 0.00 ps. The wiring itself (coupled against plain) adds delay medians of 4.7 ps to 47.9 ps per table and 16% to 32% of pin capacitance, more on the falling edge of every pin.

``make check-shift`` checks the report with a second simulation. ``scripts/check_shift.py`` renders its own deck from ``decks/direct_arc.sp``, which drives one input edge from the DC operating point with a straight ramp and holds the other inputs at their rails, and runs ngspice once per policy, edge and side state, taking the slowest side state as the characteriser does. For each library and pair it takes one worst delay point of the report, choosing the point that best clears the tolerance for telling a factor of 2 and a swapped edge. The direct shift must agree with the report's within 5% or 2 ps, the specification's arcs bound. A point is undecided when its shift is too small for that tolerance to tell a factor of 2 (below 4 ps), or when the other edge moves by nearly the same amount, so that a swapped edge could not be told. An undecided point may stand in ``signoff/pending`` under ``project:check:policy-shift/LIB/FIRST-SECOND``, a point that misses never may, and a listed point that passes fails the check until its row is removed.

In that run the direct check passes coupled against plain in both libraries and grounded against coupled in hdll. The other three points are undecided and listed in ``signoff/pending``. Reduced against coupled moves by 0.52 ps (hd) and 0.44 ps (hdll) at its worst point in the report and by 0.00 ps in the direct runs, which is below what a 2 ps tolerance can resolve. For grounded against coupled in hd, the two edges move by -6.46 ps and -4.92 ps in the direct runs, too close together for a swapped edge to show.

Where both policies of a pair carry sigma, the report also gives the shift of every early and late sigma table, by its median and its worst point, in ps and in percent of the second policy's sigma, and a group whose sigma is in one policy only stops the report. CI draws sigma in the coupled policy alone, so the CI report says that the compared libraries carry no LVF, and ``make report-full`` reports the full sample from ``build/lvf/`` with the sigma shifts of every pair. ``make check-shift-full`` then also takes one sigma point for the whole report, the worst delay sigma point that best tells a factor of 2, the other edge and early taken for late. At that point it simulates both policies on the corner's mismatch section at every seed of ``[montecarlo]`` and once on the nominal section, computes early and late about its own nominal as the direct Monte Carlo check does, and holds the reported sigma shift to the direct one within 5% or 1 ps, the bound of a sigma entry. An undecided sigma point may stand in ``signoff/pending`` under ``project:check:policy-shift/LIB/FIRST-SECOND/sigma``.

Samples and budget
------------------

``cells.toml`` fixes two samples. The full sample holds every built cell (the xnor2_1, inv_1 and nand2_1 twins) at the three corners in the four policies, and ``make full``, ``make signoff-full``, ``make corner-medians-full``, ``make mapping-full`` and ``make timed-paths-full`` build and judge it under ``build/full/``. The CI sample holds the same cells in the four policies at tt, and at ss and ff only the plain policy, whose libraries are written there. The coupled, grounded and reduced corners at ss and ff are left out of the written libraries, so CI would characterise them only for the reports, and the full sample carries them.

``make bench`` clones the committed head into a temporary folder, so that no deck is cached, and runs ``.ci/run`` there on two cores (``taskset -c 0,1``) without installing packages, and ``.ci/run`` prints the time of each stage. The CI sample was chosen so that the whole run fits 45 minutes on two cores. On commit 5499f04, with Monte Carlo of the xnor2_1 twins and the direct check, it took 42 min 25 s (22 min 8 s on commit 5db0ff3 before Monte Carlo). With the two eight-stage chains, ``make bench`` on commit 548e1f5 took 26 min 44 s, of which the timed paths took 258 s (68 s for the two paths before them, alone on two cores). Its flow stage took 608 s where that of commit 5499f04 took 20 min 17 s, so that machine ran faster and the two totals cannot be compared.

The 200 sample decks of the two xnor2_1 cells, 12,800 transients, took 1,615 s of one core, about 13.5 minutes on two cores, at 0.126 s per transient rather than the 0.077 s that the plan took from one point. The sigma grid holds the largest load at the smallest slew, where the hold runs for nanoseconds at a largest step of 5.8 ps. Without the sample decks, the flow stage came to about 400 s, against 633 s on commit 5db0ff3 when every deck loaded the kit's full library. The direct check's 202 decks of 20 transients took 5 min 10 s on two jobs. The faults check builds the LVF tests three times (its clean run and the two Monte Carlo faults) and the policy tests three times, and the first signoff run took 5 min 56 s with them. An earlier form of the seed fault, which built the whole of ``fsig`` in a fresh folder, made the first signoff run take 11 min 33 s and the bench 47 min 21 s (commit 28027d9). The flow stage holds six corner and policy sets of each kit, so, by proportion, the other three policies at ss and ff would add about 8 minutes of nominal decks; they stay in ``make full``, and CI prints for each of their rows the ``make corner-medians-full`` run that last measured it.

.. list-table:: Stage times of ``make bench`` on commit 5499f04 (two cores, with other work on the machine's other cores)
   :header-rows: 1

   * - Stage
     - Time
   * - building
     - 4 min 0 s
   * - unit tests
     - 1 min 36 s
   * - flow (``make -j 2 all``, no cached deck, with the Monte Carlo of the xnor2_1 twins)
     - 20 min 17 s
   * - signoff, eight runs, the four faults planted in the first
     - 6 min 57 s
   * - signoff figures
     - below 1 s
   * - model subset (``make check-models``)
     - 36 s
   * - direct Monte Carlo (``make direct-mc``)
     - 5 min 10 s
   * - corner medians (eight reference runs and the cell-by-cell judgement)
     - 49 s
   * - yosys mapping (with the proof)
     - 23 s
   * - timed paths (with the POCV runs)
     - 53 s
   * - policy shifts (``make check-shift``)
     - 1 min 44 s
   * - whole run
     - 42 min 25 s

Limits
------

Every limit is the specification's, in ``signoff/*.limits.toml``. No bound is widened for a class of arcs or for any other reason. An arc, cell or corner whose model misses its bound is left out of the written library and listed in ``signoff/pending`` by name, with its measured error, until it passes.
