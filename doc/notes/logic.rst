=======================================
Start-up, calibration and standby logic
=======================================

1. Design
=========

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with
``kabloc_ctrl`` at the top. It runs on ``ref_clk`` except for the two
free-running counters, which run on the falling edges of ``fb_clk`` and
``chk_clk``, and the reference monitor, which runs on ``fb_clk``. Every
register has an asynchronous active-low reset, and the reference domain leaves
reset through a synchroniser. Outputs hold their reset values until it has.
Every pin into the logic (``standby``, and ``rst_n`` through its reset
synchronisers) is synchronised alone.

The modules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Module
     - Clock
     - Function
   * - ``kabloc_ctrl``
     - all
     - top; applies the monitor's forcing and the wake pin to the outputs
   * - ``sequencer``
     - ``ref_clk``
     - cold start, standby, wake and recalibration
   * - ``code_search``
     - ``ref_clk``
     - binary steps with scaled targets down to bit 1, run-on of near
       windows, then three candidates
   * - ``count_window``
     - ``ref_clk``
     - window timing and the samples of both counts at its boundaries
   * - ``gray_counter``
     - counted clock, falling edge
     - free-running 10-bit count of ``fb_clk`` or ``chk_clk``, registered as
       Gray code
   * - ``gray_sync``
     - ``ref_clk``
     - two-flop synchroniser on each Gray bit, then a registered binary count
   * - ``lock_detector``
     - ``ref_clk``
     - reference minus feedback counts, kept over the lock windows
   * - ``ilfd_check``
     - ``ref_clk``
     - ``chk_clk`` minus ``fb_clk`` counts, kept over the lock windows
   * - ``ref_monitor``
     - ``fb_clk``
     - reference loss after 16 ``fb_clk`` cycles without a change of the
       synchronised reference square wave
   * - ``code_registers``
     - ``ref_clk``
     - band and trim codes and ``codes_valid``
   * - ``pump_table``
     - none
     - pump code from the band code
   * - ``sync_bit``, ``reset_sync``
     - any
     - two-flop synchroniser, and reset with synchronised release

A window is the difference of two samples of each free-running count, taken
at reference edges. Back-to-back windows share their boundary sample, so a
total over any number of windows is the last sample minus the first and
carries only the uncertainty of those two samples. The counted domains run on
the falling edge, half a period away from the rising edges that the loop
aligns with ``ref_clk``, so in lock the feedback count is sampled far from
its own transitions. Totals are 11 bits signed and saturate at -1024 and
+1023, because a stopped path moves 128 counts a window.

The Gray buses (``gray_fb`` and ``gray_chk`` in ``kabloc_ctrl``) need one
constraint in the flow. The skew across each 10-bit bus, from the counter's
register to the first flop of ``gray_sync``, must stay under one period of
the counted clock, so that a sample never mixes two counts. At the fast
corner ``fb_clk`` can run at 1186 MHz (trim 255 on the free-running ILFD) and
``chk_clk`` at 825 MHz (band 0 at the top rail through the divide-by-2), so
the flow holds each bus to one period of its counted clock at those rates
with a 10 % margin, 766 ps and 1102 ps (``doc/notes/flow.rst``, section 2).

2. Cold start
=============

The cold start follows the steps below. Each window is preceded by 4 settling
cycles, in which the code reaches the core and the synchronisers have passed
the new count, and 3 cycles of handshake between the search and the window.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Step
     - Controls
     - Windows
   * - Trim
     - ``preset``, ring stopped, ILFD running, ``div2_sel`` = 0
     - 8-bit search for 64 counts in 64 cycles: steps of 128 and 64 codes on
       16 cycles, 32 on 32, 16 to 2 on 64, then three candidates on 64
   * - Band
     - ring running, ``div2_sel`` = 1, ``div2_en`` = 1
     - 5-bit search for 64 counts, band 0 fastest: steps of 16 and 8 on 16
       cycles, 4 on 32, 2 on 64, then three candidates on 64
   * - Band count
     - as the band step
     - the chosen band over 256 cycles
   * - Retrim
     - ring stopped
     - 16 codes towards the band's count over 256 cycles: steps of 8 codes on
       128 cycles, 4 and 2 on 256, then three candidates on 256
   * - Align
     - ring running, check path running, ``div_run`` low
     - 8 cycles
   * - Lock
     - ``pump_en``, ``div_run`` released on a reference edge
     - back-to-back 128-cycle windows, ``lock`` after four (section 3)

The binary steps end at bit 1. The last code on the kept side of the target
is then the code reached or the one above, so the candidates are that code
and the two above it, each counted over the full window unless a step has
already counted it, and the count nearest the target is kept. A short window
that reads within one count of its scaled target runs on until it has counted
the search's full window from its own start, and the bit is decided on that
count.

The chosen band is counted over 256 cycles, so the retrim aims at half a count
of a 128-cycle window (0.39 %), and the retrim's own counts are taken over 256
cycles as well. The retrim spans 16 codes from 4 below the first trim when the
band counts 256 or more, or from 11 below it otherwise, since the first trim
is read to about four codes. A first trim count outside 63 to 65, a band
count outside 244 to 268, or a retrim count more than 3 from the band's count
raises ``cal_fault``.

The count assumes that every short window runs on and every candidate is
counted anew, and that the loop locks in the lock detector's first four
windows. ``tools/kabloc/svmodel.py`` (``cold_start_cycles``) derives it from
the constants of the RTL itself, and the logic bench prints it and fails if
it passes the 10 us row. Its parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Part
     - Cycles
     - Windows
   * - Reset release and boot
     - 7
     -
   * - Trim
     - 710
     - ten of 64 cycles
   * - Band
     - 497
     - seven of 64 cycles
   * - Band count
     - 263
     - one of 256 cycles
   * - Retrim
     - 1578
     - six of 256 cycles
   * - Align
     - 9
     -
   * - Lock
     - 519
     - four of 128 cycles
   * - Total
     - 3583
     - 9.555 us at 375 MHz

That count meets the 10 us row at 375 MHz. The sequencer still accepts a
lock in its eighth window (``LOCK_WINDOWS``), because a window that is not
good restarts the detector's run of four. A loop whose first four lock
windows are not good can therefore take 512 cycles more, 4095 cycles or
10.92 us at 375 MHz, which is past the row. The logic bench prints that
count too, and it stays in ``signoff/pending`` (``cold_start_late_lock``).
The logic bench's cold starts took 5.92 to 7.09 us from reset release, and
every trim landed within one code of the best code of the parameter set's
own tables for the band that the search chose (section 5).

3. Lock and loss of lock
========================

From the end of the alignment the windows run back to back, 128 cycles each,
for as long as the loop runs. The pump is never stopped once they have
started, and the check path (the divide-by-2 and the second divide-by-8)
runs from the alignment to the loss of lock or standby. Both totals below
start at zero with the first lock window and are never cleared until the
windows stop. The rules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Rule
     - Lock detector
     - ILFD check
   * - Count a window
     - 128 minus the ``fb_clk`` count
     - ``chk_clk`` count minus ``fb_clk`` count
   * - Good window
     - within one count
     -
   * - Bound of the total
     - one count
     - one count
   * - Passed
     - four consecutive good windows, total within its bound
     - three windows, total within its bound
   * - Total beyond its bound
     - ``slip``, at once
     - ``miss``, held until the windows stop

``lock`` rises when the lock detector has passed and the check has passed,
which in practice happens on the fourth window. When the lock detector has
passed but the check has missed, or after eight windows without lock, or at
once on a ``slip``, ``lock`` is refused, ``lol`` rises and the part
calibrates again. In lock, a ``slip`` or a ``miss`` clears ``lock`` at the
next window boundary, sets ``lol`` and starts a calibration.

In lock the loop holds each ``fb_clk`` falling edge half a reference period
from the rising edge of ``ref_clk``, so the feedback samples are exact and the
lock detector's total stays at zero. A phase excursion under half a period
moves no count, and only a slip of more than about 1.5 periods passes the
bound. The check path's edges can fall anywhere against ``ref_clk``, and its
samples may read one count either way, so its bound is one count. A locked
ILFD holds the check's total within that bound for any time in lock, and an
ILFD that beats at ``f_beat`` at its output moves the total by ``f_beat / 8``
counts a second at the divide-by-8. The total passes its bound once it has
moved two counts, or three when the synchroniser reads against it, so
``lol`` rises within

``t_lol = 24 / f_beat + 256 / f_ref``

of the start of a slip at any beat, where the second term covers the window
in progress and the boundary that reads it. At 400 MHz a beat of 1 MHz is
seen within 24.6 us.

4. Standby, wake and faults
===========================

Standby drops ``pump_en`` first, raises ``hold`` two cycles later, and stops
the ring, ILFD, divide-by-8 and check path two cycles after that. Standby
before a calibration has reached ``lock`` leaves ``codes_valid`` low, so the
next wake calibrates afresh. The ``standby`` pin reaches the sequencer through
its own synchroniser. On wake the pin itself releases ``hold`` and starts the
ILFD, ``div_run`` and, with valid codes, the ring, without a reference edge,
so that the monitor's clock runs. This path drives those enables only, never
a register. After 16 reference cycles ``div_run`` is pulsed low and released
on a reference edge with the pump, and the lock windows run as in section 3.
A wake that has not locked after eight windows sets ``lol`` and calibrates
again.

The monitor's wake time-out was removed. It counted 4095 ``fb_clk`` cycles of
a wake without lock, but it could never fire first: with a reference present
the sequencer's own limit of eight windows (about 2.6 us) ends the wake, and
with the reference absent the loss flag rises after 16 ``fb_clk`` cycles. A
time-out could only act where the reference toggled often enough to hold off
the loss flag while the sequencer stood still, and no state of the sequencer
does that.

A wake after a change of temperature relocks on the kept codes while the kept
band still reaches 6.4 GHz inside the 0.20 to 0.50 V window and the ILFD stays
inside its locking range. Otherwise the ILFD check or the lock detector
refuses ``lock``, ``lol`` rises and the part calibrates again, which costs a
cold start. The ring's reach comes from its measured temperature behaviour:
the kept band at the other end of the temperature range, at equal ``vctrl``,
runs 0.934 times its rate at tt_0v70_25c (125 C), 1.134 times at
ss_0v665_125c (-40 C) and 0.871 times at ff_0v735_m40c (125 C), read from the
``ilfd`` bench's drift and ring-rate runs (schematic) of the clean-clone
sign-off run of commit a628c12 on 2026-12-22, and taken as log-linear in
temperature. The ILFD's own drift was read only at tt_0v70_25c, where it runs
1.302 times faster at 125 C than at 25 C with its code and ``vctrl`` kept, and
the model applies that rate at every corner. The relock limits in the table
below come from wakes of the model with both factors applied, at moves in
steps of 5 K around each limit (``benches/logic.py --sweep``, Icarus, on
2026-12-23, on the first tree of this change; section 5 names the trees).
The relock times quoted are the longest at the moves that were run.

.. list-table::
   :header-rows: 1
   :widths: 19 13 22 23 23

   * - Parameter set
     - Calibrated
     - Kept band reaches 6.4 GHz
     - Relock on the kept codes
     - Relock within 0.4 us
   * - tt_0v70_25c
     - 25 C
     - -40 to 125 C
     - -10 to 70 C
     - -10 to 70 C (0.282 us at -10 C)
   * - ss_0v665_125c
     - 125 C
     - 15 to 125 C
     - 100 to 125 C
     - 105 to 125 C (0.387 us at 105 C)
   * - ff_0v735_m40c
     - -40 C
     - -40 to 22 C
     - -40 to 15 C
     - -40 to 15 C (0.250 us at 15 C)

A wake 5 K beyond each relock limit calibrated again. At ss_0v665_125c a wake
25 K colder relocks on its codes in 0.405 us, beyond the specification's
0.4 us. Against the logic before this note (commit 0c15a9d), the typical
set's cold limit moved from -15 to -10 C, the slow set's from 95 to 100 C,
and the fast set's warm limit from 10 to 15 C.

The present ILFD drifts three to four times faster than the ring, so the
ILFD, not the ring's band, sets every limit.

When the monitor sees no reference, it forces ``pump_en`` low, ``preset``
high, ``lock`` low, and ``lol`` high, or ``cal_fault`` before the first lock
since reset, without waiting for the reference domain. It releases only after
the reference domain has acknowledged, and calibration then starts again.

The registers that the sequence sets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 12 36 34

   * - Register
     - Reset
     - Set
     - Cleared
   * - ``band``, ``trim``
     - 16, 128
     - search trials, then the result
     - kept in standby
   * - ``codes_valid``
     - 0
     - when a calibration's ``lock`` rises
     - at the start of a calibration
   * - ``lock``
     - 0
     - lock detector and check passed
     - slip, check miss, standby, monitor (at once)
   * - ``lol``
     - 0
     - refusal, slip, check miss, wake without lock, reference lost after a
       first lock
     - when a calibration's ``lock`` rises
   * - ``cal_fault``
     - 0
     - search fault, reference lost before the first lock since reset
     - at the start of a calibration

5. Verification
===============

The reset bench (``benches/reset.py``) compiles the logic in Icarus, holds
``rst_n`` low with the clocks running and then stopped, and counts outputs with
an unknown bit after reset and over eight cycles after release.

The logic bench (``benches/logic.py``) closes the loops around the
real-number model of the core, with each corner's parameter set, in Verilator
and in Icarus. Its parameter sets are written by ``make logic-cases`` from the
``model`` bench's fit of a whole sign-off run, and each file names its run.
A case that fails stays in and is listed by name. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 10 60

   * - Cases
     - Count
     - What each checks
   * - ``cold_*``
     - 9
     - lock within 10 us of reset release at 375, 400 and 425 MHz on each
       set, no flag, and the trim within one code of the best for the band
       chosen
   * - ``codes_*``, ``between_*``
     - 13
     - tables placed on seven band and trim codes, and between two codes at
       three reference phases
   * - ``range_*``, ``ref_absent``, ``stuck_*``
     - 13
     - a reference beyond the calibration's reach, absent from reset, and
       stuck high and low at reset release, in standby and in lock
   * - ``standby_*``, ``relock``, ``ilfd_pushed_on_wake``
     - 6
     - standby in the trim, band, retrim and lock-check windows, a wake with
       valid codes, and an ILFD pushed beyond its range on wake
   * - ``ilfd_slipping``, ``cycle_slips``
     - 2
     - an ILFD slipping at a 12.1 to 12.7 MHz beat as the loop first closes
       (its centre 1.15 half ranges off), and a pump weaker than the leakage
   * - ``temp_*``
     - 10
     - a wake after a change of temperature on each set
   * - ``slow_beat_low_*``, ``slow_beat_high_*``
     - 6
     - in lock, the ILFD held just past its lower and its upper lock edge;
       ``lol`` within ``t_lol`` of section 3, ``lock`` never up again before
       a new calibration, and lock at the end
   * - ``slip_in_lock_*``
     - 3
     - in lock, the ring's rate cut 0.5 % below the kept band's reach at the
       rail, with the ILFD's range widened to 90 % so that the lock detector
       alone must see the slip; ``lol`` within 2 us and a new band
   * - ``offset_lock_*``
     - 3
     - 200 us of lock with the static offset set in turn to +18, -18, +1 and
       -1 ps (``fb_clk`` late when positive), 50 us each; ``lol`` never rises
   * - ``wake_short_042_*``, ``wake_short_086_*``
     - 6
     - a wake with the kept band 0.42 % and 0.86 % short of 6.4 GHz at the
       rail; ``lock`` never rises on the kept codes

The moves in lock use two knobs of the model. The static offset is set by
``offset_leak_a``, a leakage into the filter node beside the pump's own that
stands for a leaking C1 switch or pump source: the loop cancels it with a net
pump pulse each cycle, so ``fb_clk`` settles late or early by the pulse's
length. ``leak_for_offset`` gives the leakage for a wanted offset from the
pump currents, the PFD's reset delay and the reference period, and the bench
checks that each offset read from the edges lies within 0.5 ps of the one set.
The slow beats set ``ilfd_held_push``, which holds the ILFD's centre a fixed
1.000005 half ranges from half the ring, however the ring moves, and is
released when the ring stops. A push given once is not enough in the model:
as the loop pulls the ring back onto the ILFD's beat, the ILFD's centre
follows the ring only in part, and the beat settles near 13.5 MHz at
tt_0v70_25c whatever the first offset.

The results of the new cases are listed below (``signoff sim`` of the logic
bench on the first tree of this change named below, 2026-12-23, model
parameter sets fitted on the netlists of commit ad5c2d0; Verilator and
Icarus gave the same figures).

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Case
     - Set
     - Result
   * - ``slow_beat_low``
     - tt, ss, ff
     - beat 1.27, 0.93 and 1.50 MHz; ``lol`` 10.16, 13.04 and 7.28 us after
       the move, against ``t_lol`` of 19.56, 26.56 and 16.68 us
   * - ``slow_beat_high``
     - tt, ss, ff
     - beat 1.69, 1.13 and 2.12 MHz; ``lol`` 6.96, 10.80 and 6.32 us after,
       against 14.83, 21.83 and 11.95 us
   * - ``slip_in_lock``
     - tt, ss, ff
     - ``lol`` 0.242 us after the move, new bands chosen
   * - ``offset_lock``
     - tt, ss, ff
     - each offset read as set to 0.001 ps, ``lock`` held and ``lol`` low
       for 200 us
   * - ``wake_short_042``, ``_086``
     - tt, ff
     - ``lol`` 1.35 us after the wake (check refusal on the fourth window),
       new bands 5 (tt) and 15 (ff)
   * - ``wake_short_042``, ``_086``
     - ss
     - ``lol`` 1.35 us after the wake, then ``cal_fault``: the ring factor
       that leaves band 2 short at the rail (0.844) leaves no band that
       reaches 6.4 GHz at the preset
   * - ``cold_*``
     - tt
     - 7.09, 6.74 and 6.46 us at 375, 400 and 425 MHz; trims 64, 76 and 90
       against best codes 65, 77 and 90
   * - ``cold_*``
     - ss
     - 6.70, 6.38 and 5.93 us; trims 84, 98 and 127 against 84, 98 and 126
   * - ``cold_*``
     - ff
     - 6.62, 6.38 and 5.92 us; trims 20, 29 and 38 against 19, 30 and 38

All 71 cases pass in both simulators. The temperature cases kept codes 10/76,
2/98 and 24/29 and relocked on them in 0.210, 0.387 and 0.132 us
(``temp_kept_*``), and the other temperature cases raised ``lol`` 0.39 or
1.35 us after the wake and calibrated again. Those cases run until 2 us after
the second rise of ``lock``, and fail if ``lock`` falls after it.

This change was made and run in three trees before it landed, and their
commits did not land: the first with the 71 cases, the second with the
model's filter step returning its midpoint, and the third with the divider
input rates folded into one task. The work landed in commit 7e504fa, with
the reals of the model in one array as described below. The CPU time of one
whole run of the bench (``signoff sim``, three workers on three cores)
depends on the load of the machine, so the runs before and after this
change are listed together in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 38

   * - Logic
     - Cases
     - CPU minutes
     - Machine
   * - commit b128961, before
     - 53
     - 1.49
     - 16:53 UTC
   * - commit b128961, before
     - 53
     - 1.95
     - load average 5.3, 17:51 UTC
   * - first tree of this change
     - 71
     - 2.81
     - 17:20 UTC
   * - second tree (filter step)
     - 71
     - 3.70 and 4.94
     - load average 4.9 and 7.0, 17:50 and 17:53 UTC
   * - third tree (divider rates)
     - 71
     - 3.89
     - load average 6.8 to 8.9, 17:56 UTC

Icarus takes most of it, and the three ``offset_lock_*`` cases hold about a
quarter of its simulated time. The model's filter step now returns the
midpoint of ``vctrl`` with its end, because in Icarus a task call costs more
than its arithmetic. That cut a 10 us run of the model in lock from 1.42 to
0.87 s in Icarus, with the same equations. The divider input rates were then
folded into one task without calls (the third tree), which gave the same
output of the bench, line for line, and cut a further 10 to 20 % from the
model in Icarus.

The CPU time of each simulator run was then read from ``wait4``, in a run of
the bench on two pinned cores of a quiet machine (2026-12-23, 18:37 UTC). Of
its 140 CPU seconds the Verilator build took 20, the Verilator runs 6 and
the Icarus runs 114, of which the three ``offset_lock_*`` cases took 55.
Icarus reads every real variable through its VPI handle, with two dynamic
casts, and those reads took about 40 % of its time. It reads a word of a
real array in about a third of the time, so the reals of the integration
are now words of one array (``r`` in the model): the parameters that it
uses, copied once after the checks, its temporaries and its state, whose
named variables are set as each ``advance`` ends. The pump current is
computed in line, ``advance`` reads the time itself, and the filter step and
the rates are called from two places each instead of three. Verilator
copies a task into every call, so its C++ shrank from 2.1 to 1.6 MB, and it
now compiles the model as one unit without precompiled headers
(``VM_PARALLEL_BUILDS=0``), which takes about 6 CPU seconds less. The
equations and the order of their operations are unchanged. Every log of the
142 runs (each case in each simulator) is the same as before, line for
line, apart from the simulators' own timing lines and the source line of
``$finish``.

The bench was run before (the third tree) and after this change in turn, on
cores 6 and 7 with two workers, on 2026-12-23. The CPU seconds of each run
(user and system, ``/usr/bin/time``) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 34

   * - Run
     - Before
     - After
     - Load average, before and after
   * - ``signoff sim``, 19:29 UTC
     - 133.7
     - 96.1
     - 2.6, 3.2
   * - ``signoff sim``, 19:32 UTC
     - 142.2
     - 122.9
     - 7.5, 7.2
   * - ``benches/logic.py``, 19:39 UTC
     - 164.5
     - 112.9
     - 4.2, 3.7
   * - ``benches/logic.py``, 19:49 UTC
     - 141.3
     - 97.7
     - 2.4, 2.6
   * - ``benches/logic.py``, 19:52 UTC
     - 138.4
     - 88.7
     - 2.65, 2.8

In the last two pairs the Verilator build took 17.2 and 18.7 CPU seconds
before and 13.2 and 12.8 after, and the Icarus runs 117.6 and 112.9 before
and 78.7 and 70.4 after.

Two planted faults aim at the logic bench. ``logic_lock_before_check`` lets
the sequencer claim ``lock`` as soon as the lock detector has passed,
without the check. The bench fails it in 12 cases in both simulators:
``ilfd_slipping``, where lock rose with the ILFD slipping, and the wake cases
in which the check refuses the kept codes (``temp_band_*``, ``temp_ilfd_*``
at tt and ff, and every ``wake_short_*``). ``logic_check_miss_kept`` keeps
the locked state through a check miss. The bench fails it in the six
``slow_beat_*`` cases in both simulators, where ``lol`` never rose. Both were
run as patches applied to a copy of the second tree (``signoff sim`` of the
logic bench, 2026-12-23), and the bench passes without them. Applied to
copies of the third tree and of this change, each fault failed the same
cases with the same output, line for line. The CPU seconds of those runs
(``benches/logic.py``, cores 6 and 7, two workers, 2026-12-23 at about
19:56 UTC, load average 2.1 to 2.7) are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Fault
     - Cases failed
     - Before
     - After
   * - ``logic_lock_before_check``
     - 12
     - 146.9
     - 103.8
   * - ``logic_check_miss_kept``
     - 6
     - 169.4
     - 128.1

The second fault costs more than the bench, because its ``slow_beat_*``
cases never see ``lol`` and run to their 60 us end.

Not yet covered: the flow and its timing, gate-level glitches of the forced
outputs, and the ILFD's temperature drift at the slow and fast corners, where
the model borrows the typical corner's. The model does not yet assert that
``vctrl`` lies inside the control window while ``lock`` is high.

6. Pump table
=============

The pump code follows the band code by the table below. It was chosen from
the window-average gain of each band in the ``osc`` bench at the three corners
(``signoff sim``, 2026-12-22, before this logic was added) so that Icp times
Kvco stays at 120 uA GHz/V within 20 % over the bands that each corner
selects for 6.0 to 6.8 GHz: bands 6 to 14 at tt_0v70_25c, 0 to 5 at
ss_0v665_125c and 18 to 31 at ff_0v735_m40c. Bands 15 to 17 are selected by no
corner and follow their neighbours.

====== == == == == == == == == == == == == == == == ==
band    0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15
icp     6  6  7  7  7  8  7  7  7  7  8  8  8  8  9  9
band   16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
icp     9  8  8  8  8  8  8  8  8  9  9  9  9  9  9 10
====== == == == == == == == == == == == == == == == ==

7. Design failures met
======================

Reset edge under two-state start
   The registers were reset by the synchronised reset alone. In Verilator,
   whose registers start at 0, that reset started low and never fell, so
   with no reference nothing was reset and ``cal_fault`` never rose. The
   testbench now drives ``rst_n`` low at 1 ps in both simulators and starts
   every variable of its own from a stated value.

Codes loaded from the wrong search
   When the band search started, the band register took the low bits of the
   trim result for one reference cycle, and the retrim's start did the same
   to the trim. Codes are now loaded only from a trial of their own search.

Standby in the lock check
   A standby request while the lock check of a cold start was running woke
   into a relock with the kept codes. ``codes_valid`` is now set only when
   the calibration's ``lock`` rises, so such a wake calibrates afresh.

Check that cleared its total
   The first logic counted each window between two snapshots returned by
   handshake, cleared the check's total at every check and ran the check in
   eight windows of sixteen, so a beat under about f_ref/43 was never seen:
   with the ILFD 1e-4 beyond its edge on the fast set, ``lock`` stayed high
   for 44 us. Its lock detector restarted its total at every failing window
   and needed two windows, so it claimed lock for 320 ns with a kept band
   0.86 % short (the design review, review of the logic, the model and the
   divider's corners, RV-01 and RV-03). Both totals now come from
   free-running counts and are kept over every window, as section 3
   describes.

Candidates that missed the band above
   With the steps ending at bit 1 and the candidates one below, at and one
   above the code reached, a search whose bit-1 trial fell on the far side
   of the target never counted the code above the last one on the near side.
   The slow set at 400 MHz then chose band 1, 3.7 % fast, over band 2,
   1.2 % slow. The candidates are now the code reached and the two above it.

In-lock slip seen by the check alone
   The first in-lock slip case cut the ring's rate with the ILFD at its own
   range. The ILFD let go of the ring, the loop locked onto the ILFD's own
   rate, and only the ILFD check saw the slip, which the fault
   ``logic_check_miss_kept`` showed by failing that case too. The case now
   widens the ILFD's range, so that the lock detector alone must see it.

Model stopped at the supply rail
   A filter step, which holds the pump current of its start, carried
   ``vctrl`` 0.14 mV above vdd on the fast set's band case, and the model
   stopped on its supply assertion. A step that would leave the supply is now
   halved until it does not.

Kept band locked above the window in the model (open)
   The model extends the band's table linearly above 0.50 V and its pump
   keeps 28 % of its current there, so the loop can lock a kept band at
   0.69 V where the transistor band tops out at 6.269 GHz. The logic cannot
   see ``vctrl``, and only a ring table that flattens above the window, as
   the transistor ring does, would let the model show that case as the
   transistors would.
