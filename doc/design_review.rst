Design review findings
======================

UGLI characterises nine sky130_fd_sc_hd cells with ngspice and writes a Liberty library and a report per corner. The table gives you each finding of the design review (R1 to R34) with the case that fails without its fix, its severity, the fix and the test or run that shows it.

Figures come from the committed samples in ``reports/`` (``make sample``) unless a row names another run. A part that is not built yet stands on ``signoff/pending`` under the row named beside it. ctest cases are quoted, pytest tests are given as ``file::test``, and ``tools/design_review_names.py`` checks that each is a test.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 5 25 8 35 27

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A 1% limit on the gmin change throws out ordinary vectors such as nand3_1 with every input low, and without inv_1 Yosys cannot map.
     - serious
     - Fixed. The value at gmin 1e-17 is written when the step to 1e-18 moves it by less than 1% or 1 fW, whichever is larger. Without an accepted 1e-18 solve, the step from 1e-16 must meet that limit, which is stricter (7.7 to 11.8 times the 1e-18 move wherever both were solved in the runs that made the committed samples).
     - "gmin change accepts 1% or 1 fW whichever is larger", "gmin change is taken from 1e-16 only where the 1e-18 step has no accepted solve" and "nand3_1 with every input low at ff_n40C_1v95 is written on the first rung from the gmin 1e-16 check", and the listed "miss nand3_1 with every input low is written at gmin 1e-17 at ff_n40C_1v95" (``miss:r1-ff-extracted``)
   * - R2
     - A shipped-leakage gate that removes a class's leakage groups leaves a leakage unit fault nothing to break.
     - serious
     - Fixed. The gate is an accuracy gate and is never pending. A class that misses loses its groups and stands as a ``leak:`` row with its median, and the report keeps every vector. Both classes miss at both CI corners (static 89.0% and 51.8%, three-state 75.8% and 82.7%, at tt_025C_1v80 and ff_n40C_1v95), and R17 gives the fault its catcher.
     - ``check/tests/test_shipped.py::test_just_past_and_just_under``, ``check/tests/test_shipped.py::test_unequal_classes_in_both_orders``, ``check/tests/test_shipped.py::test_groups_must_follow_the_row`` and "liberty leakage classes left out by leak rows"
   * - R3
     - A mean over side states understates einvp_1's A capacitance, so a ring of einvp_1 times fast in OpenSTA.
     - serious
     - Fixed. An input's capacitance is the largest over its side states, and the report gives the spread (einvp_1 A 2.649 fF, spread 1.271 fF). The ring hand check is not built yet (``brief:ring``).
     - "pin capacitance is the largest over side states" and "einvp_1 pin A is written at its enabled side state"
   * - R4
     - The kit's three-state load index holds Z's own capacitance, so simulating the index as external load counts Z twice.
     - serious
     - Fixed. A three-state output is simulated with the index less the written Z of the table's edge (0.4996 fF first external load on einvp_1). ``signoff run`` puts the whole index outside Z, so its items are 'tool:' rows (R20). The ring run is not built yet (``brief:ring``).
     - "ebufn_8 A to Z at the first index entry equals a hand deck at the index less Z", ``check/tests/test_timing_simulation.py::test_entry_against_the_hand_deck``, and ``make check CORNER=tt_025C_1v80`` on all 616 three-state entries (worst -0.55%)
   * - R5
     - A leakage unit 1000 times low stays under the checker's 10 pA floor, and tt cards at ff move delays too little for the 5% bound.
     - serious
     - Fixed. ``tests/faults/leakage_unit.patch`` records every point's power 1000 times too large, far past the floor, and the checker fails on the report's values. ``tests/faults/ff_for_tt.patch`` moves the ff library's pin capacitances past the 1% of ``[[rebuilt]]``.
     - the ``[[fault]]`` entries of ``signoff run signoff/ugli.toml`` in CI, the first through ``make check-leakage CORNER=tt_025C_1v80 CHECK_CELLS=nor4_1,inv_1``
   * - R6
     - A model drop installed under the same names while a worker runs stores old results under new keys.
     - moderate
     - Fixed. Digests are taken before the session loads the files. A store after a file changed, or a commit whose digests differ, fails and leaves none of the worker's entries.
     - "a model file changed before a put makes it throw and store nothing" and "commit with changed digests removes the entries written and names the file"
   * - R7
     - Transient cost grows with the transistor count and the window, so a fixed fine step does not fit the budget.
     - serious
     - Built. A timing point's window and largest step follow from its ramp and its measured neighbour, and the window is doubled, at most three times, until the output settles. Each report gives every cell's CPU seconds per simulation.
     - "halving the step and the tolerances moves no sample point by 0.5%" (largest move 0.26% in the CI run at commit e36b3c8), "the step-halving limit" and "a point whose output never finishes its edge fails after three doublings"
   * - R8
     - Grid refinement, the checker and the faults together would take CI past its time on 2 cores.
     - serious
     - Built. Grids are refined only in the full build. ``make refine`` at tt_025C_1v80 added nine points in 5 min 37 s on six cores (7,722 timing transients, in a clean copy of commit 5d63c0b), and CI simulates the committed lists. The checker runs one ngspice process per cell and corner for every table entry and unseen point, and the timed paths one run per path. CI runs a fixed sample, prints each stage's time and the simulations run, and characterises each corner again from the kept cache, where no worker may load a circuit. A warm run took 1.10% of a cold one (``make cache-benchmark`` at commit 15752b8). The clean-clone CI run at commit 2728cba took 1923 s on two cores, with 342 s of characterisation and 396 s of checker.
     - the CI log of .ci/run at commit 2728cba, the refinement run in doc/timing.md, "a warm worker loads no circuit, and one missing point costs one load" and ``tests/tools/test_count_simulations.py::test_warm_worker_with_one_load_fails``
   * - R9
     - Vectors kept after each analysis grow a session's memory with every point.
     - moderate
     - Fixed. A session saves only the measured vectors and runs destroy all after each point.
     - "memory stays flat over 100 capacitance transients"
   * - R10
     - ngspice prints an operating point after its stepping failed, so a point that never converged (ebufn_8 disabled, Z at VDD, gmin 1e-17) would be written.
     - serious
     - Fixed. A step counts only when its last stepping method did not fail, no iteration limit was hit, it did not end in ngspice's transient operating point, and the source currents balance within the gmin current to ground plus 0.1% of the largest. Each vector is continued from gmin 1e-15 to 1e-18, and each source's current is taken from a solve in which it sits at 0 V.
     - "stepping messages decide convergence", "balance limit and step judgement", "gmin continuation converges on ebufn_8 disabled with Z at VDD" and "miss cold start of ebufn_8 disabled with Z at VDD is found not converged", which fails on this machine (``miss:r10-cold-start``)
   * - R11
     - The kit's netlist has no diffusion geometry, so BSIM4 gives every junction its default current, and a junction part printed as not modelled would be false.
     - serious
     - Fixed. The extracted view is released, and ``make extract``, ``make corner`` and ``signoff run`` all use it. The junction part is always a number, and without geometry the report names BSIM4's default of 1e-14 A per junction (plain nand3_1 with every input low, 10.46 fA of 31.05 fA).
     - "an nfet without diffusion geometry leaks 1e-14 A at its drain junction", "nand3_1 in the extracted view has drawn junction geometry" and "a missing extracted netlist is refused"
   * - R12
     - reltol 1e-6 does not converge on extracted nor4_1 with every input high at tt_025C_1v80.
     - serious
     - Fixed. Leakage is solved on five settings, from reltol 1e-5 and abstol 1e-19 to reltol 1e-3 and abstol 1e-15, and the first that passes every rule is used. A solve that fails on Sparse runs again on KLU. Every point at tt_025C_1v80 and 62 of 82 at ff_n40C_1v95 are solved on the first rung.
     - "nor4_1 with every input high is accepted on a rung at tt_025C_1v80", "a point under 100 times the rung's abstol is not accepted on that rung" and "ebufn_8 !A&TE_B is written with Z at both rails at ff_n40C_1v95"
   * - R13
     - Each netlist view misses the kit-median timing gate (10% on extracted netlists) at one corner.
     - serious
     - Built at tt_025C_1v80, whose tables meet the gate at 8.71% over 3,892 entries (``make kit-median``). ff_n40C_1v95 timing is left out at 20.49% (``arc:timing/ff_n40C_1v95``, which names its run). ss_100C_1v60 is not built yet (``brief:corner-ss_100C_1v60``).
     - the reference check of ``signoff run signoff/ugli.toml`` in CI
   * - R14
     - Each worker parsed the model library twice, and one circuit for a whole corner is slower still.
     - moderate
     - Fixed. Each worker loads its cell's fixture (``decks/fixture.sp``) once and reaches every point with alterparam, reset and alter. Every worker of both reports loaded one circuit.
     - "inv_1 is characterised with one circuit load", "session and standalone points agree on ebufn_8" and ``tests/tools/test_count_simulations.py::test_cold_worker_with_two_loads_fails``
   * - R15
     - Both classes miss the 50% shipped-leakage gate at tt_025C_1v80, mostly through PMOS GIDL that the shipped values lack.
     - serious
     - Fixed under R2. The medians are 89.0% (static, 64 vectors) and 75.8% (three-state, 12 vectors), and both classes are listed as ``leak:`` rows. nor4_1 with every input high delivers 2.700 pW against 0.0382 pW shipped, 1499 of its 1500 fA as GIDL.
     - the tests under R2 and ``make check CORNER=tt_025C_1v80``
   * - R16
     - The extracted Z exceeds the kit's smallest three-state indexes, so the index less Z goes negative.
     - serious
     - Fixed. Each three-state index is the kit's grid less the kit's Z plus the written Z of the table's edge, so every external load is the kit's (0.4996 fF first for einvp_1). The checker fails a negative external load rather than clamping it.
     - "a written Z above the kit's first index keeps the kit's external load" and ``check/tests/test_timing.py::test_negative_external_load_fails``
   * - R17
     - No CI library keeps leakage groups, so a leakage unit fault in the writer changes nothing that a check reads.
     - serious
     - Fixed. The checker simulates every leakage value of the report and the library, within 5% or 10 pA times VDD (worst -0.07% of 193 at tt_025C_1v80). The unit fault sits in the bench's power record, where ``make check-leakage`` catches it.
     - ``check/tests/test_bounds.py::test_floor_bound``, ``check/tests/test_bounds.py::test_report_entries_follow_the_checker``, ``check/tests/test_simulation.py::test_inverter_leakage_against_one_transistor`` and the ``[[fault]]`` entries of ``signoff run signoff/ugli.toml``
   * - R18
     - At ff_n40C_1v95 the continuation accepts a non-physical point of nor4_1 (A low, B, C and D high) with nanoamperes in its input sources, and the residue reaches later points.
     - serious
     - Fixed. A rung counts only for a point of at least 100 times its abstol. Where no card models gate current, a step fails when an input carries more than 10 times gmin times VDD. Every leakage point resets and sets every element. The point is written at 9.876 pW on the third rung. Two cases are listed (``miss:ladder-input-rule-ff``, ``miss:ladder-standalone-vpb``).
     - "nor4_1 !A&B&C&D is accepted past the first rung at ff_n40C_1v95", "an input source over 10 gmin VDD fails a step where no card models gate current" and "after a rejected step the next vector solves as it did before it"
   * - R19
     - The lowest OFF device of a PMOS stack carries well current, so its channel current is not the stack current.
     - moderate
     - Built in the stack studies. The stack current is taken at the OFF device nearest the network's own rail, with the junction currents of the intermediate nodes beside it.
     - "the OFF device nearest the rail is picked in NMOS and PMOS stacks" and "nor4_1's PMOS stack gains the well's current at every node"
   * - R20
     - ``signoff run`` puts a three-state table's whole index outside Z, so its items fail on any table that OpenSTA reads correctly.
     - serious
     - Built. Each failing item is a 'tool:' row with the table's, the command's and the checker's figures (23 rows at tt_025C_1v80). The checker simulates every entry of these tables in CI within 5% or 2 ps, and ``ugli-check pending`` enforces the row rule.
     - ``check/tests/test_pending.py::test_each_row_of_the_case``, ``check/tests/test_timing_simulation.py::test_tool_rows`` and ``make check CORNER=tt_025C_1v80``
   * - R21
     - The ring's OpenSTA figure depends on EN's slew, because OpenSTA takes the worst slew at Z over every arc.
     - serious
     - Not built yet (``brief:ring``). EN is to be held at 1 by set_case_analysis.
     - not built yet (``brief:ring``)
   * - R22
     - The CI timing budget counted the kit's grids only.
     - moderate
     - Built. CI prints each stage's time and their sum. On the refined lists the tt_025C_1v80 sample ran 2,632 timing transients, two per table point, and its checker judged 3,980 table entries and 456 unseen points and timed four paths on both edges (``make -j6 sample`` at commit 550a86d). The refinement itself, 7,722 transients, runs in the full build and never in CI. The clean-clone CI run at commit 2728cba took 1923 s on two cores, inside the 60 minutes.
     - the CI log of .ci/run at commit 2728cba and the Timing section of reports/tt_025C_1v80.md
   * - R23
     - A baseline holding values outside CI's scope (the full build's ff timing) makes CI's diff list them as removed.
     - serious
     - Not built yet (``brief:diff``). Each run is to declare its scope, and the diff to compare inside it only.
     - not built yet (``brief:diff``)
   * - R24
     - A timing point's deck depends on the neighbour measured before it, so a refined grid changes its neighbours' values.
     - serious
     - Not built yet (``brief:diff``). Windows still follow the measured neighbour (R7). A deck is to depend on its own indexes alone.
     - not built yet (``brief:diff``)
   * - R25
     - A ring standby check with a 10 pA floor passes a bench that drops one supply's current.
     - serious
     - Not built yet (``brief:ring``). Each supply is to be compared within 5% with no floor.
     - not built yet (``brief:ring``)
   * - R26
     - A landing that changes a bench source but no value leaves the baseline's manifest behind, so a later shift cannot be attributed.
     - serious
     - Partly built. The manifest holds the digests of the model files, the netlists and the bench sources, named under ``$PDK_ROOT`` or the project. A diff that includes it is not built yet (``brief:diff``).
     - "portable paths name the PDK root or the project" and "same inputs ignore the run and the cell netlists"
   * - R27
     - The disabled ring is itself a slow ring.
     - moderate
     - Not built yet (``brief:ring``). No node is to cross VDD/2 within 100 enabled periods after EN falls.
     - not built yet (``brief:ring``)
   * - R28
     - Three-state points keyed by index value all move when Z moves.
     - moderate
     - Not built yet (``brief:diff``). Points are to be keyed by index position and external load.
     - not built yet (``brief:diff``)
   * - R29
     - ss_100C_1v60 timing can miss the kit median.
     - moderate
     - Not built yet (``brief:corner-ss_100C_1v60``). A corner that misses is left out with its median, as ff_n40C_1v95 is.
     - not built yet (``brief:corner-ss_100C_1v60``)
   * - R30
     - The kit's tables carry no manifest, so attribution has nothing to revert to.
     - moderate
     - Not built yet (``brief:attribution``). Named candidates are to be ranked by their median error against the kit's tables.
     - not built yet (``brief:attribution``)
   * - R31
     - Edges one window apart timed nor4_1 and a2111oi_0 rising outputs up to 13.4% fast.
     - serious
     - Fixed. Every input edge is its own transient from the operating point.
     - "nor4_1 A to Y rising starts from the operating point like its hand deck"
   * - R32
     - Mean Z timed a rising bus with quiet inputs low 14.5% fast.
     - serious
     - Fixed. Z rise is the largest charge before 50% over disabled states, fall the mean.
     - "ebufn_2 Z is its charge before the output threshold"
   * - R33
     - The refinement judged no point off both lists, and nand3_1 A fell 5.26% fast there.
     - moderate
     - Fixed. Each pass also judges every cell's centre.
     - "a missing centre gains the midpoint of the axis whose sides use more of their bound"
   * - R34
     - Three-state indexes held the mean Z while OpenSTA adds Z edge by edge, so einvp_1 into an unloaded port timed up to 15.6% off.
     - serious
     - Fixed. Each edge's index holds that edge's Z.
     - ``make paths`` on ``port_fast`` and ``port_slow``

Cases of a second reading
-------------------------

Four more cases come from a second reading of the specification.

.. list-table:: Cases of a second reading of the specification
   :header-rows: 1
   :widths: 5 35 33 27

   * - Id
     - Case
     - Fix, or reason for none
     - Test or run
   * - 1
     - The disable time must end on the conduction current of Z's output transistors, not on the pin current.
     - Not built yet (``brief:three-state-arcs``).
     - not built yet (``brief:three-state-arcs``)
   * - 2
     - The writer may leave out only what ``signoff/pending`` names.
     - Fixed. The writer stops on a failed cell that has no row.
     - "liberty failed cells and the pending list"
   * - 3
     - CI must simulate every committed library's timing tables again in every sensitising state.
     - Built. At tt_025C_1v80 the checker simulates every entry of all 19 data arcs of the library that CI builds in every sensitising state, and six unseen points per arc. The committed tt library carries the only committed timing tables, and ``[[rebuilt]]`` holds it within 1% or 0.5 ps of the one that CI builds and checks.
     - ``check/tests/test_timing.py::test_slowest_state_and_its_own_transition``, ``check/tests/test_timing.py::test_static_arc_takes_the_index_as_external_load`` and ``make check CORNER=tt_025C_1v80``
   * - 4
     - The manifest left out inputs that change results.
     - Partly fixed. The merge refuses shards whose manifests differ beyond the command line and the cell netlists. Attribution is not built yet (``brief:attribution``).
     - "same inputs ignore the run and the cell netlists" and "merged netlists of shards"
