Design review findings
======================

The design review of the plan, held before the design work started, raised ten findings (R1 to R10). This table gives, for each one, the case that fails without the fix, how serious it is, what the bench does about it and what shows that it works. A finding whose test or run is marked "not built yet" keeps its rule in the plan, and its part is listed on ``signoff/pending``.

.. list-table:: Findings of the plan review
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
     - Fixed. The value at gmin 1e-17 is written, and it is accepted when the step to 1e-18 moves it by less than 1% or 1 fW, whichever is larger. The report gives each vector's change.
     - unit cases in ``tests/unit/test_bench.cpp``
   * - R2
     - If the shipped-leakage gate removes a class's leakage groups, the static class at tt_025C_1v80 and every 100 C corner loses them, and a leakage unit fault has nothing left to break.
     - serious
     - None yet, because the shipped-leakage gate is a later issue. The rule stands: the gate is never pending, a missing class is left out and listed with its median, and each leakage fault is caught at a corner where the class is written.
     - not built yet
   * - R3
     - A mean over side states makes einvp_1's A 1.58 fF where the enabled state gives 2.06 fF, which leaves a ring of einvp_1 about 10% fast in OpenSTA.
     - serious
     - Fixed. rise_capacitance and fall_capacitance take the largest value over the side states, and the report prints the spread.
     - unit case in ``tests/unit/test_bench.cpp``. The ring hand check is not built yet.
   * - R4
     - The kit's three-state load index already holds Z's own capacitance, so simulating it as external load counts Z twice and makes the ring period about 28% long.
     - serious
     - None yet, because no NLDM table is written. The rule stands: a three-state output is simulated with the index less the written Z capacitance.
     - not built yet
   * - R5
     - Two planted faults had no catcher able to fail. A leakage unit 1000 times low stays under the checker's 10 pA floor, and tt cards in place of ff move delays by only 4 to 6%.
     - serious
     - The leakage unit fault is built as ``tests/faults/leakage_unit.patch``. The ff-for-tt fault and the shipped-leakage catcher are not built yet.
     - ``signoff run`` in CI, where the arcs check (leakage within a factor of 1.35) at tt_025C_1v80 must fail on the patched copy
   * - R6
     - A model drop installed under the same file names while a worker runs would store old results under new keys.
     - moderate
     - Fixed. The digests are taken before the session loads the files and again at the end, and ``Store::commit`` stores nothing when they differ.
     - ``tests/unit/test_cache.cpp``
   * - R7
     - Transient cost grows with transistor count and window, and seven ebufn_8 copies with a 1 ps step took 16.7 s for one point.
     - serious
     - The timed probe is built. Each report gives the CPU seconds per operating point and per transient of every cell.
     - the probe's table in each report. The step-halving test is not built yet, because there are no NLDM tables.
   * - R8
     - Grid refinement, the checker and the faults together would take CI over 100 minutes on 2 cores.
     - serious
     - CI runs a fixed sample, and its log gives each stage's wall time and the number of operating points and transients simulated.
     - the CI log of ``.ci/run``
   * - R9
     - Vectors kept after each analysis grow memory by about 1.6 MB per a2111oi_0 point.
     - moderate
     - Fixed. A session saves only the vectors that are measured and runs ``destroy all`` after each point.
     - ``tests/unit/test_bench.cpp``
   * - R10
     - ngspice prints an operating point after its stepping has failed. ebufn_8 disabled with A high and Z held at VDD gave nanoamperes of noise at gmin 1e-17.
     - serious
     - Fixed and extended. A point counts only when the last stepping method did not fail, no iteration limit was hit and the source currents balance. Each vector is continued from gmin 1e-15 down to 1e-18. The extensions are described below.
     - ``tests/unit/test_bench.cpp``

R10 in this bench
-----------------

The balance check of R10 did not hold as planned at gmin 1e-18. Its limit is the current that gmin carries to ground plus 0.1% of the largest source current, and it falls below the arithmetic floor of a source's branch current when that source sits at 1.8 V. That floor is about 4e-16 A and comes from the kit's 50 ohm body resistors. a2111oi_0 with all inputs low, for example, read an imbalance of 3.7e-16 A against a limit of 2.2e-16 A in a run of ``ugli characterise --corner tt_025C_1v80 --cell a2111oi_0`` on the bench as it stood before the second solve was added (a state that was not committed). The bench therefore solves each gmin step twice, once with the ground rail at the reference and once with the supply rail at the reference, and takes each source's current from the solve in which that source sits at 0 V.

The solve with the supply rail at the reference did not converge for ebufn_8 until ``itl1`` was raised from 100 to 1000. This is an iteration count and loosens no tolerance.

ngspice's transient operating point, which runs after gmin and source stepping have failed, reports success on a state that is not a DC solution. For ebufn_8 with A and TE_B high, its source currents were off by 1e-7 A in the failed decks that the same kind of run kept in its run folder. A success of that method is therefore not counted.

The review states that a cold start of the disabled ebufn_8 point at gmin 1e-17 fails every method. On this machine it does not, in the ctest case of ``tests/unit/test_bench.cpp`` whose name begins with "miss cold start". ngspice converges at once without a stepping message, and the source currents sum to -1.50e-15 A against a limit of 6.87e-15 A. The test case stays in and is listed as ``miss:r10-cold-start`` on ``signoff/pending``. The continuation from gmin 1e-15 converges on the same point, with 8.680, 8.647, 8.644 and 8.643 pW over the four steps in the ctest case on the gmin continuation of the disabled ebufn_8.

Second plan review
------------------

The second review of the plan (issue 5) raised four cases.

.. list-table:: Cases of the second plan review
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
     - Not built yet, because no timing table is written. The rule is recorded under ``brief:unseen-points``.
   * - 4
     - The manifest leaves out inputs that change results.
     - Partly fixed. The manifest records the digest of the kit Liberty header and a digest of the bench's own sources, templates and catalogue. Index lists are not read yet, and attribution is not built (``brief:attribution``).
