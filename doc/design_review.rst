phekey design review
====================

The architecture plan was reviewed before design work by reviewers who had
only the requirements and the plan, and a second list of cases was checked
against the first cut. Each case below is a fault that held for the plan,
with its severity, the fix or the reason for none, and the test or run that
covers it. Figures are from schematic simulation unless a row says
otherwise, and name the run that made them.

1. Plan review
--------------

The findings of the review of the plan are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 1
     - 20 pA of leakage per device was assumed at ss, 0 C. The kit gives 5 to
       15 fA, so t95 is about 2 s there against 20 ms.
     - fatal
     - Budgets rebuilt on the kit's leakage, and the settle timer got a
       scale. The settle rows are planned as out of reach, with analysis and
       three recorded attempts.
     - ``python3 sizing/sweep.py``: 9.8 fA at ss, 0 C and 237 fA at tt, 27 C
       (W 0.42 um, L 0.5 um). Settle bench at ss: t95 of 2.6 and 2.5 s.
   * - 2
     - The kit's DIBL has a floor near 8 mV/V, so the plan's 2 mV/V was
       impossible.
     - fatal
     - L chosen for the least 2 eta / sigma_delta. The read threshold may
       move at most 7 mV over temperature and supply.
     - Sizing sweep: eta 11.8 mV/V, sigma_delta 16.0 mV and 2 eta /
       sigma_delta 1.48 per volt at L = 0.5 um (1.35 at 0.35 um). The read
       threshold of the first cut moves 75 mV with X held and 114 mV with
       the power-up kick (design notes, section 2.2), so the 7 mV budget is
       not met.
   * - 3
     - The upper island's junction puts 0.1 to 0.2 pA into X at 85 C.
     - fatal
     - The island diode is instanced with its area and perimeter, and extra
       drain area on the lower leaker takes the same current out of X.
     - Sizing sweep: island 84.8 fA at 85 C, 1.4 % of the leakage; balanced
       at 85 C by 0.12 um of drain length. The sample bench at ff and fs
       with the balance is in the README's results. The runs without it
       were started in a copy of the project and stopped unfinished, to
       leave the machine to CI, so they give no figure yet.
   * - 4
     - CLK_READ running through the settle window needs 1e7 to 1e8 time
       points.
     - serious
     - READY ends the window and CLK_READ starts after it.
     - Whole bench run time, printed by .ci/run: 1880 s for its ten
       runs, 406 s for the longest (tt), with READY before CLK_READ.
   * - 5
     - Tolerances three decades below default were still larger than the
       slowest cells' I0 of 0.2 fA.
     - serious
     - gmin and abstol at 1e-20 in every deck that holds a cell.
     - Sample and settle benches at ss with 1e-21, in a copy of the
       project: started and stopped unfinished (the settle run passed its
       30-minute limit while it shared the machine with CI), so not made
       yet.
   * - 6
     - Zero errors was a lottery for cells resting near the threshold.
     - serious
     - Errors counted only for cells at least 100 mV from VDD/2; the others
       are printed as weak bits.
     - Whole bench at tt: 0 errors with 2 and 1 weak bits in the two
       samples, BL - VREF at least 826 mV on the right side for every
       other bit.
   * - 7
     - A transient cut short passed as settled.
     - serious
     - Each bench solves its own reference, and a cell that never reaches
       its final side is unsettled.
     - Settle records with the transient cut to 1 ms fail (132 of 256 cells
       unsettled), kept as tests/cases/settle_cut_1ms.txt in the tests.
   * - 8
     - Cells near balance could never show start-up as zero.
     - serious
     - Both starts run for about ten relaxation times.
     - Start-up bench, 25 s from either rail: 0 differing bits at every
       corner and sample.
   * - 9
     - The settle formula left out the DIBL drive.
     - serious
     - Budgets use the relaxation time constant with V_A from the sweep.
       The model is later work.
     - Sizing sweep: V_A = 1.89 V at tt, 0.94 V at ss, 0 C (L = 0.5 um).
   * - 10
     - Powering a row kicks X up by 100 to 180 mV and moves the ones share.
     - serious
     - The kick is part of the read threshold, and the row supply is
       current-limited.
     - Preset-cell transients: first inverter -172 mV, first cut -52 mV
       at 27 C, 1.8 V with a MIM of about 4 fF on X (design notes,
       section 2.2). Sample bench ones share at tt:
       0.539 and 0.555.
   * - 11
     - A 1.5 % flip rate fails one of ten samples with 34 % odds.
     - serious
     - Flips budgeted at 0.8 % and the ones share at 0.50 +- 0.03.
     - Counts of every sample, printed by the sample bench: at tt 0 sign
       errors, 5.1 and 5.9 % flips, 0.539 and 0.555 ones. The flips miss
       even the 3 % limit (design notes, section 2.2).

2. Second review
----------------

Five further cases were found by reading the plan. Each was checked against
the first cut and is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 1
     - Flips are judged at the inverter output, and the current-limited row
       supply sags and moves every threshold of the row.
     - serious
     - The sample bench reads each inverter with its row powered through its
       own row driver, so the sag is in the reading. Reading through the
       pass gate, bitline and sense amplifier is still open.
     - Sample bench (row supply at read printed per cell). Listed in
       signoff/pending.
   * - 2
     - A second START with CLK_READ stopped gives no new word.
     - serious
     - The read domain is held in reset while READY is low, through a
       two-flop reset synchronizer, so each rise of READY starts one read,
       and DONE falls at START without CLK_READ. A toggle was not used,
       because two unread runs cancel it.
     - Sequencer bench steps "second START" and "read after unread runs":
       failures = 0.
   * - 3
     - The junction that balances the island brings an unbalanced deep
       n-well junction of its own.
     - fatal
     - No deep n-well at X. The balance is extra drain area of the lower
       leaker, whose junction is in the cell's netlist.
     - Design notes 1.2; sizing sweep island table.
   * - 4
     - The whole bench cannot run the slow corner's window, and passes if the
       window is cut.
     - serious
     - An unsettled cell (equilibrium 100 mV or more from VDD/2 on the
       other side of its node) is an error, and the slow corner runs its
       settle clock at 1 kHz.
     - tests/test_post.py (unsettled cell); whole bench at ss.
   * - 5
     - A one-cycle START pulse is lost between CLK_SETTLE edges.
     - serious
     - START clocks its own capture flop, which the settle domain clears.
     - Sequencer bench: failures = 0 with 20 ns START pulses.

3. Review of the first cut and of revision 2
--------------------------------------------

The first cut's netlists, benches and logs were read, its CI run was
repeated on a clean clone, and revision 2 of the plan was read once more
with the specification alone. The findings and what revision 2 built for
each are given in the next table. Figures are from schematic simulation
unless a row says otherwise, and each names its run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 12
     - The inverter's own threshold moves 70 mV over temperature and
       supply (114 mV with the kick), so 2.3 to 7.4 % of bits flipped.
     - fatal
     - Replica read: every column compares its cells with a ref_cell whose
       middle node is sampled from VREF, so the inverter's drift and the
       kick are common to both bitlines.
     - Sample bench (flips and ones at every corner, from the settled
       nodes against VREF; design notes 1.23) and readout bench. The read
       through the whole array is ``make sample-read``, not run to its end.
   * - 13
     - The read periphery leaked 38 nA through the settle window, 32 pJ
       per bit.
     - fatal
     - read_power: a 192 um hvt header with clamps from VDD on every VDDP
       net that reaches the array or the sequencer, PCH high while idle.
     - Energy bench at tt: gated leakage 0.015 nA in both samples
       (``signoff sim signoff/phekey.toml energy --corner tt``).
   * - 14
     - From VSS, t95 is 2.5 to 2.6 s at ss, 0 C.
     - serious
     - Two MIMs place X near VREF at enable. Attempts 2 and 3 are in the
       design notes, section 2.1; the row stays unmet.
     - Settle bench at ss: 229 and 204 ms (attempt 2), 47 and 64 ms with
       4 um leakers (attempt 3); with the divider resized for the drawn
       wiring, 526 and 714 ms on the schematic
       (``signoff sim signoff/phekey.toml settle --corner ss``) and 478 and
       816 ms on the extracted cell (``signoff sim signoff/puc_cell.toml
       settle --corner ss``).
   * - 15
     - The whole bench's reference collapsed when DONE dropped VDDA, so a
       cut window passed.
     - serious
     - VDDA is held from the first read cycle, each X is held at VDD/2,
       released and relaxed for ten relaxation times.
     - Whole bench records (hold before DONE and relaxation length
       checked in benches/phekey_post.py). The cut-window case is kept for
       the settle bench (tests/cases/settle_cut_1ms.txt, 38 of 256 cells
       unsettled) and the post's case in tests/test_post.py. ``make
       whole-cut`` (window of two settle periods at ss) reads the same
       words as the full window with 8 and 9 weak bits against 4, and no
       unsettled bit, so its case is a listed miss.
   * - 16
     - The sign row could not fail, and flips were read at the inverter.
     - serious
     - Sign from the settled node after the product's own start (X held
       at VSS while VDDA is down, then enabled), with I0 from a 1 nS hold
       at VDD/2.
     - Sample bench, sign at every corner: 0 errors in both samples at
       all five corners, with I0 and the settled nodes of balanced cells
       solved with the simulator's ground at VDD/2 (design notes 1.37);
       tests/test_post.py holds a case whose node settles on the wrong
       side.
   * - 17
     - Row loads were copies of an older inverter.
     - serious
     - Every load in the readout and whole benches is a copy of the drawn
       devices, written by their generators; the row header is sized
       against them.
     - Readout bench at every corner: droop of VDDR 13 to 32 mV and of
       VDDRF 12 to 29 mV, gap 1.2 to 3.5 mV. With every input at VSS the
       gap is -9 to -13 mV (design notes 1.21, listed).
   * - 18
     - READY never seen at ss, 120 sign errors at fs, readout errors at
       ff.
     - serious
     - Traced: START repeated every second (design notes 1.12); an
       operating point that fell back to a transient, now refused by
       benches/phekey_post.py from the run's log; the readout errors
       belonged to the first cut's read path, replaced.
     - Whole bench at ss: READY at 2.505 s and 0 errors in both samples
       (design notes 1.29 to 1.31). Sample bench at fs: the operating
       point is refused on fallback; two sign errors from a short
       relaxation mended (design notes 1.27), and the last one, from
       rounding beside X, mended (design notes 1.37, 0 errors at fs).
       Readout bench at ff in CI.
   * - 19
     - The amplifier's operating point sat on its metastable point.
     - minor
     - Idle currents and states are taken from transients only.
     - Energy and whole benches.
   * - 20
     - VREF loads without cancellers, stale read-path note, tolerance
       quoted wrongly.
     - minor
     - The VREF loads are the replicas' real sampling gates; the read-path
       note is rewritten for revision 2; every cell deck sets gmin and
       abstol at 1e-19 (readout) or 1e-20 (the others).
     - doc/readpath.md; the decks.
   * - 21
     - Bitlines precharged to VDD through an NMOS pass gate decide every
       0 on the amplifier's offset at 1.62 V.
     - fatal
     - Both bitlines start at VSS, the pull-ups charge them for a
       self-timed pulse of 1.8 to 2.9 ns, and a PMOS-input StrongARM
       compares them.
     - Readout bench: 0 errors at every corner in both samples.
   * - 22
     - The kick of X spans 27 to 31 mV and a replica tied to VREF is not
       kicked.
     - serious
     - XR is sampled and released before the supplies rise, so it takes
       the same kick.
     - Readout bench (X set and released before its row supply rises).
   * - 23
     - A median of crossing times cannot be compared with a model.
     - serious
     - The settle bench prints the median time into the 10 % band about
       each cell's own equilibrium (median_ms).
     - Settle bench at tt: 137 and 140 ms; at ss with the resized divider
       4554 and 4561 ms (``signoff sim signoff/phekey.toml settle --corner
       ss``).
   * - 24
     - The energy table did not close.
     - serious
     - Gated leakage under 0.1 nA, supplies up for one cycle, inverter
       current 3.1 uA at VREF.
     - Energy bench at tt, window 3.2 ms: 0.707 and 0.664 pJ per bit
       (``signoff sim signoff/phekey.toml energy --corner tt``, design notes
       1.28); the CI run is in the README.
   * - 25
     - Shot noise of X is invisible to noiseless transients.
     - minor
     - Carried by the model and the error budget. The kit's leaker model
       gives thermal and flicker noise in .noise, not shot noise, so the
       shot noise is printed beside it as an estimate.
     - Model bench: 2.3 to 7.8 mV one sigma from .noise, 2.4 to 4.0 mV of
       shot noise estimated (phekey cell model, section 3).

4. Review of revision 2 as built
--------------------------------

Revision 2 was read as netlists, benches and records, and its CI run was
repeated on a clean clone. The findings are given in the next table, with
the runs that cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - 26
     - The flips row counts settled nodes against VREF, while the read path
       that delivers the bits misses its own block budgets, and no run read
       the 256-cell sample through the array.
     - serious
     - The sample read through the array at all seven points, outside CI,
       with each X held at its settled level for the read. The model
       predicts delivered flips from the read path's block figures.
     - ``make sample-read`` at sf, tt and fs, two samples each (phekey
       sample read; phekey error budget, section 1). Model bench at every
       corner.
   * - 27
     - The column's locked readout row named no corners, so its samples ran
       at tt alone.
     - minor
     - The locked row names all five corners, and the project's own row is
       removed.
     - ``signoff run signoff/column.toml``.
   * - 28
     - Settle stays far off, 474 to 795 ms at ss against 20 ms, and 47 and
       64 ms at best in three recorded attempts.
     - serious
     - None within revision 2. Both settle rows carry the three attempts as
       out of reach and stay printed with the best figure.
     - Settle rows in ``signoff run``; phekey error budget, section 4.
   * - 29
     - The passives crossings were said to be out of signoff's reach.
     - minor
     - runs/crossing.toml includes signoff/phekey.toml and adds the two
       corners whose res and cap lie opposite the devices.
     - ``make crossing-passives``: readout 0 errors at both, least margin
       50.8 mV; settle 1154 and 1248 ms at ss_low_rc (phekey read path,
       section 6.3).
   * - 30
     - The benches used 2.9 CPU hours against a budget of 2.5 before the
       model and the flow were added.
     - minor
     - The planted SAE fault is aimed at the new read-timing bench
       (95 CPU s at five corners) instead of rerunning the readout bench
       (about 1650 CPU s). The model bench takes 1.5 to 2 CPU minutes a run.
       The whole bench is unchanged, because no margin may move to cut it.
     - The CPU table that .ci/run prints.
   * - 31
     - While the macro is idle, SMP holds every XR at VREF while VDDA sits
       at VSS, so each replica's upper leaker conducts from VREF into VDDA.
     - serious
     - SMP = EN_ARRAY and not (EN_READ and READ), on VDD.
     - Idle bench at every corner, rows idle_vref_before and
       idle_vref_after: 73.3 uA from VREF at tt before the fix, 0.0002 nA
       after, at most 0.11 nA at the five corners (phekey design notes,
       1.38).
   * - 32
     - The settle benches release X from VSS with VDD long up. At power-up
       X starts far higher.
     - serious
     - None. The datasheet states the condition and the settle window rule.
     - No bench ramps VDD before enable.

Three earlier rows are covered by this work as well. Finding 9 (the model
uses the relaxation τ with V_A) and finding 23 (the median of the 10 % band)
are covered by the model bench: the model's median settle time is 253.0 and
253.5 ms against the transistors' 235.7 and 230.6 ms at tt (settle ratio
1.07 and 1.10, ``signoff sim signoff/phekey.toml model --corner tt``).
Finding 25 (the noise of X) is covered by the model's .noise run: 2.3 to
7.8 mV one sigma, which adds about 0.2 to 0.5 % of flips in the model
(phekey error budget, section 1).
