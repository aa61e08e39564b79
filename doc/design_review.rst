Design review
=============

The plan was reviewed before any design work by reviewers who had only the requirements and the plan. They worked concrete cases through it and reported the faults that they could show. The cases were worked on schematic ngspice decks with the kit's hv models, on the kit's DRC deck and on signoff's manual. The table keeps each finding, the fix that the plan took, and the test or run that covers it. Where that test belongs to a part that is not built yet, the row says so, and ``signoff/pending`` lists the part.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A generator that writes straight into a committed folder makes signoff's ``rebuilt`` either refuse the entry or compare a file with itself, so a stale view passes.
     - high
     - Generators write only under ``build/``. ``make views`` copies into ``cells/`` and ``lef/`` and CI never calls it. Each ``[[rebuilt]]`` entry pairs a committed folder with its ``build/`` folder.
     - ``rebuilt`` in CI (CDL, Tcl and LEF of every cell).
   * - R2
     - Cutting P2 of one Schmitt trigger leaves a working latch with lobes of 0.445 to 0.50 VDD, so the cut-feedback fault would not be caught.
     - high
     - The fault disconnects the second gate's output from node A in circuit and layout, and must fail the hold SNM row of ``vl_stbit_1``.
     - The ``stbit_feedback_cut`` ``[[fault]]`` (``tests/faults/stbit_feedback_cut.patch``). It cuts the drain of MP1A, the pull-up half of the gate that drives A, from A in circuit and layout. The NMOS half shares its diffusion with the access device and stays. It is judged on ``hold_snm_stbit_nominal``, a nominal row at tt, ss and ff with the specification's limit of 0.45 VDD. In the ``.ci/run`` of commit eedb424 the patched bit gave 0 at all three corners, against 0.610, 0.616 and 0.599 VDD for the clean bit, and signoff's ``faults`` check caught it. Before that row existed, all 200 samples of the patched bit gave 0 in the ``.ci/run`` of commit 3f11f47.
   * - R3
     - Near the lock the TI-ST pair has a stable state with A equal to B that draws about 0.65 mA. A power-up ramp reached it in 5 of 100 samples and strikes of 145 to 231 fC reached it too.
     - high
     - ZA and ZB are labelled storage nodes. An upset includes A equal to B and IDD above ten times leakage. Power-up runs 200 samples at every corner, and only a K with no such state ships.
     - ``power_up_stbit`` at tt, ``power_up_stbit_ss_ff`` and ``power_up_stbit`` in the skewed configuration, 200 samples at each corner, through the storage bench (``doc/storage.md``). The TI-ST bit and the critical-charge rows are not built yet (step 7).
   * - R4
     - Searches inside each Monte Carlo sample and 7x7 constraint grids need several times the CI budget.
     - high
     - One simulation a sample, one shared storage bench, 3x3 constraint grids, kit reference sampled at tt only, and a budget counted in CPU-minutes. The storage sample, the fault and the latch characterisation were later made cheaper (0.8 CPU-s a sample of ``vl_stbit_1`` in CI, three nominal runs for the cut-feedback fault, 57 to 81 CPU-s a latch corner). ``vl_welatch_1`` costs 1.1 CPU-s a storage sample, and the first release is projected at 55.9 minutes on 2 cores, with about 4 minutes to spare. The clean-clone ``.ci/run`` of commit c708f48, with two bits, took 30.2 minutes on 2 cores.
     - The wall and CPU time that each ``.ci/run`` step prints, and ``doc/budget.md`` with the clean-clone ``.ci/run`` of commit eedb424 pinned to two cores (12.9 minutes).
   * - R5
     - A one-site fill whose ThickGateOx and NWell stop at its outline fails TGO.f and NW.a.
     - high
     - A cell narrower than 0.86 um gets ThickGateOx and NWell 0.24 um past both sides in the outline step.
     - ``drc`` and ``abutment`` on ``vl_fill_1``, and ``tests/test_outline.py``.
   * - R6
     - A guarded classical-ST pair with Wn = 1 um and Wp = 2 um does not fit 6.72 um.
     - medium
     - The row is 7.56 um. ``doc/row.md`` gives the stack rule by rule (4.575 um plus Wn plus Wp with the rings inside the cell and gate contacts on both sides of the devices, so Wn is at most 0.99 um and Wp at most 1.995 um).
     - ``drc``, ``abutment`` and ``lvs`` on ``vl_stbit_1`` in CI, drawn with Wn = 0.99 um and Wp = 1.99 um.
   * - R7
     - Above the lock the outer butterfly of the TI-ST bit reads 0.55 VDD while each keeper loop holds only 0.39 VDD, so the hold row passes a bit whose margin is short.
     - medium
     - Every keeper loop is swept like the outer loop, and the bit's SNM is the smallest lobe of all loops.
     - ``tests/test_butterfly.py`` tests the lobe selection with unequal lobes in both orders. The TI-ST bit and its keeper-loop sweeps are not built yet (step 7).
   * - R8
     - Write margin and the TI-ST lock were judged at ss, but they are worst at ff and sf at -40 C.
     - medium
     - The write row runs 200 samples at ss, ff and sf. The sf and fs corners are added for the storage rows, in ``signoff/vigillatch_skew.toml`` because a cells configuration needs Liberty at each of its corners.
     - ``write_time_*`` in both configurations. Not built yet (step 5).
   * - R9
     - Critical charge taken only at A and B misses a keeper net that upsets at 40 to 60% of that charge.
     - medium
     - Every net of the storage pair that touches a diffusion is labelled and struck.
     - The critical-charge rows, which print the node that set the minimum. Not built yet (step 7).
   * - R10
     - With RE = 0000 every read line of the register file floats and its output buffer draws crowbar current. Two-hot RE makes drivers fight.
     - low
     - Exactly one RE bit must be high at all times, and the testbench asserts it. A bus-holder cell follows the first release.
     - The block testbench. Not built yet (step 6).
   * - R11
     - ``vl_tribuf_1`` with one input inverter lacks either E_N or the right polarity of Z.
     - low
     - The cell inverts both A and E inside.
     - ``logic`` on ``vl_tribuf_1``. Not built yet (step 7).

Second review
-------------

A second reading of the plan and the specification found three more cases. Two were probed on schematic TI-ST decks, which ``benches/review/README.md`` describes with their results. The third concerns a cell that is not built yet and was worked by reasoning only. Each fix was written into the specification's row descriptions before the specification is locked, and no limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The power-up row counts how often one ramp lands in the A = B state, not whether the state exists. A bit that reaches it in 0.1% of ramps passes 200 samples with a probability of 82%. The probes found the state at K = 1 at tt, sf and fs (424 to 839 uA), reached every time from a symmetric start, while a ramp had reached it in 5 of 100 samples.
     - high
     - Each power-up sample is also released from A and B both low and both high, with matching inner levels, and must settle to complementary nodes at leakage current. The probes show that this release separates K = 1 from K = 0.5 at all three corners.
     - ``power_up_stbit`` and ``power_up_stbit_ss_ff``, whose every sample is ramped and released from both levels (``doc/storage.md``). The TI-ST bit, where the A = B state was found, is not built yet (step 7).
   * - S2
     - Critical charge and G3 cover only the labelled storage nodes. A strike that pulls WE_N low in ``vl_welatch_1`` turns the write path on against the stored value, and an internal WL_N does the same in the array bits. The second Schmitt trigger's output ahead of the feedback transmission gate is not labelled, so its drains may sit beside B's. Not simulated, because neither cell is built.
     - high
     - Every internal net that touches a diffusion is struck, WE_N and WL_N included, with D or BL opposing the stored value. Each feedback output is labelled and counts in G3.
     - ``node_spacing_welatch``, in which the guard checker counts FB of ``vl_welatch_1`` with B's half (2.20 um, A to XB), and ``critical_charge_stbit`` and ``critical_charge_welatch``, whose bench strikes every labelled net, WE_N, D_N and FB included, and fails on an internal diffusion net without a label (``doc/strike.md``). No bit makes a WL_N yet.
   * - S3
     - The hold SNM row has no defined reading for a TI-ST keeper loop that holds no state. With the gate input held at the stored level the keeper loop crosses once at K = 0.5 and at K = 1, so one reading gives zero, another skips the loop, and a third fits a square. Two of these fail the bit.
     - medium
     - A keeper loop counts only where it is bistable with its gate input held at the stored level. Otherwise the outer butterfly gives the bit's SNM. The probe did not reproduce the 0.39 VDD keeper lobe of R7 with the input held, whose conditions the plan does not state, so one K must still be shown to meet every row.
     - ``hold_snm_tistbit`` and the unit test of lobe selection, and the K study. Not built yet (steps 4 and 7).

Review of the revised plan
--------------------------

The CI budget, the tap policy, the view conventions and the order of work were revised after the first bit landed, and the revised plan was read once more by a reviewer who had no part in the revision. Its cases are arithmetic on the plan's and the CI's own figures, checked against signoff's manual and the locked specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The locked hold SNM and power-up rows carry 200 samples and no corners, and signoff samples such a row at tt only. A bit whose worst ff sample has a 0.44 VDD lobe, or a TI-ST bit that powers up into A = B at ss, would pass them.
     - high
     - Every bit carries its own hold SNM and power-up rows at ss and ff with 200 samples in ``signoff/vigillatch.toml``, and the skewed configuration holds them at sf and fs. The budget counts five corners for every bit.
     - ``vl_stbit_1``: ``hold_snm_stbit`` and ``power_up_stbit`` at tt, ``hold_snm_stbit_ss_ff`` and ``power_up_stbit_ss_ff`` at ss and ff, and the skewed ``hold_snm_stbit`` and ``power_up_stbit`` at sf and fs, 200 samples each (1,000 samples in the runs that ``doc/storage.md`` compares). Both configurations were read for this, and no other bit exists yet. ``vl_welatch_1`` will carry ``hold_snm_welatch_ss_ff`` and ``power_up_welatch_ss_ff`` in the main configuration beside the locked rows, and the TI-ST bit the same pair, each added with its bit.
   * - T2
     - The 2-core budget left out the serial work (10 minutes in the 8-core run of 1b6b61f beyond CPU over 8), costed a write sample below one ngspice start, costed the TI-ST sample like a one-loop bit, and had no line for the kit latch's strike, the retention bisections or the skewed configuration's checks. Corrected, the first release came to about 80 minutes on 2 cores.
     - high
     - The budget has a serial term of 6 minutes, a TI-ST line of 1.2 s a sample, and lines for the kit strike, the bisections and both configurations' checks, and sums to 106 CPU-minutes of parallel work. The uncertain lines are measured as their benches land.
     - ``doc/budget.md``, with the measured unit costs and the clean-clone ``.ci/run`` pinned to two cores.
   * - T3
     - A mismatch check cached by corner gives a nominal run and its seeded samples one entry, so whichever runs first decides the other, and a kit latch of lv devices would be judged by an hv entry.
     - medium
     - The key is the header without its seed line and comments, the files that it reaches and the cell's device models. A nominal run never uses the cache, and a stored entry is judged again on every read.
     - ``tests/test_mismatch.py``: a nominal header, cards that lose their mismatch terms under the same header, an lv cell against an hv entry, and a garbled or failing entry are each checked afresh.
   * - T4
     - A transient hold at 0.95 and 1.05 times the retention supply cannot catch a result that is half the truth, because a thick-oxide node keeps its charge far longer than a short transient.
     - medium
     - The second method is bistability at 0.95 and 1.05 times the result, shown by a transient long enough that a state with no restoring loop is lost.
     - ``tests/test_storage_second.py``, a 10 s hold in which both states hold at 1.05 times the supply and one is lost at 0.9 times.
   * - T5
     - The skewed configuration is of kind analog, where ``row`` defaults to false, so a tapless logic cell there fails drc on the LU rules and lef as a CORE macro without a row.
     - medium
     - The skewed configuration lists only the bits, with ``row = true``. A bit's DRC beside taps is judged in the main configuration.
     - ``signoff/vigillatch_skew.toml`` and the pending row ``vigillatch_skew:drc:vl_stbit_1/NW.e1`` (``tool:``), for which the main configuration's drc stands in.
   * - T6
     - The order of work put new cells ahead of the routed block, while the requirements put the central cells and the routed block first.
     - medium
     - The block is built with the cells that exist once the four central cells pass every row, and every later cell joins it in its own step.
     - signoff's ``routed`` check on ``blocks/rf4x4`` (``doc/rf4x4.md``), which passed in the clean-clone ``.ci/run`` of commit 72e44d1 with the block built from ``vl_welatch_1``, ``vl_stbit_1`` and ``vl_inv_1``.

The routed DRC checks only the kit's 20 um latch-up distance, so it cannot confirm the 15 um tap policy. The block flow places taps by the row's rule, and ``python -m vigillatch.taps`` fails ``make block`` when a row lacks a tap at an end or two taps stand more than 15 um apart (14.88 um in every row of rf4x4).
