==================
KABLOC plan review
==================

1. Scope
========

The plan of KABLOC was reviewed twice before design work, by reading and
arithmetic alone. Each finding below was worked through a concrete case and
the plan was changed to remove it. No limit of the specification was eased.
The first closed loop on transistors and the plan as revised after it were
reviewed once more (LR and RP). The tables of section 2 list every finding
with the test or run that covers it, and say plainly where that test is not
written yet or comes with later work.

2. Findings
===========

The findings of the first review are numbered DR, those of the second SR.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-01
     - A plain copy of the starved current tunes the ILFD 14 to 28 times
       faster than the ring per volt, so a 1.25 % band residual moves the ILFD
       centre by 17 to 35 % and no lock point exists.
     - high
     - The ILFD tail is a trimmed fixed current plus a scaled copy of the
       vctrl-dependent current, tracking the ring at 0.7 to 1.3 times its
       fractional rate.
     - Row ``ilfd_tracking_ratio`` of the ``ilfd`` bench at every corner. The first
       cut read 0.23 to 0.53. With the fixed part copied from the ring's floor
       device it reads 0.82 (ss) to 1.15 (ff) in the block runs of the ILFD
       notes.
   * - DR-02
     - A 6-bit trim spans 1.65 to 1, less than the ILFD's spread over corners
       and reference, so calibration fails at the slow corner with 425 MHz.
     - high
     - 8-bit trim spanning at least 2.6 to 1 in steps of 0.8 % or less.
     - ``ilfd`` bench, ``trim_f_lo_ghz``, ``trim_f_hi_ghz``, ``trim_span`` and
       ``trim_step_max_pct`` at every corner, and row ``ilfd_trim_span``.
       The span is 2.36 to 1 at ss_0v665_125c, short of 2.6 to 1, although
       2.85 to 3.6 GHz is covered there. The row stays open in
       ``signoff/pending``. The logic bench's cold starts at 375 and 425 MHz
       lock on the parameters of every corner.
   * - DR-03
     - The loop gain left out the ILFD's Adler tracking pole, which takes 6 to
       8 degrees at an 8 % range and leaves 47 degrees of margin.
     - high
     - The loop gain carries the pole from the measured lock edges. C1/C2 = 32,
       fc 6.5 to 16 MHz, pole at 150 MHz or more.
     - ``ilfd`` bench ``tracking_pole_mhz``. The ``model`` bench's
       ``pm_deg`` carries the pole from the measured lock edges and the
       offset at the lock point, and ``tests/test_loopgain.py`` checks the
       loop equation against the nominal values of the plan.
   * - DR-04
     - With the ILFD tail on the ring's own vctrl, a vctrl sweep moves the
       ILFD centre with its input and the measured range is wrong by the ratio
       of the two rates.
     - medium
     - The bench feeds the ILFD tail from a second bias block held at the
       calibration voltage while the ring sweeps.
     - ``ilfd`` bench. The planted fault that weakens the injector is not
       written yet.
   * - DR-05
     - With the reference lost after lock, vctrl falls, the ring stops and the
       logic freezes with ``lock`` high. With no reference after reset,
       ``cal_fault`` never rises.
     - high
     - Ring floor current, divide-by-8 running from reset release, and a
       reference monitor in the ``fb_clk`` domain.
     - ``osc`` bench shows the floor current (band 31 at the bottom of the
       window oscillates). Logic cases ``ref_absent``, ``stuck_low_reset``,
       ``stuck_high_reset``, ``stuck_low_locked`` and ``stuck_high_locked``
       in Verilator and Icarus.
   * - DR-06
     - The count lock detector cannot see an unlocked ILFD, so the loop can
       lock the ILFD's own pulled oscillation with the ring 4 % off.
     - high
     - A divide-by-2 count with the pump stopped before ``lock`` rises, and
       ``clk_out`` checked at 16 times the reference in the loop bench.
     - ``loop`` bench ``locked`` includes the ``clk_out`` frequency and an
       exact count of its edges. Logic cases ``ilfd_slipping`` and
       ``ilfd_pushed_on_wake``, and the planted fault
       ``logic_lock_before_check``.
   * - DR-07
     - The offset after lock reached 4.6 %, beyond half of an 8 % range.
     - high
     - Retrim after the band search, AC-coupled injector, 16 % design range,
       3.3 % offset budget.
     - ``ilfd`` bench ``centre_shift_pct`` (under 0.6 % at every corner).
       The offset at the lock point of a band 3 % off and the model's
       cold-start cases are not written yet.
   * - DR-08
     - Standby during the band search kept a trial band, and wake used it.
     - high
     - Codes carry a valid bit, standby aborts calibration, relock times out
       into ``lol`` and a new calibration.
     - Logic cases ``standby_trim``, ``standby_band``, ``standby_retrim``
       and ``standby_check`` wake after 20 us into a fresh calibration, and
       ``relock`` keeps its codes.
   * - DR-09
     - Single-window decisions sent the trim search the wrong way about one
       time in five.
     - high
     - Each search ends by counting the chosen code and both neighbours.
     - Logic cases ``codes_*`` (tables placed on seven codes) and
       ``between_*`` (tables placed between two codes, at three reference
       phases), and the cold start at 425 MHz on the slow corner's
       parameters.
   * - DR-10
     - The first phase error of the loop bench lay anywhere from -56 to
       256 ps, so the model could not be compared.
     - medium
     - The pump-off lead-in of the loop run measures where ``fb_clk``
       lands, and ngspice delays the reference from it to give 100 plus or
       minus 5 ps; the bench checks the placement against its own fit
       (a separate pump-off pre-run until commit aadde1b).
     - ``loop`` bench prints ``phase_error0_ps`` and fails outside 95 to
       105 ps.
   * - DR-11
     - CI time did not close with a lock-range search per trim code and
       serial mismatch seeds.
     - high
     - One trim staircase, lock edges at the selected code only, parallel
       workers, a timed ledger.
     - The ledger in the README, each bench timed once at the typical corner.
   * - DR-12
     - A reference a little outside 375 to 425 MHz can still calibrate at
       some corners, so no check can flag every out-of-range reference.
     - medium
     - ``cal_fault`` is raised beyond the calibration's reach at the corner,
       and the datasheet states that reach.
     - Logic cases ``range_low_*`` and ``range_high_*`` at 233 and 812 MHz
       raise ``cal_fault`` at every corner. The logic bench prints the reach
       of each corner's parameter set.
   * - SR-01
     - After a wake or a drift the ILFD can free-run 6 % from half the ring.
       Its tail still follows vctrl, so the loop steers the free-running ILFD
       to eight times the reference and ``lock`` rises with ``clk_out`` 6 % off.
       The divide-by-2 check ran only in cold start.
     - high
     - The ring is counted through the divide-by-2 path, which does not pass
       through the ILFD, before every ``lock`` (wake included) and every few
       windows while locked. A mismatch clears ``lock``, sets ``lol`` and
       starts a calibration.
     - Logic cases ``ilfd_slipping`` (beat 12.6 to 15.7 MHz) and
       ``ilfd_pushed_on_wake``, in Verilator and Icarus.
   * - SR-02
     - Calibrated at -40 C and woken at 125 C with the retained codes, the ring
       needs 5 % more vctrl, which moves the ILFD 3.5 to 6.5 % unless its own
       temperature drift cancels it. The offset budget had no drift term.
     - high
     - Temperature and supply drift join the offset budget, and a bench
       calibrates at one extreme and locks at the other with the same codes.
     - Row ``ilfd_temperature_drift`` (``ilfd`` bench ``drift_in_lock``
       and ``drift_margin_pct_m40c``, ``_25c`` and ``_125c``): both codes
       kept, vctrl re-solved for 6.4 GHz at -40, 25 and 125 C. The case
       holds on the present ILFD and the row is open in ``signoff/pending``.
       Logic cases ``temp_kept_*``, ``temp_band_*``,
       ``temp_band_held_tt_0v70_25c`` and ``temp_ilfd_*`` at each parameter
       set, in Verilator and Icarus (``signoff sim``, commit 60d0430): a
       20 K change relocks on the kept codes in 0.133 to 0.387 us, and a
       kept band that cannot reach 6.4 GHz, or an ILFD moved out of its
       range, raises ``lol`` 0.40 us after the wake (2.64 us through the
       lock detector alone) and calibrates into new codes without claiming
       ``lock``. The limits of the kept codes in the model are in the logic
       notes, section 3.
   * - SR-03
     - A short first window that reads within one count of its target can
       send a binary search the wrong way, so that its end and neighbours miss
       the correct code and ``cal_fault`` rises on a good part.
     - high
     - A short window that reads within one count of its target is repeated
       over 128 cycles before the decision, within the 10 us budget.
     - Logic cases ``codes_*`` and ``between_*``, which place the correct
       code over the whole trim and band range and between codes.
   * - SR-04
     - With the ring 1.5 % short of the target at the end of its tuning, each
       128-cycle window reads 126 or 127, so ``lol`` never rises while the
       loop slips cycles.
     - high
     - The difference between the reference and feedback counts is
       accumulated over consecutive windows, and ``lock`` is refused or
       cleared when the total passes the synchroniser's uncertainty.
     - Logic case ``cycle_slips``, in which the loop slips cycles and
       ``lock`` must never be held.

3. Review of the first loop
===========================

The first closed transistor loop was reviewed by reading its netlists,
benches, measurement code and notes, with a few single-block runs. Its
findings are numbered LR, and those of the following review of the revised
plan RP. Findings that concern the ILFD's tail bias, the mismatch bench and
the crossings are taken up with the ILFD redesign, and their rows say so.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-01
     - ``locked`` asked only for a flat last 20 cycles and the output rate,
       so an open loop with a dead pump or a constant 1 ns error read
       locked.
     - high
     - Lock also needs the last error under 30 ps, a fall to at most half
       the initial error, a fitted slope under 0.15 ps a cycle, and exactly
       640 full-swing ``clk_out`` edges over the last 40 reference cycles.
     - ``measure.locked`` and ``measure.count_edges`` with pytest cases: a
       constant 600 ps error, 0.25 ps a cycle of drift and 641 edges read
       unlocked, and each bound is tested on both sides.
   * - LR-02
     - A 10 mV offset on the weak-inversion ILFD master moves code 0 beyond
       3.2 GHz at the fast corner, so no code serves 400 MHz.
     - high
     - Tails and trim in moderate or strong inversion with a linear
       segmented DAC.
     - The ``mismatch`` bench (eight seeds at tt_0v70_25c) runs in CI; on
       the present ILFD several seeds find no trim code for 3.2 GHz, so
       both mismatch rows are open (see the mismatch note for the run).
       The redesign with a resistor-ratio trim is recorded in the ILFD
       notes (branch ``i7-ilfd``, not merged): all eight seeds trimmed
       within 0.19 % of 3.2 GHz there.
   * - LR-03
     - The trim's step is fixed in volts while nkT/q grows, so lock is lost
       after about 36 K of drift in lock.
     - high
     - Tail reference and trim follow the ring's own bias.
     - Row ``ilfd_temperature_drift``: the ``ilfd`` bench keeps both codes,
       re-solves vctrl inside the control window for 6.4 GHz at -40, 25 and
       125 C, locks the ILFD to the ring at each and prints the margin. On
       the present ILFD it fails at tt_0v70_25c (unlocked at 125 C, 39.6 %
       off) and at ss_0v665_125c (commits 565dc60 and 3b82549), and it is
       open in ``signoff/pending``. Attempt 4 of the redesign (branch
       ``i7-ilfd``, fd2ba87) stayed in lock at all three temperatures at
       tt_0v70_25c with doubled wires but is not merged.
   * - LR-04
     - In standby ``vctrl`` floats, C2 charges to 0.62 V, and the hold
       switch then leaks C1 61 mV off in 20 us at the slow corner.
     - high
     - A guard amplifier holds the switch's ``vctrl`` side at V(C1) in
       standby and carries the pump's leakage through R1, and the preset
       legs are stacked.
     - ``pump`` bench ``droop_mv``: 20 us of standby with ``vctrl``
       floating, -0.10, +0.07 and -0.16 mV at tt, ss and ff. The ``model``
       bench measures its own droop the same way for the model.
   * - LR-05
     - The pump's bias settled about 100 ns after the supply ramp, but the
       loop bench enabled the pump at 42 ns, so the error grew from 100 to
       152 ps.
     - high
     - The loop bench holds the pump bias at its operating point until
       20.5 ns and fails if it moves over 1 mV in the 10 ns before enable.
     - ``loop`` bench ``vbp_settled``, ``kick_mv`` and ``error_growth_ps``;
       ``pump`` bench ``vbp_settle_ns`` (97, 119 and 70 ns).
   * - LR-06
     - At the slow corner with doubled wires the ILFD output no longer
       switches the converter.
     - medium
     - Converter with margin over the ILFD's swing at every corner.
     - The ``ilfd`` bench at ``wire_scale = 2`` at every corner. On the
       present converter ss_0v665_125c still gives no range
       (``wire_load_study`` in ``signoff/pending``). The AC-coupled
       self-biased converter of the redesign (branch ``i7-ilfd``) switched
       ``fb_clk`` rail to rail there but is not merged.
   * - LR-07
     - The loop bench chose the pump code from the measured Kvco.
     - medium
     - The pump table is in the logic, and benches take the code from the
       model's cold start with the real logic.
     - ``model`` bench ``band_code`` and ``icp_code``; the ``loop`` bench
       uses the codes of the same run.
   * - LR-08
     - Measurement code inside benches had no tests, and some bench inputs
       had no source impedance.
     - medium
     - Measurements moved into ``measure.py``, ``settle.py``, ``fit.py``,
       ``blocks.py`` and ``loopgain.py`` with tests at both sides of each
       tolerance.
     - pytest. The pump bench drives its static pins through 500 Ohm
       since the commit after a87ef65; its ``make pump`` runs at the three
       corners on 2026-12-22 gave the same droop and ``vbp`` as before to
       four digits.
   * - LR-09
     - A whole CI run took 184 CPU minutes before the model, the logic and
       the other new benches.
     - high
     - One 2 ps step for probes and loop, a sparse trim staircase, swept
       lock edges, shorter divider searches, and a CPU ledger.
     - The README's ledger of a whole ``.ci/run``, summed from each ngspice
       run's own CPU time. The clean-clone run of a7ad80b, held to two
       cores as a 2-core CI runs it, took 169.8 CPU minutes and 98.2
       minutes of wall time, and that of a628c12 175.8 and 99.7, within
       the budget by 4 to 10 CPU minutes; a run of a21092a on eight cores
       took 188.5, so the finding stays open (``ci_cpu_budget``); the
       earlier eight-core runs of
       9a9e710 and ddc48ab had read 353 and 389 CPU minutes for the same
       decks. Attempt 4 halved the model bench (21.8 CPU minutes for its
       six runs against 40.2), but the eight-core run of 82b2c1c, which
       adds the ``mismatch`` bench, the jitter budget and the divider rows,
       took 187.6 CPU minutes, so the finding stays open (the four attempts
       are in the note on CI time).
   * - LR-10
     - At the fast, hot, low-supply crossing no trim code reaches 3.2 GHz
       and the converter stops.
     - high
     - The same redesign as LR-02 and LR-06.
     - ``make crossings`` runs the ``ilfd`` bench at this crossing. On the
       present ILFD it still stops there: the outputs swing 0.57 to 0.64 V
       and ``fb_clk`` never completes a cycle, as also at slow transistors
       with fast passives (see the crossings note for the run).
   * - LR-11
     - At slow process and -40 C the ``osc`` bench found no operating point
       and the ``ilfd`` bench's window was too short.
     - medium
     - Benches start so that every crossing converges and size their
       windows in periods. The ``osc`` bench starts its stopped-ring run
       from ``uic`` with the bias rails at their parked levels, the
       ``divider`` bench starts every run from ``uic`` with each divider in
       its reset state, every transient of the ``ilfd`` bench starts from
       ``uic`` under a held supply with its enables ramped, its lock checks
       and pole fits are sized in output periods, and every run's end time
       is checked.
     - ``make crossings`` (see the crossings note for its run): ``osc`` and
       ``divider`` give every figure and meet their rows at all four
       crossings, and ``ilfd`` gives every figure at slow and cold (range
       29.4 %, 25.0 % with doubled wires, commit 3b82549). The ``pump``
       bench's DC sweep still finds no operating point at slow and cold.
   * - RP-01
     - With only the fixed part trimmed, the tracking ratio falls with the
       code, and the offset budget had no drift term.
     - high
     - The trim scales the sum of both tail parts; design range at least
       14.4 %.
     - The ``ilfd`` bench keeps the codes found at vdd/2, moves the ring's
       and the ILFD's vctrl together to 0.20 and 0.50 V, and prints lock
       and the tracking pole (rows ``ilfd_window_low_lock``,
       ``ilfd_window_high_lock``, ``ilfd_window_low_pole`` and
       ``ilfd_window_high_pole``, at least 150 MHz), and the tracking ratio
       at the sparse codes bracketing 2.85 and 3.6 GHz (rows
       ``ilfd_tracking_ratio_trim_low`` and ``_trim_high``). On the present
       ILFD the poles read 858 and 1029 MHz at tt_0v70_25c and 519 and
       685 MHz at ss_0v665_125c, and the tracking ratios 1.13 and 0.90 at
       tt, 0.87 and 0.74 at ss (commits 565dc60 and 3b82549). The redesign
       that scales the sum is recorded in the ILFD notes.
   * - RP-02
     - A binary DAC with 10 mV offsets leaves a gap of about 3 % at
       mid-code.
     - high
     - Redundant weights, thermometer-coded upper bits or a resistor
       division.
     - The ``mismatch`` bench prints the largest step of the chosen code
       plus and minus 16 at each seed. On the present binary DAC every
       seed's staircase falls at a carry (up to 34.6 % at 127 to 128). On
       the resistor-ratio trim of the redesign (branch ``i7-ilfd``, run of
       2eb60d9) every staircase was monotonic and the largest step of eight
       seeds was 0.67 %; not merged.
   * - RP-03
     - A slipping ILFD steered to an average of 128 counts passes a single
       window, and a pump-off check on wake undoes the relock.
     - high
     - Free-running counts of the check path and the ILFD path at the same
       reference edges, accumulated over eight windows with the loop
       closed; the pump is never stopped once the phase has settled.
     - Logic case ``ilfd_slipping`` (beat 12.6 to 15.7 MHz) and the relock
       case with the check running. The check is certain only for a beat
       above f_ref/42.7 (listed in ``signoff/pending``). The ``loop``
       bench counts 640 ``clk_out`` edges.
   * - RP-04
     - A reference lost in standby, absent at reset or lost while locked
       went unseen, because the monitor's clock stopped and the flags were
       registers of the reference domain.
     - medium
     - The monitor runs on ``fb_clk``, which runs in every state but
       standby and starts on wake without a reference edge, and forces the
       outputs asynchronously with a synchronised release.
     - Logic cases ``ref_absent`` and ``stuck_low`` and ``stuck_high`` at
       reset, in standby and while locked.
   * - RP-05
     - The two-run fallback's ten transistor cycles cannot give a spur over
       40, and the full trim staircase costs too much in CI.
     - medium
     - A sparse staircase in CI and the full one as a recorded make target.
     - ``make staircase``; the ``ilfd`` bench's sparse staircase (16 codes
       and the chosen code plus and minus 3).

4. Review of the logic, the model and the divider's corners
===========================================================

The landings of the logic, the real-number model, the jitter budget, the
mismatch bench and the crossings were reviewed once more, with a whole
sign-off run, short block runs, altered copies of the RTL and a reading of
the benches and notes. Its findings are numbered RV, and those of the
following reading of the revised plan RP2. Each row gives the planned change that
takes the finding or the test that now covers it. The logic release made
the logic truthful in lock and cut the CI time, the datasheet release takes
the datasheet and the benches that report only what was run, and the ILFD
rebuild rebuilds the ILFD. Three findings (RV-07, RV-08 and RP2-02) belong
to no planned change yet, so they are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Change, test or run
   * - RV-01
     - The ILFD check cleared its total at each check and ran 8 windows in
       16, so a beat under about f_ref/43 went unseen and ``lock`` stayed
       high for 44 us over an ILFD just beyond its lock edge.
     - high
     - The check runs on while locked, and its total is never cleared in
       lock.
     - Logic release. The logic bench's ``slow_beat_low_*`` and
       ``slow_beat_high_*`` cases (Start-up, calibration and standby logic,
       section 5) in both simulators at every parameter set, and the
       planted fault ``logic_check_miss_kept``, which fails
       ``logic_bench``.
   * - RV-02
     - The logic bench could not fail on the in-lock loss paths, and the
       cold-start check accepted 15 us against the 10 us row.
     - high
     - In-lock cases for a drifting ILFD and a slipping loop, a planted
       fault that keeps ``lock`` through a check miss, and the cold start
       held to 10 us.
     - Logic release. The logic bench's ``slow_beat_*``,
       ``slip_in_lock_*`` and ``cold_*`` cases, the last held to 10 us, and
       the planted faults ``logic_check_miss_kept`` and
       ``logic_lock_before_check``, which fail ``logic_bench``. The cold
       start by count meets 10 us with four lock windows (9.555 us at
       375 MHz) but not with the sequencer's last accepted window (10.92 us),
       which stays in ``signoff/pending``.
   * - RV-03
     - The lock detector restarted its total at every failing window and
       took two bounded windows, so a kept band just beyond its reach
       claimed ``lock`` for about 320 ns.
     - medium
     - ``lock`` needs more consecutive bounded windows than the check, with
       the total kept over them.
     - Logic release. The logic bench's ``wake_short_042_*`` and
       ``wake_short_086_*`` cases, in which ``lock`` must never rise on the
       kept codes.
   * - RV-04
     - The ILFD is still the weak-inversion binary-DAC design, and five of
       eight mismatch seeds have no trim code for 3.2 GHz.
     - high
     - Tail, trim, injector and converter rebuilt on the main branch.
     - ILFD rebuild. Listed in ``signoff/pending`` as
       ``ilfd_lock_range_mismatch``.
   * - RV-05
     - The ILFD's drift over temperature comes from its stage swing, set by
       the load thresholds, not from its tail current.
     - high
     - A swing servo from a replica half-stage.
     - ILFD rebuild. Listed in ``signoff/pending`` as
       ``ilfd_temperature_drift``.
   * - RV-06
     - The converter has no common-mode margin and stops at ss with doubled
       wires and at the fast, hot, low-supply crossing.
     - high
     - An AC-coupled converter with a self-biased inverter and a latch.
     - ILFD rebuild. Listed in ``signoff/pending`` as ``wire_load_study`` and
       ``crossings``.
   * - RV-07
     - The ring's supply pushing is 1.45 times its Kvco at tt, and no bench
       applies supply noise.
     - high
     - Pushing cut to under half of Kvco, reported by the ``osc`` bench
       with the spur of a stated ripple.
     - No planned change yet. Listed in ``signoff/pending`` as
       ``review_rv07_supply_pushing``.
   * - RV-08
     - The jitter margin is 0.13 ps at ss, and 5.56 ps with doubled wires,
       while the core uses 1.2 of its 14 mW.
     - medium
     - Current spent in the ring and bias for the stretch row at every
       corner and with doubled wires.
     - No planned change yet. Listed in ``signoff/pending`` as
       ``review_rv08_jitter_margin``.
   * - RV-09
     - The pump bench's missing operating point at slow and cold is a bench
       fault, and the pump's replica amplifier starves at low vctrl.
     - medium
     - One pump a deck, and a replica amplifier that keeps its current down
       to 0.15 V.
     - Datasheet release (bench part). Listed in ``signoff/pending`` as
       ``crossings``.
   * - RV-10
     - The loop's static offset at ss (-18.4 ps) is larger than the pump
       leakage explains.
     - medium
     - The pump's net charge a cycle measured at the lock point and its
       cause removed.
     - Datasheet release.
   * - RV-11
     - A failed measurement can become a design result in the ``ilfd`` and
       ``mismatch`` benches.
     - high
     - A reading that cannot be made raises.
     - Datasheet release.
   * - RV-12
     - Documents cite commits that are not in the repository, and some
       statements outlived the runs they describe.
     - high
     - Only what is on the main branch is cited, and a test checks every
       cited commit.
     - Datasheet release.
   * - RV-13
     - Figures typed into the logic bench from older runs, and environment
       switches that change gated figures.
     - medium
     - Generated with the parameter sets from one named run, and the
       switches refused under ``signoff run``.
     - Datasheet release.
   * - RV-14
     - The model types its pump headroom, fits the pump at one code and
       extends the ring table beyond the measured window.
     - medium
     - Fit from the table's codes and assert vctrl inside the window.
     - Datasheet release. Listed in ``signoff/pending`` as
       ``model_ring_above_window``.
   * - RV-15
     - The retrim aimed at a whole-number count, a 0.78 % step, so the trim
       could land two codes from the best.
     - low
     - The chosen band counted over more cycles, with the retrim aiming at
       half a count.
     - Logic release. A 256-cycle band count, and the logic bench's
       ``cold_*`` cases, which require the trim within one code of the best
       code in the model's own tables at 375, 400 and 425 MHz on each set.
   * - RV-16
     - ``waking`` combined the raw ``standby`` pin with a register ahead of
       its synchroniser, and the wake timeout could never fire first.
     - low
     - The pin synchronised alone, and the timeout given a case or removed.
     - Logic release. ``standby`` is synchronised alone and the wake
       timeout is removed (Start-up, calibration and standby logic,
       section 4). The ``standby_*`` and ``wake_short_*`` cases run the
       wake.
   * - RV-17
     - The ``model`` and ``loop`` benches read the same band's Kvco
       differently in one run, from their own decks.
     - medium
     - One ring and ILFD measurement code, which every bench runs on decks
       of its own, since benches share no results (RT-01).
     - ILFD rebuild. The ``model`` bench reads the ILFD's lock width and
       shift through ``beat.lock_edges``, as the ``ilfd`` bench does, with
       its own runs sized for a few percent; its ring table and staircase
       are its own decks.
   * - RV-18
     - CI time depended on the machine more than the budget allowed, so a
       2-core machine of the slower kind would pass CI's 120 minutes.
     - high
     - A whole ``.ci/run`` within 120 CPU minutes in the session's
       clean-clone run, with the cuts recorded.
     - Logic release. Attempts 6 and 7 of the note on CI time: the clean-clone
       runs of commits 0e559dc and a7f6482 took 110.0 and 101.0 CPU
       minutes on all eight cores. With the logic's flow added, attempt 9
       (flow release): the clean-clone run of commit f56e9e6 took 105.2,
       with the ledger in the README, section 2.7.

5. Review of the plan revised after the logic and model
=======================================================

The plan as revised after section 4 was read once more by working cases
through it by arithmetic. Its findings are numbered RP2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix in the plan
     - Change, test or run
   * - RP2-01
     - A total built from windows that each start and stop through their
       own synchronisers gathers an error every window, so ``lol`` would
       rise in ordinary lock.
     - high
     - Totals from free-running Gray-coded counters, each sampled once at
       each boundary, the fb-domain capture on the falling edge, and
       saturating totals.
     - Logic release. The logic bench's ``offset_lock_*`` cases: 200 us
       of lock with the static offset set in turn to +18, -18, +1 and -1 ps,
       in which ``lol`` must never rise.
   * - RP2-02
     - A starved current held constant against the supply pushes the ring
       at about -f/vdd.
     - high
     - The starved current rises in proportion to vdd, or the ring runs
       from a regulated supply.
     - No planned change yet. Listed in ``signoff/pending`` with RV-07 as
       ``review_rv07_supply_pushing``.
   * - RP2-03
     - At an injection efficiency of 0.15 the range falls under the design
       range, and the swing ratio is too small at 0.665 V and 125 C.
     - high
     - Efficiency near 0.2, swing at least 0.55 vdd, design range 14.8 %.
     - ILFD rebuild. Listed in ``signoff/pending`` as ``ilfd_swing_ratio``.
   * - RP2-04
     - An 8-bit linear trim cannot give a span of 2.6 and a step of 0.8 %
       together.
     - high
     - A 9-bit trim with a ratio near 3.
     - ILFD rebuild. Listed in ``signoff/pending`` as ``ilfd_trim_span``.
   * - RP2-05
     - A model that asserts vctrl inside the window while the pump runs
       would stop the lost-reference case before ``lol``.
     - medium
     - Ring and pump measured to both rails, and the assertion held only
       while ``lock`` is high and where model figures are read.
     - Datasheet release.

6. Review of the truthful logic and the flow
============================================

The logic release and the flow release were reviewed once, with a whole
sign-off run on a clean clone, the transistor loop's waveforms, the logic
driven with added stimulus and altered copies of the RTL, and one flow run
with extra timing queries. Its findings are numbered RT.

.. list-table::
   :header-rows: 1
   :widths: 6 34 6 28 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Change, test or run
   * - RT-01
     - Benches shared results through a store of finished decks, and the
       ``model`` bench ran the ``ilfd`` bench's decks so that a sign-off run
       ran them once for both.
     - high
     - The store removed. Each bench runs its own decks in its own folder,
       and the ``model`` bench reads the ILFD's lock width and shift with
       beat runs of its own, sized for a few percent.
     - Release of benches that share nothing. pytest (``tests/test_spice.py``):
       the runner writes only inside its folder, and the same deck run
       three times runs ngspice three times. The ledger of the clean-clone
       run of 6376870 is in the note on CI time, section 2: 156.3 CPU
       minutes without the store, past the 120 of the budget, which stays
       open as ``ci_time`` in ``signoff/pending``.
   * - RT-02
     - With doubled wires, random jitter at ``ss_0v665_125c`` reads 5.56 ps
       against the 5 ps row (model, estimated).
     - high
     - Current spent in the ring and its bias, with the bank scaled, for
       5 ps with margin and the 4 ps stretch row at doubled wires.
     - Ring and bias release. Listed in ``signoff/pending`` as
       ``review_rv08_jitter_margin``.
   * - RT-03
     - The worst cold start by count was 4103 reference cycles, 10.94 us
       at 375 MHz, because a lock was accepted in the eighth lock window.
     - high
     - A cold start accepts lock in its fourth lock window only, the first
       trim counts no candidates, and the retrim is a binary search over
       32 codes either side with its neighbour counts. The trim width is a
       parameter of the logic.
     - Release of benches that share nothing. Row ``logic_coldstart_count``
       (``logic.coldstart_count_us``, at most 10 us) from the state trace
       of the slowest 9-bit cold start. By count the worst case takes 3572
       cycles (9.525 us) at 8 bits and 3643 cycles (9.715 us) at 9 bits.
   * - RT-04
     - The logic bench could not fail on the bounds of the totals in lock.
     - medium
     - Cases that drive the lock detector and the ILFD check with exact
       count sequences at each bound and one count past it.
     - Release of benches that share nothing. The ``count_*`` cases and
       ``count_slow_beat`` of the logic bench, and the fault
       ``logic_lock_total_bound``, which fails ``logic_bench``.
   * - RT-05
     - A standby request in the cycle of a reference loss took priority, so
       ``lol`` stayed low and the codes stayed valid.
     - medium
     - The loss decision sets ``lol`` and clears ``codes_valid`` in the
       cycle that ends the lock, before any standby is taken.
     - Release of benches that share nothing. Logic case ``loss_at_standby``.
   * - RT-06
     - Outputs into the analog core and the flags combined the fb-domain
       alarm or the raw ``standby`` pin with reference-domain registers, so
       any of them could glitch.
     - medium
     - Every output and flag is a register of the reference domain. The
       alarm and the wake request act only on their asynchronous set or
       clear.
     - Release of benches that share nothing. Row
       ``flow_unregistered_outputs`` of the ``flow`` bench, read from the
       synthesised and routed netlists, with a known-answer case in
       ``tests/test_flow.py``.
   * - RT-07
     - The flow's clock coverage compared the constraints with the rates
       file they are built from, which is frozen at an earlier run.
     - medium
     - The ``osc`` and ``ilfd`` benches at ``ff_0v735_m40c`` compare the
       rates file with the ring's and the ILFD's measured top.
     - Release of benches that share nothing. Rows ``ring_rate_coverage``
       and ``ilfd_rate_coverage``, at least 1.
   * - RT-08
     - The flow judged no slew, capacitance or fanout violator, set no
       clock uncertainty and ignored its own warnings of unrepaired timing.
     - medium
     - Each violator count and each warning count is a figure held at 0,
       and the setup uncertainty comes from the reference's and the ring's
       jitter.
     - Release of benches that share nothing. Rows
       ``flow_slew_violations``, ``flow_capacitance_violations``,
       ``flow_fanout_violations``, ``flow_unrepaired_setup`` and
       ``flow_unrepaired_hold``, with parser cases in ``tests/test_flow.py``.
   * - RT-09
     - No DRC of the final layout is run, and the logic is timed only at
       the kit's SS 100 C and FF 0 C libraries.
     - low
     - One ``make drc`` run recorded outside CI, and the corner limitation
       stated.
     - Datasheet release.
   * - RT-10
     - ``lock`` rises 1.35 us after every wake although the phase settles
       in 0.18 to 0.31 us, and an ILFD just past its edge keeps ``lock`` for
       about 12 beat periods.
     - low
     - The time of ``lock`` after a wake and the time to ``lol`` against
       the beat stated.
     - Times to ``lol`` against the beat are in the logic notes, section 3.
       The datasheet release states both.
   * - RT-11
     - A reference at 350, 370, 430 or 450 MHz calibrates and locks with no
       ``cal_fault``, since it lies within the calibration's reach.
     - low
     - The reach at each corner, and what ``cal_fault`` does and does not
       flag, stated.
     - The README's port table and section 2.3, from the reach that the
       logic bench prints.
   * - RT-12
     - No divide-by-8 clock at the trim codes for 375 to 425 MHz at
       ss_0v665_125c and 125 C, so cold starts ended in ``cal_fault``.
     - high
     - AC-coupled converter, lvt ILFD loads, lower and wider trim.
     - The ``ilfd`` bench's chain rows.
