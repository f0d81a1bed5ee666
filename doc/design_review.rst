Design review findings
======================

The design review of the plan had three rounds. The first, held before the design work started, raised ten findings (R1 to R10). The second followed the first landing, when the released view, the session layout and the leakage solve changed, and raised nine more (R11 to R19). R11 to R15 came from measurements taken while the landing was checked, and R16 to R19 from a reading of the requirements and the changed plan. The third came before the timing work and raised R20 to R22. The table gives, for each finding, the case that fails without the fix, how serious it is, what the bench does about it and what shows that it works. A finding whose test or run is marked "not built yet" keeps its rule in the plan, and its part is listed on ``signoff/pending``. Test names are those of the ctest cases and of the pytest tests in ``check/tests``, and each is run by ``make test``. The leakage split answers R11 and the part of R15 that publishes every vector's split in the report, and the stack studies answer R19.

.. list-table:: Findings of both rounds of the plan review
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A 1% acceptance of the change with gmin throws out ordinary vectors. nand3_1 with all inputs low moves 5.4% between gmin 1e-15 and 1e-16 at tt_025C_1v80, so the cell, and without inv_1 also Yosys mapping, would be lost.
     - serious
     - Fixed. The value at gmin 1e-17 is written, and it is accepted when the step to 1e-18 moves it by less than 1% or 1 fW, whichever is larger. Where the step to 1e-18 has no accepted solve on the rung, the step from 1e-16 to 1e-17 must meet the same limit. The gmin current is proportional to gmin, so that move is about ten times the move to 1e-18 (7.7 to 11.8 times on every point where both were solved in ``make -j3 corner`` at tt_025C_1v80 and ff_n40C_1v95), and the check is the stricter one. The report gives each vector's change and names the step when it is 1e-16.
     - unit cases in ``tests/unit/test_bench.cpp``, among them "gmin change is taken from 1e-16 only where the 1e-18 step has no accepted solve", with cases just past 1% and 1 fW in both directions and a solved 1e-18 step that the 1e-16 step may not overrule. In the extracted view at ff_n40C_1v95, nand3_1 with every input low is written on the first rung (reltol 1e-5, abstol 1e-19) at 1.275e-16 W. Its step to 1e-18 fails source stepping in the solve with the supply rail at 0 V, on Sparse and on KLU, so the check from 1e-16 accepts it with a change of 0.376 fW ("nand3_1 with every input low at ff_n40C_1v95 is written on the first rung from the gmin 1e-16 check"). The original case requires a solved step to 1e-18 and still fails. It stays in as "miss nand3_1 with every input low is written at gmin 1e-17 at ff_n40C_1v95" and is listed as ``miss:r1-ff-extracted`` on ``signoff/pending``. The case "nand3_1 with every input low at ff_n40C_1v95 meets the gmin rule only under the floors from abstol 1e-18" runs the four rungs from abstol 1e-18 up, which converge on the vector and pass the gmin rule but refuse it by their floors (6.54e-17 A to 6.77e-17 A against 1e-16 A and more).
   * - R2
     - If the shipped-leakage gate removes a class's leakage groups, the static class at tt_025C_1v80 and every 100 C corner loses them, and a leakage unit fault has nothing left to break.
     - serious
     - Fixed. The gate is in the checker and is never pending. Both classes miss it at both CI corners (89.0% and 75.8% at tt_025C_1v80, 51.8% and 82.7% at ff_n40C_1v95), so their leakage groups are left out and each class stands on ``signoff/pending`` as a ``leak:`` row with its median. The report still publishes every vector, and the checker simulates every report value again, so the unit fault keeps a catcher (R17).
     - the shipped-leakage tests of ``check/tests/test_shipped.py`` (a class at 50.1% and at 49.9%, unequal classes in both orders, a vector without a shipped or a written value, a row for a passing class, a missing class without a row, groups that disagree with the rows) and ``make check`` at both CI corners
   * - R3
     - A mean over side states makes einvp_1's A 1.58 fF where the enabled state gives 2.06 fF, which leaves a ring of einvp_1 about 10% fast in OpenSTA.
     - serious
     - Fixed. rise_capacitance and fall_capacitance take the largest value over the side states, and the report prints the spread.
     - unit case in ``tests/unit/test_bench.cpp``. The ring hand check is not built yet.
   * - R4
     - The kit's three-state load index already holds Z's own capacitance, so simulating it as external load counts Z twice and makes the ring period about 28% long.
     - serious
     - Fixed. A three-state output is simulated with the index less the written Z capacitance, and the index follows R16. ``signoff run`` differs, so its items on these tables are 'tool:' rows (R20).
     - "ebufn_8 A to Z at the first index agrees with a hand-built deck at the index less Z" in ``tests/unit``, and the checker's re-simulation of every three-state entry, which agreed within 0.46% on all 588 entries of the three tables in a run of ``ugli-check corner --only timing``. The ring run is not built yet.
   * - R5
     - Two planted faults had no catcher able to fail. A leakage unit 1000 times low stays under the checker's 10 pA floor, and tt cards in place of ff move delays by only 4 to 6%.
     - serious
     - Fixed. ``tests/faults/leakage_unit.patch`` makes the leakage bench record every point's power 1000 times too large, so the report's values exceed the checker's floor by far (nor4_1 with every input high reads 2.7 nW), and the checker catches it on the report. ``tests/faults/ff_for_tt.patch`` gives ff_n40C_1v95 the tt section, and ``[[rebuilt]]`` catches it on the pin capacitance of the ff library.
     - the two ``[[fault]]`` entries of ``signoff/ugli.toml``, which ``signoff run`` plants in CI
   * - R6
     - A model drop installed under the same file names while a worker runs would store old results under new keys.
     - moderate
     - Fixed. The digests are taken before the session loads the files and again at the end, and ``Store::commit`` stores nothing when they differ.
     - ``tests/unit/test_cache.cpp``
   * - R7
     - Transient cost grows with transistor count and window, and seven ebufn_8 copies with a 1 ps step took 16.7 s for one point.
     - serious
     - The timed probe is built. Each report gives the CPU seconds per operating point, per transient and per timing transient of every cell. A timing point's window follows from its ramp and the neighbouring point already measured and is doubled, at most three times, while the output has not settled. Its largest step is a tenth of the shorter of the ramp and the neighbour's output transition.
     - the probe's tables in each report, "halving the step and the tolerances moves no sample point by 0.5%" (largest move 0.26%), "the step-halving limit" (0.49% passes, 0.51% fails) and "a point whose output never finishes its edge fails after three doublings" in ``tests/unit/test_timing_session.cpp``
   * - R8
     - Grid refinement, the checker and the faults together would take CI over 100 minutes on 2 cores.
     - serious
     - CI runs a fixed sample, and its log gives each stage's wall time, their sum and the number of operating points, transients and timing transients simulated. Every point is looked up before the worker loads its circuit, so a rerun on a kept cache loads no circuit and runs no analysis, and CI characterises each of its corners a second time to show that count. Grids are refined by adding points to the committed index lists, and CI simulates the committed lists. Fault builds reuse compiled objects through ccache, and each kind of point is keyed on its own bench sources with portable file names, so the leakage fault's copy reads its capacitance and timing points back.
     - the CI log of ``.ci/run``
   * - R9
     - Vectors kept after each analysis grow memory by about 1.6 MB per a2111oi_0 point.
     - moderate
     - Fixed. A session saves only the vectors that are measured and runs ``destroy all`` after each point.
     - "memory stays flat over 100 capacitance transients" in ``tests/unit/test_session.cpp``
   * - R10
     - ngspice prints an operating point after its stepping has failed. ebufn_8 disabled with A high and Z held at VDD gave nanoamperes of noise at gmin 1e-17.
     - serious
     - Fixed and extended. A point counts only when the last stepping method did not fail, no iteration limit was hit and the source currents balance. Each vector is continued from gmin 1e-15 down to 1e-18. The extensions are described below.
     - ``tests/unit/test_bench.cpp``
   * - R11
     - The kit's SPICE netlist has no AD, AS, PD or PS, so BSIM4 gives every junction its default saturation current of 1e-14 A. A plain nfet_01v8 carries 1.0002e-14 A at 1.8 V of reverse bias, against 6.5e-16 A with the extracted geometry of nand3_1's top NMOS. In nand3_1 with every input low the default junctions carry about 29 of the cell's 31 fA, so a plain-view split that printed this part as "not modelled" would be false.
     - serious
     - The extracted view is released, and this part is built. ``make extract`` runs ``signoff extract``, which writes ``build/extracted/sky130_fd_sc_hd__<cell>.spice``, and ``make corner`` characterises those netlists unless ``VIEW=plain`` is given. ``signoff/ugli.toml`` sets ``parasitics = "c"``, so ``signoff run`` simulates the netlist that the bench characterised. The manifest names the view, and the merge refuses shards of two views. The leakage split is built. Its junction part is always a number, and where a cell's transistors have no diffusion geometry the report's junction heading names BSIM4's default of 1e-14 A per junction. The bench decides this from the ad, as, pd and ps that ngspice's ``show`` gives for every transistor, not from the view's name. The split is of power, so in the plain nand3_1 with every input low the junction part is 10.46 fA of 31.05 fA, although about 29 fA leave through junctions, because most of them sit at the stack's intermediate nodes a few tens of millivolts above the well.
     - The tt_025C_1v80 library that CI's characterisation stage writes from the extracted view. In ``tests/unit/test_manifest.cpp``: "view netlists of the plain and extracted views" and "same inputs ignore the run and the cell netlists". In ``tests/unit/test_cli.cpp``: "a missing extracted netlist is refused", "an extracted netlist without the cell's subcircuit is refused" and "an unknown netlist view is refused". In ``tests/unit/test_junction.cpp``: "an nfet without diffusion geometry leaks 1e-14 A at its drain junction" (1.0018e-14 A at gmin 1e-17, which is 1e-14 A and the gmin current of 1.8e-17 A, against 6.46e-16 A with the extracted geometry of nand3_1's top NMOS), "nand3_1 in the plain view has default junction geometry" and "nand3_1 in the extracted view has drawn junction geometry". In ``tests/unit/test_split.cpp``: "split closes within 1% and fails just past it on both sides", "inv_1 on the sky130 cards splits with the gate part not modelled", "inv_1 on gate tunnelling cards splits with a gate part" and "report prints the gate part in fA or not modelled".
   * - R12
     - reltol 1e-6 does not converge on the extracted netlists. Extracted nor4_1 with every input high at tt_025C_1v80 fails every stepping method at gmin 1e-15 and below, even when continued from a solution at 1e-14. At reltol 1e-5 it converges at once to 1.5001 pA, within 5e-5 of the value at 1e-4.
     - serious
     - Fixed. Leakage is solved on a fixed ladder of five settings of reltol and abstol, tightest first: 1e-5 and 1e-19, 1e-5 and 1e-18, 1e-4 and 1e-17, 1e-3 and 1e-16, 1e-3 and 1e-15. The first rung on which the point passes every rule is used. Each solve runs on ngspice's Sparse solver and, when that does not converge, once more on KLU, with ``itl1`` at 2000. The report gives each point's rung and lists every point solved past the first rung, with the reason each tighter rung was not used. In ``make -j3 corner`` at tt_025C_1v80 every point is solved on the first rung, and no leakage value moved by more than 0.07% against the four-rung ladder that started at abstol 1e-18 (nand3_1 with every input low, 9.995 fW before and 9.988 fW after). No pin capacitance moved.
     - In ``tests/unit/test_ladder.cpp``: "nor4_1 with every input high is accepted on a rung at tt_025C_1v80", "a point under 100 times the rung's abstol is not accepted on that rung", whose first section checks the five rungs, and "every option line names its linear solver". The report's rung column and its table of points past the first rung in "corner report names points by the cell's output" of ``tests/unit/test_manifest.cpp``.
   * - R13
     - Each view misses the kit-median gate at one corner. ``signoff run`` on the kit's own tables of the nine cells gives medians of 10.9%, 28.4% and 13.4% on the plain view (bar 25%) and 8.7%, 8.6% and 19.6% on the extracted view (bar 10%) at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95.
     - serious
     - None yet, because no timing table is written (``brief:nldm``). The rule stands: the extracted view is released, since it is the physical one and the kit's tables follow it at two of three corners, and ff_n40C_1v95 timing is expected to be left out and listed with its measured median.
     - not built yet. The ``signoff run`` reference at every corner that writes timing.
   * - R14
     - Each worker loaded one circuit for leakage and one for capacitance, and parsing the model library costs about 7 s per circuit. 18 loads took about 126 s of CPU against 14.2 s of analysis at tt_025C_1v80. One circuit for a whole corner is slower still, because a transient of inv_1 took 0.089 s alone and 2.68 s beside the other eight cells at rest.
     - moderate
     - Fixed. ``decks/fixture.sp`` replaces the leakage and capacitance decks. Each worker loads its cell's fixture, and with it the model library, once, and reaches every point of both kinds with ``alterparam``, ``reset`` and ``alter``. The report gives each worker's number of circuit loads.
     - "inv_1 is characterised with one circuit load" in ``tests/unit/test_ladder.cpp``. The nine cases "session and standalone points agree on <cell>" of ``tests/unit/test_session.cpp``, each of which runs leakage and capacitance points in one session and requires one circuit load. The circuit-load column in "corner report names points by the cell's output" of ``tests/unit/test_manifest.cpp``, and the count in each report. CI's characterisation stage fails when a worker loaded other than one circuit.
   * - R15
     - The shipped leakage misses the 50% gate for both classes at tt_025C_1v80. The class medians on the extracted view are 89% (static) and 68% (three-state), mostly PMOS GIDL from VPB that the shipped values lack. nor4_1 with every input high gives 2.72 pW against 0.038 pW shipped.
     - serious
     - Fixed. The checker measures 89.0% (static, 64 vectors) and 75.8% (three-state, 12 vectors) at tt_025C_1v80, where the three-state figure takes the larger Z hold of each disabled vector as the library does. Both classes are left out there and listed as ``leak:`` rows. nor4_1 with every input high delivers 2.700 pW against 0.0382 pW shipped, and 1499 fA of its 1500 fA equivalent supply current is GIDL in the report's split.
     - the shipped-leakage tests under R2, ``make check`` at tt_025C_1v80 and the committed ``reports/check_tt_025C_1v80.md``
   * - R16
     - The extracted Z capacitance with the driver off is 2.80 fF (einvp_1), 5.02 fF (ebufn_2) and 17.99 fF (ebufn_8), above six of the kit's 21 smallest three-state indexes, so subtracting it leaves negative loads. Simulating the index as external load instead, as the decks of ``signoff run`` do, was checked and rejected: OpenSTA times einvp_1 driving inv_1 at 4.32 fF, Z's 1.93 fF plus the inverter's 2.39 fF, so such a table would count Z twice on every STA path. On the kit's own einvp_1 tables that command finds ngspice 15 to 54% slower than the kit on every item.
     - serious
     - Fixed. R4's fix is kept, and each three-state index is the kit's grid less the kit's Z capacitance plus the written Z capacitance, so every external load is the kit's (0.4996 fF first for einvp_1, whose written Z is about 2.8 fF). The arcs items of ``signoff run`` on three-state tables stand as 'tool:' rows with their figures, and the checker's re-simulation at the index less Z stands in for them (R20).
     - "a written Z above the kit's first index keeps the kit's external load" in ``tests/unit/test_index_lists.cpp``, the ebufn_8 hand check under R4, and the checker's three-state re-simulation. The ring run is not built yet.
   * - R17
     - No CI library keeps leakage, so the leakage faults lose their catchers. On the extracted view ff_n40C_1v95 gives class medians of 51% and 83%, so both CI corners leave every leakage group out. A unit fault in the Liberty writer then changes nothing that a check reads, and tt cards at ff move pin capacitance by only 2%.
     - serious
     - Fixed. The checker simulates every leakage value of the report as well as of the library, within 5% or 10 pA times VDD, and prints every relative error. The unit fault sits in the bench's record of each point's power and is caught through a ``[[fault]]`` command (``make check-leakage``, which prints ``FAIL leakage``). The ff-for-tt fault is caught by ``[[rebuilt]]`` on the ff_n40C_1v95 library. The medians measured at ff_n40C_1v95 are 51.8% and 82.7%.
     - the checker's bound tests in ``check/tests/test_bounds.py`` (an entry just past 5% and one just past the floor, ones just inside, a capacitance just past 5%, a report point without a value), its input tests in ``check/tests/test_inputs.py``, the hand checks in ``check/tests/test_simulation.py`` (inv_1 A against gate area times oxide capacitance, inv_1 !A against a one-transistor deck) and each ``[[fault]]`` of ``signoff run``
   * - R18
     - The continuation accepts a non-physical point at ff. Extracted nor4_1 at ff_n40C_1v95 with A low and B, C and D high converges at gmin 1e-15 without a failure message to 205 nW, with about 37 nA into each high input, and passes every earlier acceptance rule. Later points of the same session then carry about 3e-14 A of residual current. At reltol 1e-3 and abstol 1e-15 the same point converges to 5.07 pA with no input current.
     - serious
     - Built, with the ladder of R12 and two rules. A rung counts only for a point whose delivered current (power over VDD) is at least 100 times the rung's abstol. Where the cards model no gate current (``igcmod`` and ``igbmod`` both 0, as in every sky130 card), a step fails when an input source carries more than 10 times gmin times VDD, and the report states for each cell whether gate current is modelled. Every point, not only the one after a rejected step, runs ``reset`` and sets every element again. A point that delivers less than 100 times the first rung's abstol of 1e-19 A counts on no rung and is not written. With the five rungs, the KLU retry and ``itl1`` of R12 and the check from gmin 1e-16 of R1, ``make -j3 corner CORNER=ff_n40C_1v95`` writes every vector of the nine cells. The points that found no rung before are written as follows.

       ======= ======== ==== =========== ============== ===================
       cell    when     Z    leakage (W) reltol, abstol gmin change
       ======= ======== ==== =========== ============== ===================
       nand3_1 !A&!B&!C free 1.2751e-16  1e-5, 1e-19    0.376 fW from 1e-16
       nand3_1 A&!B&!C  free 3.1014e-16  1e-5, 1e-19    0.103 fW
       nor4_1  A&B&!C&D free 9.8763e-12  1e-4, 1e-17    0.359 fW from 1e-16
       nor4_1  A&B&C&!D free 2.3795e-13  1e-3, 1e-16    0.078 fW
       nor4_1  A&B&C&D  free 9.8763e-12  1e-3, 1e-16    0.354 fW from 1e-16
       ebufn_8 !A&TE_B  0    8.8899e-11  1e-4, 1e-17    0.395 fW
       ebufn_8 !A&TE_B  VDD  9.9254e-12  1e-4, 1e-17    0.815 fW
       ======= ======== ==== =========== ============== ===================
     - In ``tests/unit/test_ladder.cpp``: "nor4_1 !A&B&C&D is accepted past the first rung at ff_n40C_1v95", "an input source over 10 gmin VDD fails a step where no card models gate current", "a garbled power or supply is not accepted on a rung", "gate current switches are read from showmod lines" and "after a rejected step the next vector solves as it did before it", in which the vector after a rejected step gives the same 12 values, bit for bit, as in a session without that step. Two cases there fail and stay in as misses. In "miss the rung-1 point of nor4_1 !A&B&C&D at ff_n40C_1v95 is set aside for its input current" the bench rejects the first rung (reltol 1e-5, abstol 1e-19) because source stepping fails at gmin 1e-15 on Sparse and on KLU, and the currents that ngspice prints (37.9 nA on vin_a) fail the balance rule before the input-current rule is reached (``miss:ladder-input-rule-ff``). In "miss after a rejected step the next vector equals its standalone deck" the VPB current of the solve with the ground rail at the reference, where VPB sits at 1.95 V, differs from the standalone deck by 9.7e-17 A, 52 times the first rung's bound, because re-setting VPB to its own value with ``alter`` moves that branch current (``miss:ladder-standalone-vpb``). The bench takes the VPB current from the solve that puts VPB at 0 V, where a one-off program that ran the same two solves in a session and with ``ngspice -b`` gave -8.27468e-14 A and -8.27470e-14 A. The vectors of the table above are measured again in "nand3_1 with every input low at ff_n40C_1v95 is written on the first rung from the gmin 1e-16 check" of ``tests/unit/test_bench.cpp`` and in "nand3_1 A&!B&!C is written on the first rung at ff_n40C_1v95", "nor4_1 vectors with A, B and D high are written at ff_n40C_1v95" and "ebufn_8 !A&TE_B is written with Z at both rails at ff_n40C_1v95" of ``tests/unit/test_ladder.cpp``, each within 2% of its value in the table. The ebufn_8 case also requires a solve that failed on Sparse and converged on KLU.
   * - R19
     - In a PMOS stack the lowest OFF device carries well current. In the extracted nor4_1 with every input high the channel current is 0.89e-16 A next to VPWR and 4.43e-16 A next to Y, because the n-well injects 0.36e-16, 1.23e-16 and 1.94e-16 A into the three intermediate nodes.
     - moderate
     - Built in the stack studies. The stack current is the channel current of the OFF device nearest the network's own rail (VGND for an NMOS stack, VPWR for a PMOS stack), and the report prints the junction currents of the intermediate nodes beside it.
     - In ``tests/unit/test_stack.cpp``: "the OFF device nearest the rail is picked in NMOS and PMOS stacks" (an ON device at the rail end, in the middle and at the far end of nand3_1's NMOS stack and nor4_1's PMOS stack), "a measured stack takes the picked device's current and each node's junctions" and "nor4_1's PMOS stack gains the well's current at every node". In the last, the extracted nor4_1 with every input high reads 0.898e-16 A next to VPWR and 4.42e-16 A next to Y, with 0.36e-16, 1.24e-16 and 1.94e-16 A from the well into the three nodes, and each node's currents balance within 1%.

Third round
-----------

The plan was reviewed again before the timing work, by a reader who checked its figures with ngspice, OpenSTA and ``signoff run``.

.. list-table:: Findings of the third round
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R20
     - ``signoff run`` times a three-state table with the whole index outside Z, so its items fail on any table that OpenSTA reads correctly. On the kit's own einvp_1 tables it failed all 16 delay and slew items.
     - serious
     - Each failing item stands on ``signoff/pending`` as its own 'tool:' row with the table's figure, the command's ngspice figure and the checker's figure at the index less Z at the same point (23 rows at tt_025C_1v80). The checker simulates every entry of the three tables at the index less Z in CI, within 5% or 2 ps. ``ugli-check pending`` fails an arcs, reference, unseen-point or timed-path row without 'tool:' and a 'tool:' row without the command's figure or the checker's.
     - ``make check`` at tt_025C_1v80 in CI, and the pending-rule tests of ``check/tests`` (an arcs row without 'tool:', a reference row without it, a 'tool:' row without a checker figure and one without a command figure each fail)
   * - R21
     - The ring's OpenSTA figure depends on the slew of EN, because OpenSTA takes the worst slew at Z over every arc into it.
     - serious
     - Not built yet. EN is to be held at 1 by ``set_case_analysis`` in the ring's Tcl.
     - not built yet (``brief:ring``)
   * - R22
     - The CI timing budget counted the kit's grids only.
     - moderate
     - CI prints each stage's time and their sum. The timing of the nine cells at tt_025C_1v80 is about 1,250 two-edge transients on the committed lists, each worker prints its timing transients and CPU seconds per transient, and the report gives them per cell.
     - the CI log of ``.ci/run`` and the report's Timing section

R10 in this bench
-----------------

The balance check of R10 did not hold as planned at gmin 1e-18. Its limit is the current that gmin carries to ground plus 0.1% of the largest source current, and it falls below the arithmetic floor of a source's branch current when that source sits at 1.8 V. That floor is about 4e-16 A and comes from the kit's 50 ohm body resistors. a2111oi_0 with all inputs low, for example, read an imbalance of 3.7e-16 A against a limit of 2.2e-16 A in a run of ``ugli characterise --corner tt_025C_1v80 --cell a2111oi_0`` on the bench as it stood before the second solve was added (a state that was not committed). The bench therefore solves each gmin step twice, once with the ground rail at the reference and once with the supply rail at the reference, and takes each source's current from the solve in which that source sits at 0 V.

The solve with the supply rail at the reference did not converge for ebufn_8 until ``itl1`` was raised from 100 to 1000. This is an iteration count and loosens no tolerance. It is now 2000 (R12).

ngspice's transient operating point, which runs after gmin and source stepping have failed, reports success on a state that is not a DC solution. For ebufn_8 with A and TE_B high, its source currents were off by 1e-7 A in the failed decks that the same kind of run kept in its run folder. A success of that method is therefore not counted.

The review states that a cold start of the disabled ebufn_8 point at gmin 1e-17 fails every method. On this machine it does not, in the ctest case of ``tests/unit/test_bench.cpp`` whose name begins with "miss cold start". In the plain view, before the extracted view was released, ngspice converged at once without a stepping message, and the source currents summed to -1.50e-15 A against a limit of 6.87e-15 A. In the extracted view the same case converges at once without a stepping message, with a sum of -5.46e-16 A against a limit of 6.85e-15 A and 8.259 pW delivered. The test case stays in and is listed as ``miss:r10-cold-start`` on ``signoff/pending``. In the plain view the continuation from gmin 1e-15 converged on the same point, with 8.680, 8.647, 8.644 and 8.643 pW over the four steps in the ctest case on the gmin continuation of the disabled ebufn_8.

Second reading of the plan
--------------------------

A second reading of the plan (issue 5), apart from the two rounds above, raised four cases.

.. list-table:: Cases of the second reading of the plan
   :header-rows: 1
   :widths: 5 55 40

   * - Case
     - Finding
     - Status
   * - 1
     - The disable time must end on the conduction current of the output transistors at Z, not on the current through the pin. The pin current includes Z's own capacitance charging through the pull resistor, which adds about 0.5 ns at the first einvp_1 load and less at larger loads.
     - Not built yet. The rule is recorded and listed on ``signoff/pending`` under ``brief:three-state-arcs``.
   * - 2
     - The writer may leave out only what ``signoff/pending`` already names, and any other failed cell must fail the run.
     - Fixed in the Liberty writer, which stops the write when a failed cell is not named on ``signoff/pending``. Tests are in ``tests/unit/test_liberty.cpp``.
   * - 3
     - CI must simulate again the timing tables of every committed library, in every state that sensitises each arc.
     - Partly built. The checker simulates every entry of the three-state data arcs' tables of the tt_025C_1v80 library in every sensitising state. The other tables are sampled by ``signoff run`` alone, and the rest of the rule is recorded under ``brief:unseen-points``.
   * - 4
     - The manifest leaves out inputs that change results.
     - Partly fixed. The manifest records the digest of the kit Liberty header, the digest of the committed index lists where the corner is timed, a digest of the bench's own sources, templates and catalogue, the netlist view, each cell's netlist file and digest, and a digest of the measurement sources. Each kind of point's cache key holds the digest of its own measurement sources. The merge refuses shards whose manifests differ in anything but the command line and the cell netlists, and a cell whose netlist has two digests. Tests are in ``tests/unit/test_manifest.cpp`` and in the section "the measurement sources changed and nothing else" of ``tests/unit/test_cache.cpp``. Attribution is not built (``brief:attribution``).
