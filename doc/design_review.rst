Design review findings
======================

This chapter follows each finding of the design review of fringe-sigma to the test or run that covers it. Where the covering part is not built yet, the row says so, and you will find the part in ``signoff/pending``. The tests named here are Catch2 and script tests that ``ctest`` runs, so you can run any of them on its own with ``ctest --test-dir build/cmake -R NAME``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - einvp_2 enable arcs never cross 50%, because Z floats near 0.45 V or 1.35 V with TE low.
     - high
     - Z is held at the opposite rail through a switch that opens before TE moves.
     - Not built yet: einvp_2 is not characterised (pending row ``project:cell:einvp_2``).
   * - O2
     - The hdll kit ships no SPICE netlist, so there is no plain hdll netlist.
     - high
     - The plain policy is the device-only output of the same Magic run as coupled, for both libraries.
     - ``fsig check-plain`` in every extraction rule of the Makefile, and the ``[extract]`` unit test, which extracts both xnor2_1 twins and compares devices, W and L.
   * - O3
     - The header test could never pass, because the hdll header differs in derate, driver model and voltage_map.
     - high
     - Every written library carries the hd header. hd and hdll are compared only on thresholds, units, ``nom_*`` and operating conditions, and the three differences are printed as a kit difference.
     - The header unit tests, and the reference item of the hdll signoff runs.
   * - O4
     - einvp_2 Z tables would count Z's own capacitance twice.
     - medium
     - The external load on Z is the index value less the measured Z capacitance, with an own re-simulation standing in for signoff's arcs items on Z.
     - Not built yet: einvp_2 is not characterised (pending row ``project:cell:einvp_2``).
   * - O5
     - Policy runs would share one signoff folder and one set of pending keys.
     - medium
     - ``name = "LIB-$policy"``, so each policy has its own folder and keys.
     - CI runs all four policies of both libraries, each in ``build/signoff/LIB-POLICY/``.
   * - L1
     - The sdfrtp_1 constraint search could not finish, because a failing probe has no Q edge.
     - high
     - Each probe prints an outcome line, and only the bracket ends must disagree.
     - Not built yet: sdfrtp_1 is not characterised (pending row ``project:cell:sdfrtp_1``).
   * - L2
     - The planted seed-reuse fault would not be caught by a direct check that shares the product's seeds.
     - high
     - The direct check derives its seeds on its own and needs an entry above 3 ps.
     - Not built yet: LVF and the direct Monte Carlo check are pending.
   * - L3
     - The CI sample was the whole run.
     - medium
     - The CI sample is fixed in ``cells.toml``, and a cell joins it only after ``make bench``.
     - ``cells.toml`` holds the CI sample and the full sample, and ``make bench`` runs ``.ci/run`` on two cores in a fresh clone and prints each stage's time.
   * - B1
     - Grid probes and a dense set of unseen points multiplied the nominal work.
     - high
     - Refinement runs once in ``make grid`` and its axes are committed under ``grids/``. No dense set of unseen points is simulated (see C5).
     - ``make grid`` and its committed output, whose header names the command that made it.
   * - B2
     - The Monte Carlo per-deck budget was impossible.
     - high
     - The budget is counted in transients, and CI's Monte Carlo covers the xnor2_1 twins only.
     - Not built yet: Monte Carlo is pending.
   * - B3
     - A swap of early and late sigma would not be caught at the checked entries.
     - high
     - A sample of skewness near 2 goes through the estimator and the writer and is read back.
     - Not built yet: the LVF writer is pending.
   * - B4
     - The 1% reduction check could not pass at tau = 1 ps.
     - high
     - tau follows from the 35 GHz band, so the default is 45 fs.
     - ``fsig check-reduction`` on every reduced netlist of the flow, and the test ``policy: reduction check bound`` (0.99% passes, 1.01% fails).
   * - B5
     - ``make proof`` of every sigma entry could not finish.
     - medium
     - One direct deck per seed holds every checked entry.
     - Not built yet: ``make proof`` is pending.

Second review
-------------

These cases came from a second reading of the plan. None of the parts that they touch is built yet, so each rule is recorded here and in the pending row of its part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Comparing einvp_2 tables at equal index load cancels the output wiring capacitance that the comparison should show.
     - medium
     - Both comparison reports choose one external load for Z and look each table up at that load plus its own measured Z capacitance.
     - Not built yet: ``fsig report shifts`` refuses a three-state output (test ``report: a three-state group or output is refused in plain words``), and the rule stands in the pending rows ``project:report:policy-shifts`` and ``project:report:hd-vs-hdll``.
   * - R2
     - LVF sigmas centred on the sample mean are applied by readers to the nominal delay.
     - high
     - Late sigma is (q(0.99865) - nominal)/3 and early sigma is (nominal - q(0.00135))/3, and the direct check compares nominal plus or minus three sigma with its own quantiles.
     - The ``[sigma]`` and ``[lvf]`` tests of ``lvf_tests`` (a two-level sample with a closed-form answer, the architecture's worked example, a symmetric sample, and a sample of skewness near 2 through the estimator, the writer and the reader), and ``make direct-mc``, which holds each checked early and late sigma to its own Monte Carlo run within 1 ps.
   * - R3
     - A bound that may be widened to twice its figure lets a missed gate turn green.
     - high
     - No bound is widened. An arc, cell or corner that misses its bound is left out of the written library and listed with its measured error.
     - ``doc/method.rst`` states the rule, and no configuration of the project sets ``wider``.
   * - R4
     - No second simulation checks the flip-flop's constraint tables.
     - high
     - For each constraint type and edge, at one point with unequal slews, a separate deck runs just either side of the written value, and one must pass and one fail.
     - Not built yet: rule of the pending row ``project:arc:constraint-check``.
   * - R5
     - Sigma ratios between twins are mostly sampling noise and carry no uncertainty.
     - medium
     - A bootstrap interval is printed beside each sigma ratio, and a difference is reported only where it excludes 1.
     - Not built yet: rule of the pending row ``project:report:hd-vs-hdll``.

Review of the changes after the first cells
-------------------------------------------

These cases came from reading the changed plan and the next pieces of work after the xnor2_1 twins were built, with short probes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Yosys cannot map onto the CI libraries with ABC's default script, which ends in "ABC failed with status B".
     - high
     - Map with ABC's classic mapper (``-script +strash;map;topo``).
     - ``make mapping`` on every written library in CI (``scripts/check_mapping.py``), and its tests in ``scripts: check mapping``, which map a made-up three-cell library end to end and show that a one-cell library fails.
   * - C2
     - At ss and ff the fixed drive guess leaves decks unsettled, and the kit median may miss.
     - high
     - Holds come from a drive measured per cell, corner and policy. A corner that misses its median is still characterised, left out of the written library and listed with its measured median and reason.
     - The drive deck (``deck: the drive is the slowest settling state and edge as an RC``) and the settle check (``deck: an output that did not settle fails``). ``make corner-medians`` measures the kit median of every characterised corner and fails when a corner that meets its bound is left out or one that misses is written, and the corners that miss stand in ``signoff/pending`` as ``present`` rows with their medians.
   * - C3
     - A direct Monte Carlo check against the sample's own extreme quantiles fails a correct build.
     - high
     - The direct run computes its own mean, sigma and skewness, applies the same definition about the written nominal within 1 ps, and holds its own nominal to the written one apart (case V2). ``make proof`` compares tail quantiles at 3,000 samples.
     - ``make direct-mc`` in CI on the fixed entries of ``flow/direct_mc.toml``, and its tests in ``scripts: direct Monte Carlo`` (1.01 ps fails and 0.99 ps passes on either side, unequal errors in both orders, a collapsed sigma, all-equal samples and bad decks, seeds and measurements). ``make proof`` is not built yet (``project:flow:full``).
   * - C4
     - The refined grids and the mapping base push CI past its budget once Monte Carlo lands.
     - high
     - The budget is rebased on measured decks, ``make bench`` decides the CI sample, and each fault is planted once per CI run.
     - Each fault is planted once per CI run: ``signoff/hd.toml`` takes its faults from ``signoff/faults-$faults.toml``, only the first hd run of ``.ci/run`` and ``make signoff`` uses ``faults=all``, and ``scripts/signoff_report.py --faults 4`` fails CI unless all four are planted once and caught. ``make bench`` runs the CI flow on two cores, and ``.ci/run`` prints its time per stage.
   * - C5
     - Probes at the centres of the grid are the very points that signoff's check between grid points judges, and plain tables were never probed.
     - medium
     - Refinement probes at one third and two thirds of every interval and inside every grid cell, splits at 70% of the bound, probes every corner and policy built, and each axis takes the union. The project writes no check of its own between grid points.
     - The grid tests ``grid: probes lie at the thirds of every interval and never at a centre``, ``grid: a probe just past 70% of the bound splits its interval`` and ``grid: a probe takes its worst table over every setup, in either order``, the committed output of ``make grid``, and signoff's arcs check, which judges one item between grid points for each table.

Review of the access resistance and the corner judgement
---------------------------------------------------------

These cases came from reviewing the change that counts each terminal's access resistance once and judges the kit median cell by cell, and T4 from reviewing the Monte Carlo decks.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Leaving out one cell could make the timed-path gate impossible to run: at hd coupled ss_n40C_1v44 xnor2_1 would be left out alone, and the timed path, which uses it in two stages, stops with "has no cell".
     - high
     - Each library has a core, the mapping base and the cells of its timed paths. A core cell that misses leaves its corner out whole, with the cells named in its row, and only cells outside the core are left out alone.
     - The per-cell judgement's tests in ``scripts: corner medians`` (a core cell and a cell outside the core each at 10.01% and 9.99%, in both orders, and a cell row at a corner that is out whole), the refusal of a core cell's row in ``flow/cells.py`` (same tests, and ``scripts: makefile``), and the timed-path gate on every written library in CI and in ``make timed-paths-full`` (12 of 12 within 10% on commit 90a52ae).
   * - T2
     - The rule for a lost mapping base was wrong: ABC's classic mapper refuses a library of two cell classes, so losing one of the three base cells cannot be mapped round.
     - high
     - The three cells are the mapping base in ``cells.toml`` and part of every library's core, as in T1.
     - ``make mapping`` on every written library in CI, and ``make mapping-full`` (12 of 12 libraries on commit 90a52ae).
   * - T3
     - The CI budget did not close once Monte Carlo and the direct check join it: 27 min 32 s before Monte Carlo, against 45 minutes.
     - high
     - Extracted policies at ss and ff stay in ``make full``, and CI prints for each of their rows the ``make corner-medians-full`` run that last measured it. The sigma sub-grid is 4 by 4, the direct check holds 160 entries of the xnor2_1 twins, and every deck loads the model subset.
     - ``make bench`` on commit 5499f04: 42 min 25 s on two cores with the Monte Carlo stages (the stage table is in the budget section of the method chapter). The 12,800 sample transients took about 13.5 minutes of the 20 min 17 s flow stage, the direct check 5 min 10 s, and the rest of the flow stage came to about 400 s with the model subset, against 633 s with the kit's full library. The first form of the seed fault built all of ``fsig`` in a fresh folder and took the bench to 47 min 21 s (commit 28027d9), so both Monte Carlo faults now build only the LVF tests, unoptimised.
   * - T4
     - A loop deck per cell and side state that steps the seeds would split one sample of xnor2_1 over four decks, so its side states would not share one draw.
     - high
     - Each sample is a deck of its own with ``.option seed=S0+k`` that holds every side state and every sigma point of the cell.
     - The direct Monte Carlo check, which reads the seed back from every rendered sample deck and fails unless the n decks carry the n seeds S0 to S0 + n - 1, one each. The planted fault ``seed_reuse`` (every sample on the first seed) is caught by the same read-back in ``lvf: every sample deck carries its own seed, read back by the direct check``, which renders the sample decks of ``cells.toml`` with the product's templates and runs the direct check's seed reading on them.
   * - T5
     - Plain and coupled differed in two respects: plain kept the models' default access resistance on the uncontacted diffusion inside transistor stacks (hd xnor2_1 ``a_129_47``: 38.8 ohm extracted against 250 ohm of defaults, coupled netlist of ``make netlists`` on commit 90a52ae), so the coupled-against-plain shift mixed that resistance into what it calls wiring.
     - medium
     - Plain keeps the defaults only on contacted terminals and gets zero on uncontacted ones, from the contacts of the same Magic run.
     - ``fsig check-access`` in every extraction rule and on every grounded and reduced netlist, and its tests in ``[access]`` (``a_129_47`` just inside and just past, a contacted terminal with a value, an RC terminal with the default, with 1e-6 and with no network, and garbled lines and records), and the ``[extract]`` test, which sets and checks the access resistance of Magic's own output.

Review of the timed SDF, the mapping check and a new user's run
----------------------------------------------------------------

These cases came from timing the written libraries after OpenSTA reads back the SDF that it wrote, from reading the mapping check, and from a run of the project as a new user would make it (the README's set-up, ``make -j 1``, ``make cell``, commands run one at a time, bad inputs, an interrupt and a design of one's own), all on commit fc24ca4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - After the SDF read-back the timed path missed by up to +29.6% (hdll plain ss rise, 2444.9 ps against 1886.6 ps), because the two A to Y groups of xnor2_1 had no ``when``, so OpenSTA wrote two IOPATH lines without a COND and read the last one back onto both senses.
     - high
     - Where an input's side states give both senses, each state is its own timing group with its ``when`` and ``sdf_cond``. A group that holds the slowest of several states of one sense keeps no ``when``. The timed-path gate holds the arrivals after the read-back to the same 10%.
     - ``scripts: timed path`` (an SDF arrival just past 10% alone fails, on either edge and sign, and OpenSTA keeps the arrival through the read-back with the conditions and moves it without them), the ``[cellchar]`` and ``[liberty]`` tests of the groups, conditions and their round trip, signoff's arcs check (one item per condition, named ``A-Y@!B``), and the timed-path gate on every written library in CI.
   * - N2
     - The mapping check never proved that the mapped netlist computes the design, so a library with a wrong ``function`` mapped, timed and passed.
     - high
     - A Yosys SAT proof of the mapped netlist, with the cells built from their Liberty functions, against the design, and of each used cell's function against the kit's, because ABC maps with the same functions and the first proof alone passes a wrong one.
     - ``scripts: check mapping`` (nand2_1 written as ``(A&B)`` and xnor2_1 written as XOR fail with a counterexample although ABC maps and OpenSTA times, the right library passes, and a missing or doubled proof, an undecided verdict, a crash or a warning fails), and ``make mapping`` on every written library.
   * - N3
     - ``R999 Y nowhere_node 100`` was accepted: grounding copied it, reduction dropped it and the reduction check passed.
     - medium
     - The parasitic reader refuses a resistor or capacitor whose node no other element, port or global touches, naming the line.
     - The ``[netlist]`` tests (one element just past, two just inside, a port, a global, node 0, a resistor from a node to itself, the xnor2_1 case with ``R999``) and ``scripts: policy command line``.
   * - N4
     - ``fsig ground --reference Y`` grounded 77 couplings to Y and exited 0.
     - medium
     - The reference must be the net of the n-channel bodies, and mixed bodies or no n-channel device are refused, in ground, reduce and check-reduction.
     - The policy tests (VNB accepted, Y, VPB, VGND and a made-up net refused, mixed and unjoined bodies and a p-channel-only cell refused) and ``scripts: policy command line``.
   * - N5
     - ``fsig char --policy banana`` on a coupled netlist wrote a library "in the banana policy".
     - medium
     - ground and reduce write their policy on the netlist's first line, and char and grid refuse an unknown policy or one that differs from the first line.
     - ``scripts: fsig command line`` (five refusals of char and two of grid, with no output left) and the ``[cellchar]`` first-line tests.
   * - N6
     - ``kill -INT`` of ``fsig char`` exited 130 with no message and left its ngspice child running.
     - medium
     - The signal is passed on to every child, which is waited for, nothing is cached or written from a stopped run, and the decks that were left are printed before the exit with 130 or 143.
     - ``scripts: fsig interrupt`` (SIGINT to char, SIGTERM to grid with two workers, a second signal to a child that ignores the first, and a rerun to the same library from the cache) and the ``[pool]`` stop test.
   * - N7
     - ``make cell`` advised ``make grid`` for a cell outside the full sample, and named the corner or the policy as wrong without saying which.
     - low
     - ``make grid-LIB-CELL`` exists for every cell of the twin table and is the advice, and ``make cell`` names the wrong library, corner or policy with the valid ones.
     - ``scripts: makefile``, which takes the advised target from the message and dry-runs it.
   * - N8
     - ``-o`` naming a directory gave a raw filesystem error, and ``check-reduction`` with one file as both networks passed with an empty location.
     - low
     - Every output path that names a directory is refused, and check-reduction refuses one file given twice and always names its worst entry.
     - ``[output_path]`` tests and ``scripts: policy command line`` (every command with ``-o`` given a directory), and the policy tests of the reduction check.
   * - N9
     - The written libraries carried no ``max_transition``, so OpenSTA's slew checks reported nothing.
     - low
     - Each output carries ``max_transition`` at its last slew index and the library ``default_max_transition`` at the least of them.
     - The ``[liberty]`` round trip and refusal tests.
   * - N10
     - The README's Yosys recipe (plain ``abc -liberty LIB``) stops with "ABC failed with status B".
     - low
     - The README gives the classic-mapper recipe and the OpenSTA commands with an input transition and a load.
     - The recipe was run as written on the hd coupled tt library with a three-input design, and ``scripts/check_mapping.py --design`` runs the same steps on any design.
   * - N11
     - The flow printed no progress and no summary, ``make report`` rewrote a tracked report, and ``reports/xnor2_1-tt.md`` still said that ss and ff were not built.
     - low
     - Each characterisation prints ``cell n of N`` and the run ends with the written and left-out libraries. Reports are written under ``build/report/`` and copied by ``make reports-update`` alone, and the sign-off summary of every run replaces the xnor2_1 report.
     - ``scripts: makefile`` (numbers 1 to N once each, a cell that is up to date skipped, the summary text) and ``scripts: signoff report``.

Review of the sequential cells, estimator, budgets and reports
--------------------------------------------------------------

These cases came from reading the plan's changes for the sdfrtp_1 twins, the lognormal estimator, the budgets and the reports, with short probes on the kit's files and in OpenSTA. Only U3 is built today, and each of the others is recorded here with the pending row of its part.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - A constraint bracket of -2 ns to +3 ns has both ends passing at the ss points of sdfrtp_1, whose hd kit values reach -3.5 ns (setup and hold) and +5.5 ns (recovery), and twelve steps left 2.3 to 4.9 ps.
     - high
     - The bracket is plus and minus (2 ns + 3 times the larger slew), 0 to 3 ns + 3 slews for pulse width, with a step count that leaves 0.5 ps or less.
     - Not built yet: the constraints of sdfrtp_1 (pending rows ``project:cell:sdfrtp_1`` and ``project:arc:constraint-check``).
   * - U2
     - With ``create_clock`` alone OpenSTA 3.1.0 times clock-to-Q at zero clock slew (kit hd sdfrtp_1 at tt with 10 fF: 0.3416 ns against 0.3771 ns at 0.1 ns).
     - high
     - The flip-flop path uses ``set_propagated_clock`` or ``set_clock_transition`` equal to the deck's ramp, with a test on the CLK pin's reported slew.
     - Not built yet: the flip-flop path (pending row ``project:cell:sdfrtp_1``).
   * - U3
     - With every timed-path cell in the core, one of o2bb2ai_1, mux2i_1, buf_8 or sdfrtp_1 missing its median would leave the whole library out, with the xnor2_1 LVF and the first path.
     - high
     - The core is the mapping base and the first path's cells (xnor2_1, inv_1 and nand2_1), and a left-out cell's own row stands for its path.
     - ``scripts: corner medians``: a core cell just past the bound leaves its corner out whole, a cell outside the core just past it is left out alone, and ``flow/cells.py`` refuses a row that leaves a core cell out alone.
   * - U4
     - 1.5 million transients at 0.08 s on eight cores, with sdfrtp_1's Monte Carlo and constraints, take 5.5 to 6 hours against a 2-hour run.
     - medium
     - The full run is split by corner into parts of at most 3 hours on eight cores, and sigma at ss and ff is drawn that way.
     - Not built yet: sigma at ss and ff (pending row ``project:lvf:ss-ff``).
   * - U5
     - Magic extracts nfets narrower than 0.42 um as special_nfet_01v8, whose model comes only through the corner files that the model subset drops.
     - medium
     - The subset keeps those files, and a model check runs an sdfrtp_1 deck nominal and with one seed.
     - Not built yet: sdfrtp_1 is not extracted (pending row ``project:cell:sdfrtp_1``). ``fsig models`` refuses a netlist whose devices the subset would not hold (case V6).
   * - U6
     - At n = 100 the bootstrap interval of a sigma ratio between equal twins is about plus and minus 33% wide and excludes 1 for 5 to 10% of entries.
     - medium
     - Each kept sample is interpolated to the common points before resampling, and a table counts as different only where its share of excluding entries clearly exceeds that rate.
     - Not built yet: the hd versus hdll report (pending row ``project:report:hd-vs-hdll``).

Third review of the code
------------------------

These cases came from a review of the code of the access-resistance repair, the SDF conditions and the Monte Carlo work on commit b5b2583. The review reran CI on a clean clone, probed random points off the grid, ran a Monte Carlo of its own of the written sigma entries and of the whole timed path, and tried the project as a new user would. The first twelve cases are repairs of the method and the checks, and the rest came from the new user's run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The Cornish-Fisher quantile turns back past a skewness of 1. On 100 exponential quantiles (g = 1.76) the early sigma was 35% optimistic, and 99 normal draws with one at 140 ps (g = 2.47) gave a negative early sigma, which stopped ``fsig mc``.
     - high
     - The quantile is that of the three-parameter lognormal with the sample's mean, deviation and skewness, mirrored for g < 0 and normal below |g| = 0.001, in the product and in each check's own code.
     - ``lvf_tests`` (the exponential sample, 99 normal values with one outlier, a rising quantile for g from -9 to 9, agreement of the sigmas with the expansion within 1% of s at g = 0.3, the architecture's example, both sides of |g| = 0.001, mirroring and the moments of the fitted distribution), and the ``QuantileTest`` cases of ``scripts: check shift``.
   * - V2
     - The direct check measured sigma about its own nominal, so a written nominal 2.9 ps from the direct one moved both sigma errors by 0.97 ps and passed.
     - high
     - The direct check and the shift check's sigma point measure sigma about the written nominal and hold their own nominal to it apart at 5% or 2 ps, each with its own message.
     - ``scripts: direct Monte Carlo`` (2.01 ps and 5.01% fail alone, 1.99 ps and 4.99% pass, a moved written nominal keeps the sigma error, the worst nominal in both orders) and the sigma-point tests of ``scripts: check shift`` (the same bounds in either policy, and a missing or garbled written nominal).
   * - V3
     - The CI libraries carry LVF for xnor2_1 alone, and the timed path printed a path sigma of 7.37 ps (rising, hd coupled tt) with zero sigma on its inv_1 and nand2_1 stages, against 11.22 ps from a Monte Carlo of the whole path.
     - high
     - A path sigma is printed only where every stage's cell carries LVF, and the row names the stages that carry none. The merged header and the README say which cells carry LVF.
     - ``scripts: timed path`` (a first or last stage without LVF, one edge without its table, every stage covered) and ``scripts: makefile`` (the merged header comment). The statistical timing of whole paths stays open (``project:check:path-sigma``).
   * - V4
     - The POCV run uses lumped loads while the judged arrival uses SPEF wires, so the printed sigma belongs to other stage loads.
     - medium
     - The report gives the difference of the two mean arrivals beside the sigma, per library and edge.
     - ``scripts: timed path`` (``test_the_load_difference_keeps_its_sign``) and ``reports/timed-paths.md``.
   * - V5
     - The LVF tests used tables that were constant over the grid, so a transposed read of the samples passed.
     - medium
     - The samples differ at every point on a 3 by 4 sigma grid, and the written table is read back and checked entry by entry.
     - ``lvf: sigma tables keep their slew rows and load columns through the writer and back``, which fails with the transposed read.
   * - V6
     - The model subset dropped files with top-level ``.model`` cards and ignored D, Q and R cards, so a netlist with a diode failed in ngspice far from its cause. ``make check-models`` proved one netlist.
     - medium
     - ``fsig models`` refuses a card that names a model the subset would not hold, with its file and line, and ``make check-models-full`` runs the identity decks on every netlist of the full sample.
     - The ``[models]`` unit tests (diode, modelled R and C, Q, J and M cards, an unknown subcircuit in either netlist order, and the extracted netlists accepted) and ``scripts: check models`` (several netlists, a differing one named at any place in the list).
   * - V7
     - The direct check accepted 3 samples and the shift check a seed of 0, which ``fsig mc`` refuses.
     - low
     - Both checks refuse a seed outside 1 to 10^9 and a sample count outside 30 to 100,000.
     - ``scripts: direct Monte Carlo`` and ``scripts: check shift`` (29 and 30 samples, 100,001 samples, seeds 0, 1 and 10^9 + 1).
   * - V8
     - The SDF read-back gate could not see an arc that the SDF left unannotated, because that arc kept its Liberty delay.
     - medium
     - After ``read_sdf`` OpenSTA reports the annotated and unannotated arcs, and the check fails unless every cell and wire arc of the path is annotated.
     - ``scripts: timed path`` (an SDF without one IOPATH and one without one wire, each named, a missing or garbled report, and an unannotated arc off the path).
   * - V9
     - The corner medians counted only a status of ``fail``, so a check with no status or an unknown one passed.
     - medium
     - Any status other than the ones that signoff writes fails, naming the check.
     - ``scripts: corner medians`` (no status, an unknown status, and each known one).
   * - V10
     - The shift report and its check matched timing groups on related pin and sense only, so a cell with two conditioned groups of one sense would be refused.
     - medium
     - Both key the groups by ``when`` too, the CSV carries a ``when`` column, and the check simulates only the side states that the ``when`` allows.
     - ``report: two groups of one pin and sense that differ only in when each get their own rows`` and ``scripts: check shift`` (``WhenPointTest``, and a ``when`` that no side state meets).
   * - V11
     - The grid files' header comments describe the refinement run on commit b8f8af3 with the netlists of that time.
     - low
     - Each grid file names the run that made its axes and the run that showed signoff's points between the grid passing on the current netlists, and ``make grid`` writes its commit into the header.
     - The header lines of ``grids/``.
   * - V12
     - The timed path's failure messages called the computed sigma "by hand".
     - low
     - They name it the hand calculation.
     - ``scripts: timed path``.
   * - V13
     - ``fsig mc`` with ``--deck-dir`` set to the netlists' folder deleted its own input and exited 0, and with the nominal library as the folder replaced it by decks.
     - high
     - The deck folder is refused when it is, holds or lies inside any input or output, or exists without the marker that ``fsig mc`` writes, and a marked folder loses only the files that ``fsig mc`` wrote.
     - ``scripts: fsig command line`` (fifteen forms, each leaving every file unchanged, and a rerun into its own folder) and ``fsig mc clears only a deck folder it made, and only its own files``.
   * - V14
     - ``--moments`` and ``-o`` naming one file ran 100 samples and left a CSV under the library's name.
     - medium
     - The outputs of one command must differ, checked before any simulation.
     - ``two outputs of one command must differ`` and ``test_mc_outputs_differ``.
   * - V15
     - ``-o`` in a folder that does not exist failed only after the simulation.
     - low
     - Every output is checked writable before any deck runs.
     - ``an output that cannot be written is refused before any work`` and ``test_outputs_are_writable_before_any_deck_runs``.
   * - V16
     - ``make -j 1`` ended with "leaves 0 corners and 0 cells out" while 12 extracted ss and ff corners were neither built nor written.
     - low
     - The summary names the corners that the sample does not build, with their pending rows.
     - ``scripts: makefile`` (``test_the_flow_names_every_pending_row_of_the_sample``).
   * - V17
     - A netlist with an unknown model or a short device line gave only "ngspice exited with status 1".
     - low
     - The pool prints ngspice's first error line with the lines that explain it and the kept deck, and a dropped instance line fails the run.
     - ``the first ngspice error is taken with the lines that explain it``, ``a failed run names ngspice's first error and the kept deck`` and ``test_ngspice_error_names_its_line_and_deck``.
   * - V18
     - A netlist of random bytes gave "card" followed by raw bytes.
     - low
     - The reader names the line, says that it is not text and shows at most 12 bytes escaped.
     - ``a line that is not text is named and shown escaped`` and ``test_netlist_of_random_bytes_is_not_text``.
   * - V19
     - A deleted cell library was not rebuilt, because ``.SECONDARY:`` made every file intermediate.
     - low
     - ``.NOTINTERMEDIATE:`` keeps every file and remakes a missing one.
     - ``scripts: makefile`` (``test_a_deleted_cell_library_is_built_again``).
   * - V20
     - A copied tree simulated every deck again, because each deck named the model file by its absolute path.
     - low
     - Decks load the models through a ``models`` link in each run folder, and the model fingerprint stays in the deck text.
     - ``cache: a deck and its key are the same wherever the tree lies`` and ``cache: the model link of a run folder follows the model folder``.
   * - V21
     - Merged libraries named no policy, commit, seed or sample count.
     - low
     - The merged header comment names the policy, the corner, the commit, the Monte Carlo seed and sample count, and the cells with and without LVF, and the merge refuses mixed or missing stamps.
     - ``liberty merge: the header comment names the policy, corner, commit and LVF`` and ``liberty merge: a missing or garbled stamp, mixed stamps and a foreign sample plan fail``.
   * - V22
     - The README's set-up used ``sudo``, which a root shell without it refuses, did not say how ``-j`` and ``FSIG_WORKERS`` combine, and did not give the bounds.
     - low
     - The README gives the command as root, the product of ``-j`` and ``FSIG_WORKERS``, the Monte Carlo progress line and the 25% and 10% bounds.
     - The README.

Cases found in use
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A one-stage path into two receiver pins missed the 10% bound on its falling net.
     - high
     - Each edge's pin capacitance weighs its charge up to the delay threshold by 0.55 (P2).
     - ``one_stage`` in ``make timed-paths`` and the ``pincap`` unit test.
   * - P2
     - Eight-stage chains with fanout on every net were timed up to 13.2% fast.
     - high
     - Pin capacitance adds 0.45 of the whole edge's load, which transitions carry.
     - Both chains in ``make timed-paths`` and the ``pincap`` unit test.
   * - P3
     - A net into two xnor2_1 B pins with A high was timed up to 12.9% slow.
     - high
     - A pin's capacitance lies midway between its side states' loads.
     - ``xnor_b_high`` and ``xnor_b_low`` in ``make timed-paths`` and a ``cellchar`` unit test.
