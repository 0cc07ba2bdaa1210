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
reset through a synchroniser. Every pin into the logic (``standby``, and
``rst_n`` through its reset synchronisers) is synchronised alone.

Every output into the core and every flag is the output of a register of the
reference domain, with no gate after it. The codes, ``icp`` and
``codes_valid`` are the code registers themselves. The controls and the flags
pass through one output register each, one reference cycle behind the
sequencer's own. The output registers are reset by the ``rst_n`` pin at once
and hold their reset values until the reference domain has left reset, since
the sequencer holds their inputs at those values. The monitor's alarm and the
wake request act through the asynchronous set or clear of these registers
(section 4), so that both act without a reference edge. Where the force and
the reset differ (``ring_en``, ``lol`` and ``cal_fault``) the register needs
both a set and a clear, and since the flow's front end (slang) takes one
asynchronous control a register, synthesis places the kit's set-and-clear
flop (``DFFASRHQNx1``) directly, holding the inverse so that its ``QN`` pin
drives the output. Simulators read the register's RTL, which behaves alike.
Note that the kit's flops have only the inverted output, so synthesis places
an inverter after the other output registers, which cannot glitch while the
register holds.

The modules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Module
     - Clock
     - Function
   * - ``kabloc_ctrl``
     - all
     - top; output registers, and the wake request on the ``standby`` pin
   * - ``output_register``
     - ``ref_clk``
     - output flop with an asynchronous force to a set level
   * - ``sequencer``
     - ``ref_clk``
     - cold start, standby, wake and recalibration
   * - ``code_search``
     - ``ref_clk``
     - binary steps with scaled targets down to bit 1, run-on of near
       windows, then three candidates or none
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
     - band, trim and pump codes and ``codes_valid``
   * - ``pump_table``
     - none
     - pump code for the band being loaded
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
The trim width is the parameter ``TRIM_BITS`` of ``kabloc_ctrl``, 8 for the
present ILFD and 9 for the ILFD of the next release.

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - Step
     - Controls
     - Windows
   * - Trim
     - ``preset``, ring stopped, ILFD running, ``div2_sel`` = 0
     - binary search for 64 counts in 64 cycles from the top bit down to
       bit 1: steps of bit 6 and above on 16 cycles, bit 5 on 32, bits 4 to 1
       on 64, and no candidates
   * - Band
     - ring running, ``div2_sel`` = 1, ``div2_en`` = 1
     - 5-bit search for 64 counts, band 0 fastest: steps of 16 and 8 on 16
       cycles, 4 on 32, 2 on 64, then three candidates on 64
   * - Band count
     - as the band step
     - the chosen band over 256 cycles
   * - Retrim
     - ring stopped
     - binary search over 32 codes either side of the first trim, towards
       the band's count over 256 cycles: steps of 32 codes on 32 cycles, 16
       on 64, 8 on 128, 4 and 2 on 256, then three candidates on 256
   * - Align
     - ring running, check path running, ``div_run`` low
     - 8 cycles
   * - Lock
     - ``pump_en``, ``div_run`` released on a reference edge
     - back-to-back 128-cycle windows, ``lock`` on the fourth (section 3)

The binary steps end at bit 1. The last code on the kept side of the target
is then the code reached or the one above, so the candidates of the band and
the retrim are that code and the two above it, each counted over the full
window unless a step has already counted it, and the count nearest the
target is kept. A short window that reads within one count of its scaled
target runs on until it has counted the search's full window from its own
start, and the bit is decided on that count.

The first trim counts no candidates, because the retrim counts its own around
it. It ends on the last trial that read at or below 64 counts and reports
that trial's count. When no trial did, it ends on code 0 and reports the
count of the last trial, code 2, since code 0 itself is never counted.

The chosen band is counted over 256 cycles, so the retrim aims at half a count
of a 128-cycle window (0.39 %), and the retrim's own counts are taken over 256
cycles as well. Its base lies 32 codes below the first trim, held inside the
trim's range. The first trim is read to one count in 64 (1.6 %), and a band
3 % from its count needs 17 to 21 codes of the 9-bit trim at the slow corner,
where a code near the top is 0.14 to 0.18 %, so 32 codes either side cover
both. A first trim count outside 63 to 65, a band count outside 244 to 268,
or a retrim count more than 3 from the band's count raises ``cal_fault``.

A cold start is accepted only on its fourth lock window (``LOCK_WINDOWS``),
the first on which the lock detector can have seen four good windows in a
row. A loop whose first four windows are not all good is refused. ``lol``
then rises, the codes are marked invalid and a whole new calibration starts.
Such a refusal is not a cold start and is not counted. It costs the four lock
windows (1.39 us at 375 MHz) and a second cold start. A wake keeps its
allowance of eight windows (section 4).

The slowest cold start that the RTL allows has every short window run on to
its full length, and two of the three candidates of each search counted anew.
The third is always the last step's own trial, which was counted over the full
window and is recalled. ``tools/kabloc/svmodel.py`` derives that count from
the constants of the RTL (``cold_start_cycles``) with one cost for each
window and each phase (``phase_cycles``). Cycles are counted in reference
edges, from the first edge after reset release to the edge that raises
``lock`` at the pin. The parts are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 14 14 46

   * - Part
     - 8 bits
     - 9 bits
     - Windows
   * - Reset release and boot
     - 7
     - 7
     -
   * - Trim
     - 499
     - 570
     - seven or eight steps of 64 cycles
   * - Band
     - 430
     - 430
     - four steps and two candidates of 64 cycles
   * - Band count
     - 263
     - 263
     - one of 256 cycles
   * - Retrim
     - 1845
     - 1845
     - five steps and two candidates of 256 cycles
   * - Align
     - 8
     - 8
     -
   * - Lock
     - 520
     - 520
     - four of 128 cycles
   * - Total
     - 3572
     - 3643
     -
   * - At 375 MHz
     - 9.525 us
     - 9.715 us
     -

The logic bench prints both counts and fails if either passes the 10 us row.
It also reads the cycles of each phase of every cold-start case from the
sequencer's state trace, and fails a case whose phases differ from the same
costs applied to the windows of its own trace. It prints the slowest traced
cold start at 9 bits as ``coldstart_count_us``, which a row holds to 10 us at
most. The 9-bit cases (``cold9_*``) build the logic and the model with
``TRIM_BITS`` = 9 and spread each parameter set's own staircase over 512
codes. Every point's code is doubled, so that even codes keep their 8-bit
rates and odd codes fall halfway in ratio, as the model interpolates. The
trim's span is unchanged and its step is halved. The staircase of the rebuilt
ILFD will replace it.

The traced cold starts are listed below, in cycles of each phase (``make
logic`` on commit 695794e, 2026-12-24, model parameter sets of commit
ad5c2d0). Verilator and Icarus traced the same cycles in every case, the
9-bit ones included when both ran them on commit d98ca05.

.. list-table::
   :header-rows: 1
   :widths: 30 7 7 7 7 9 7 7 9 10

   * - Case
     - Boot
     - Trim
     - Band
     - Band count
     - Retrim
     - Align
     - Lock
     - Total
     - At 375 MHz
   * - ``cold9_tt_0v70_25c_375``
     - 7
     - 442
     - 264
     - 263
     - 1391
     - 8
     - 520
     - 2895
     - 7.720 us
   * - ``cold9_ss_0v665_125c_375``
     - 7
     - 522
     - 302
     - 263
     - 1263
     - 8
     - 520
     - 2885
     - 7.693 us
   * - ``cold9_ff_0v735_m40c_375``
     - 7
     - 474
     - 312
     - 263
     - 1263
     - 8
     - 520
     - 2847
     - 7.592 us
   * - ``cold_ss_0v665_125c_400``, the slowest at 8 bits
     - 7
     - 451
     - 302
     - 263
     - 1391
     - 8
     - 520
     - 2942
     - 7.845 us

The 8-bit cold starts took 2568 to 2942 cycles, and every trim landed within
one code of the best code of the parameter set's own tables for the band that
the search chose (section 5).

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
which can happen first on the fourth window. When the lock detector has
passed but the check has missed, or after four windows without lock at a cold
start and eight at a wake, or at once on a ``slip``, ``lock`` is refused,
``lol`` rises and the part calibrates again. In lock, a ``slip`` or a
``miss`` clears ``lock`` at the next window boundary, sets ``lol`` and starts
a calibration. Each of these verdicts clears ``lock``, sets ``lol`` and
clears ``codes_valid`` in the cycle that decides it, before the sequencer
takes any standby request, so a standby met in the next cycle finds the flags
of the loss and its wake calibrates afresh.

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
seen within 24.6 us. The times to ``lol`` that the logic bench reads are
listed below against ``t_lol`` (section 5 names the runs). The slow beats of
the model hold the ILFD just past one lock edge, and the counted beat drives
the check path one count short every 86 windows, a beat of 0.29 MHz at the
ILFD's output.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Case
     - Set
     - Beat
     - ``lol`` after the beat starts
     - ``t_lol``
   * - ``slow_beat_low_*``
     - tt
     - 1.27 MHz
     - 8.56 us
     - 19.56 us
   * - ``slow_beat_low_*``
     - ss
     - 0.93 MHz
     - 12.40 us
     - 26.56 us
   * - ``slow_beat_low_*``
     - ff
     - 1.50 MHz
     - 7.60 us
     - 16.68 us
   * - ``slow_beat_high_*``
     - tt
     - 1.69 MHz
     - 8.24 us
     - 14.83 us
   * - ``slow_beat_high_*``
     - ss
     - 1.13 MHz
     - 11.12 us
     - 21.83 us
   * - ``slow_beat_high_*``
     - ff
     - 2.12 MHz
     - 6.32 us
     - 11.95 us
   * - ``count_slow_beat``
     - counted
     - 0.29 MHz
     - 55.04 us
     - 83.20 us

4. Standby, wake and faults
===========================

Standby drops ``pump_en`` first, raises ``hold`` two cycles later, and stops
the ring, ILFD, divide-by-8 and check path two cycles after that. Standby
before a calibration has reached ``lock`` leaves ``codes_valid`` low, so the
next wake calibrates afresh. The ``standby`` pin reaches the sequencer through
its own synchroniser. On wake the pin itself releases ``hold`` and starts the
ILFD, ``div_run`` and, with valid codes, the ring, without a reference edge,
so that the monitor's clock runs. While the sequencer is asleep, the low pin
forces those four output registers through their asynchronous set or clear,
and the force ends when the sequencer has taken the wake over. Note that a
pulse on the pin in standby starts the ring path until the next reference
edge, where the gates before this change followed the pulse itself. After 16
reference cycles ``div_run`` is pulsed low and released on a reference edge
with the pump, and the lock windows run as in section 3. A wake that has not
locked after eight windows sets ``lol`` and calibrates again.

The monitor's wake time-out was removed. It counted 4095 ``fb_clk`` cycles of
a wake without lock, but it could never fire first: with a reference present
the sequencer's own limit of eight windows (about 2.6 us) ends the wake, and
with the reference absent the loss flag rises after 16 ``fb_clk`` cycles. On
the transistor chain ``fb_clk`` runs on with vctrl pulled down to 0.05 V at
the three corners and the four corner crossings (README, section 2.5). A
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
The relock times quoted are the longest at the moves that were run. The
factors, the limits and the parameter sets of that sweep belong to the ILFD
before its loads became lvt, and neither was read again on the present
ILFD, whose temperature cases take the same factors.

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

When the monitor sees no reference, its alarm register forces ``pump_en``
low, ``preset`` high, ``lock`` low, and ``lol`` high, or ``cal_fault`` before
the first lock since reset, through the asynchronous set or clear of those
output registers, without waiting for the reference domain. It releases only
after the reference domain has acknowledged, which also clears
``codes_valid``, and calibration then starts again.

Against the logic before this change, the sequence moved as listed below, in
reference cycles. Every other control keeps its order and spacing, one cycle
later at the pin.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Output
     - Move
   * - controls and flags
     - one cycle later at the pin than the sequencer's register, through the
       output register (``lock`` rises 520 cycles after the lock windows
       start, against 519)
   * - ``band``, ``trim``, ``codes_valid``
     - unchanged, from their own registers
   * - ``icp``
     - in the same cycle as the band it follows, from its own register
   * - ``lock`` falling and ``lol`` rising at a loss
     - unchanged, since the sequencer now sets them at the verdict
   * - ``codes_valid`` falling at a loss
     - two cycles earlier, at the verdict rather than at the calibration's
       start
   * - ``codes_valid`` at a lost reference
     - cleared when the reference domain takes the alarm over, where it was
       cleared only when calibration started again
   * - ``codes_valid`` rising at lock
     - with ``lock``, where it followed it by one cycle
   * - forcing by the alarm and by the wake
     - unchanged, at once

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
     - at a loss or a lost reference, and at the start of a calibration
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
       set, no flag, the trim within one code of the best for the band
       chosen, and each traced phase equal to the count of its windows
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
     - an ILFD slipping at a 13.5 to 14.2 MHz beat as the loop first closes
       (its centre held 1.15 half ranges off), and a pump weaker than the
       leakage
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
   * - ``count_*``
     - 9
     - exact counts driven into the lock windows, each bound reached and
       passed by one count, before lock and in lock (table below)
   * - ``count_slow_beat``
     - 1
     - in lock, the check path one count short every 86 windows; ``lol``
       within ``t_lol``
   * - ``loss_at_standby``
     - 1
     - a loss in lock with standby met in the next cycle; ``lol`` set and
       ``codes_valid`` clear before ``hold`` rises, and a fresh calibration
       after the wake
   * - ``cold9_*``
     - 3
     - as ``cold_*`` at 375 MHz, with the logic at 9 bits (Icarus alone);
       each traced phase agrees with the count of its windows

The calibration's reach on a set runs from the higher of band 31's ring over
16 and the ILFD over 8 at the lowest code that the chain counts
(``ilfd_chain_code``) to the lower of band 0's ring over 16 and the ILFD
over 8 at code 255, each at the preset. The ``range_*`` cases sit 10 % below
the lowest reach of the three sets and 10 % above the highest. The best trim
of a ``cold_*`` case is taken among the codes that the chain counts, and the
cases keep the references of 375, 400 and 425 MHz whatever the reach, so a
set whose chain leaves part of that range out of reach fails them. On the
sets fitted on commit a04aaa3 the chain counts from code 0 at every set, and
the reach is 238.9 to 575.6 MHz at tt_0v70_25c, 164.9 to 437.6 MHz at
ss_0v665_125c and 353.7 to 735.3 MHz at ff_0v735_m40c (the logic bench in
the whole sign-off run of commit 9e9d16d). What ``cal_fault`` flags is
stated in the README, section 2.3.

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

The count driver of the testbench (``fb_windows``, ``chk_windows`` and
``chk_slip_every``) takes ``fb_clk`` and ``chk_clk`` over from the model at
the first lock window, and stops the model's ring, ILFD and pump meanwhile so
that they cost no time. Each reference cycle then carries one falling edge of
each counted clock, a tenth of a period after the rising edge of ``ref_clk``,
and cycle 64 of each window carries that window's deviation, spread over two
cycles when it is two counts. The driver hands the clocks back when ``lol``
rises, and the calibration that follows runs on the model. The cases are
listed below, each on the typical set at 400 MHz, with lock on the fourth
window 1.299 us after the first window starts.

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Case
     - Counts from the first window
     - Result
   * - ``count_total_at_before``
     - feedback +1, 0, 0, 0
     - ``lock`` on the fourth window, ``lol`` never
   * - ``count_total_past_before``
     - feedback +1, +1
     - ``slip``, ``lol`` at the end of the second window (0.659 us)
   * - ``count_window_past_before``
     - feedback -1, +2, 0, 0
     - total within one count but a window of two, so no run of four good
       windows; refused on the fourth window
   * - ``count_total_at_locked``
     - feedback +1 in the fifth window
     - ``lock`` held
   * - ``count_total_past_locked``
     - feedback +1 in the fifth and sixth windows
     - ``slip``, ``lol`` at the end of the sixth window (1.939 us)
   * - ``count_check_at_before``
     - check +1, 0, 0, 0
     - ``lock`` on the fourth window
   * - ``count_check_past_before``
     - check +1, +1
     - ``miss``, refused on the fourth window
   * - ``count_check_at_locked``
     - check -1 in the fifth window
     - ``lock`` held
   * - ``count_check_past_locked``
     - check -1 in the fifth and sixth windows
     - ``miss``, ``lol`` at the end of the sixth window
   * - ``count_slow_beat``
     - check -1 in every 86th window from the fifth
     - beat 0.2907 MHz, ``lol`` 55.04 us after lock against ``t_lol`` of
       83.20 us
   * - ``loss_at_standby``
     - feedback +1 in the fifth and sixth windows, standby met in the cycle
       after the verdict
     - ``lol`` set and ``codes_valid`` clear three cycles before ``hold`` rises;
       after the wake a fresh calibration locks

The results of the model's own cases are listed below (the logic bench in
the whole sign-off run of commit 9e9d16d, 2026-12-25, model parameter sets
fitted on the netlists of commit a04aaa3; Verilator and Icarus gave the same
figures).

.. list-table::
   :header-rows: 1
   :widths: 30 22 48

   * - Case
     - Set
     - Result
   * - ``slow_beat_low``
     - tt, ss, ff
     - beat 1.20, 0.93 and 1.36 MHz; ``lol`` 9.84, 12.72 and 8.56 us after
       the move, against ``t_lol`` of 20.60, 26.52 and 18.33 us
   * - ``slow_beat_high``
     - tt, ss, ff
     - beat 1.58, 1.14 and 1.85 MHz; ``lol`` 7.92, 10.80 and 6.96 us after,
       against 15.87, 21.79 and 13.60 us
   * - ``slip_in_lock``
     - tt, ss, ff
     - ``lol`` 0.240 us after the move, new bands chosen
   * - ``offset_lock``
     - tt, ss, ff
     - each offset read as set to 0.001 ps, ``lock`` held and ``lol`` low
       for 200 us
   * - ``wake_short_042``, ``_086``
     - tt, ss, ff
     - ``lol`` 1.35 us after the wake (check refusal on the fourth window),
       band search 2.40 us (tt, ss) and 2.28 us (ff) after the wake, new
       bands 5 (tt) and 16 (ff)
   * - ``cold_*``
     - tt
     - 2744, 2760 and 2536 cycles from reset release to ``lock`` at 375, 400
       and 425 MHz (7.32, 6.90 and 5.97 us); bands 12, 10 and 8, trims 125,
       135 and 146 against best codes 125, 136 and 147
   * - ``cold_*``
     - ss
     - 2728, 2782 and 2910 cycles (7.27, 6.96 and 6.85 us); bands 3, 2 and
       1, trims 171, 184 and 194 against 171, 184 and 194
   * - ``cold_*``
     - ff
     - 2792, 2712 and 2744 cycles (7.45, 6.78 and 6.46 us); bands 28, 24 and
       21, trims 69, 78 and 86 against 69, 79 and 86
   * - ``cold9_*``
     - tt, ss, ff
     - 2895, 2799 and 2815 cycles (7.72, 7.46 and 7.51 us) at 375 MHz; trims
       249, 342 and 143 against 250, 342 and 143 of 512 codes

All 85 cases pass in both simulators (the three ``cold9_*`` in Icarus alone).
The temperature cases kept codes 10/135, 2/184 and 24/78 and relocked on
them in 0.208, 0.387 and 0.130 us (``temp_kept_*``), and the other
temperature cases raised ``lol`` 0.39 or 1.35 us after the wake and
calibrated again. Those cases run until 2 us after the second rise of
``lock``, and fail if ``lock`` falls after it. The slipping-ILFD case holds
its push, as in the slow beats, so that the beat stays until the calibration
stops the ring.

Icarus takes most of the bench's time. It reads every real variable through
its VPI handle, so the reals of the model's integration are words of one
array (``r`` in the model), which it reads in about a third of the time, and
Verilator builds the model as one compile unit without precompiled headers
(``VM_PARALLEL_BUILDS=0``). The CPU seconds of whole runs of the bench
(user and system, ``/usr/bin/time``, cores 0 and 1, two workers, 2026-12-24)
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 12 16 32

   * - Run
     - Cases
     - CPU seconds
     - Load average
   * - ``benches/logic.py`` on commit fb6cf90, before, 15:16 UTC
     - 71
     - 131.0
     - 1.9
   * - the same, 15:43 UTC
     - 71
     - 138.3
     - 3.2 to 2.8
   * - ``benches/logic.py`` on commit 0165ec4, after, 15:45 UTC
     - 85
     - 175.7
     - 2.8 to 4.4
   * - commit fb6cf90, 15:51 UTC
     - 71
     - 171.0
     - 4.8 to 5.9
   * - commit 0165ec4, 15:53 UTC
     - 85
     - 223.5
     - 5.9 to 6.8
   * - ``make logic`` on commit 0165ec4, 15:39 UTC
     - 85
     - 143.3
     - not recorded
   * - ``make logic`` on commit f59bf98, 16:09 UTC
     - 85
     - 165.3
     - 2.3 to 2.9
   * - ``make logic`` on commit 695794e, 16:27 UTC
     - 85
     - 143.5
     - 1.3 to 2.0

Run one at a time on one core, the 14 added cases took 9.1 CPU seconds in
all (11 in both simulators, the three ``cold9_*`` in Icarus), and the 9-bit
Icarus build 0.25 s, about 7 % of the bench. The 9-bit cases do not run in
Verilator, because its second build would cost 17.3 CPU seconds more. The
rest of the difference between the pairs above is the load of the machine,
which other benches shared.

The bench's time was then profiled by simulator run, each run's CPU time read
from ``wait4`` (``benches/logic.py`` on commit bc7ebe6, cores 6 and 7, two
workers, 2026-12-24, load average 4 to 6). Of 157.7 CPU seconds, the Icarus
runs took 130.1, the Verilator build 17.7, the Verilator runs 9.8 and the two
Icarus builds 0.2. The three ``offset_lock_*`` cases took 48.8 of the Icarus
time, and their 200 us of lock must stay. Every Icarus run also spent about
0.08 s reading its parameter file one character at a time. The bench was cut
in the following ways, and no case, check, stimulus or limit changed.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Cut
     - Runs
     - CPU seconds, before and after
   * - the parameter file read by bytes
     - every Icarus run
     - 0.15 and 0.07 a run to 100 ns
   * - each ``stuck_*`` case ends 2 us after the lock that follows the
       reference's return
     - 6 in each simulator
     - 15.3 and 7.5
   * - a case whose calibration faults ends 2 us after ``cal_fault``
       (``range_*``, and ``slip_in_lock`` and ``wake_short_*`` on the ss set)
     - 9 in each simulator
     - 13.3 and 5.2

The later runs of the last two rows were made at a load average near 7, so
their cuts are understated. The sequencer leaves its fault state only by
standby, a lost reference or reset, which these cases do not bring after the
fault, and the stuck cases' checks read nothing after the relock. Every event
of those runs is the same as before, and only the end-of-run values of the
summary that their checks do not read moved. The model also keeps the
testbench's knobs and the divider targets as words of its array, and the
testbench calls its edge printer only in runs that ask for edges. Those two
changes saved too little to be told from the spread of the load. Every log of
the other 137 simulator runs is the same as before, line for line, apart from
the simulators' own lines.

The bench was then run before (commit bc7ebe6) and after (commit e8ffbba)
side by side, each tree exported and the faults patched into copies, both
pinned to cores 6 and 7 with two workers (``signoff sim`` of the logic bench
at tt_0v70_25c, 2026-12-24, 17:23 to 17:37 UTC, load average 6 to 8). The
CPU seconds are listed below. Every run printed the same output before and
after, with the same failing cases and reasons.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run
     - Failures
     - Before
     - After
   * - ``logic``
     - 0
     - 200.9
     - 174.3
   * - ``logic_lock_before_check``
     - 12
     - 156.4
     - 132.1
   * - ``logic_check_miss_kept``
     - 8
     - 220.4
     - 194.4
   * - ``logic_lock_total_bound``
     - 3
     - 176.2
     - 156.1

The aim of 100 CPU seconds for the bench was not reached. The cost left is the
interpreter's own cost of the RTL and of the model's events in lock, and a
coarser step of the model's integration (its 1 ns substep, which in one trial
took about a fifth of a lock-heavy Icarus run) would move the figures of the
``model`` bench, which runs the same model.

Three planted faults aim at the logic bench, each run as a patch applied to
a copy of commit d928333 of this change (``benches/logic.py``, cores 0 and 1,
two workers, 2026-12-24, 16:49 to 16:54 UTC, load average 0.3 to 1.9), and
the bench passes without them. The same patches on commits d98ca05 and
0165ec4 failed the same cases. The cases that
each fails, in both simulators, are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Fault
     - Cases failed
     - CPU seconds
   * - ``logic_lock_total_bound``, the lock detector's total bounded at two
       counts
     - ``count_total_past_before``, ``count_total_past_locked`` and
       ``loss_at_standby``, where no loss comes to meet the standby (3)
     - 156.0
   * - ``logic_lock_before_check``, lock as soon as the lock detector has
       passed
     - ``ilfd_slipping``, ``temp_band_*`` at every set, ``temp_ilfd_ff``,
       every ``wake_short_*`` and ``count_check_past_before`` (12)
     - 149.1
   * - ``logic_check_miss_kept``, a check miss ignored in lock
     - every ``slow_beat_*``, ``count_check_past_locked`` and
       ``count_slow_beat`` (8)
     - 183.3

The last fault costs the most, because its beat cases never see ``lol`` and
run to their end.

The flow bench was run once on a merge of this change (commit 695794e) with
the flow release (commit bda8883), outside the project's tree (``signoff
sim`` of the flow bench at tt_0v70_25c, 2026-12-24, layout). It read no
output driven by a gate (``unregistered_outputs`` 0). Its timing then missed
by 150.9 ps of recovery and 15.6 ps of removal, every path from the
monitor's alarm to the set or clear of the five output registers that it
forces, which the constraints did not yet name. With those paths declared
false, because the alarm falls only after the reference domain has
acknowledged it and each register's input already holds the forced level,
a second run met setup by 69.5 ps and hold by 48.6 ps at the slow library
and 391.9 ps and 19.6 ps at the fast one, with the three unrepaired-setup
warnings of the flow release and no unrepaired hold. The constraint belongs
to the flow's files and is not part of this change.

Not yet covered: the 9-bit trim on a staircase measured on the rebuilt
ILFD, and the ILFD's temperature drift at the slow and fast corners, where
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

Lock accepted as late as the eighth window
   The sequencer accepted a cold start's lock in any of its first eight lock
   windows, so the slowest cold start took 4103 cycles (10.94 us at 375 MHz),
   and the count in the model's tools left out 8 of them (the design review,
   review of the truthful logic and the flow, RT-03). A cold start is now
   accepted on its fourth window only, and the bench checks the count of
   every phase against the trace of each cold start.

Standby in the loss state
   A standby request met in the one-cycle loss state took priority over it,
   so ``lol`` was never set and ``codes_valid`` stayed high, and the wake
   relocked on the codes of a lost lock (RT-05). The verdict now sets the
   flags itself.

Outputs through gates
   ``pump_en``, ``preset``, ``lock``, ``lol`` and ``cal_fault`` combined the
   monitor's alarm from the ``fb_clk`` domain with registers of the reference
   domain, and ``ring_en``, ``ilfd_en``, ``div_run`` and ``hold`` combined
   the raw ``standby`` pin, so any of them could glitch into an analog switch
   (RT-06). Each is now an output register forced through its asynchronous
   set or clear.

Output registers without a reset edge
   Reset first through the reference domain's synchronised reset, the output
   registers never reset in Verilator, whose variables start at 0, so that
   reset never fell. With no reference, ``preset``, ``ilfd_en`` and
   ``div_run`` stayed low, ``fb_clk`` never ran and ``cal_fault`` never rose.
   The output registers are now reset by the pin.

Register clocked by the standby pin
   The first output registers took the wake from a request register clocked
   by the falling edge of ``standby``. The flow bench refused it as an
   unclocked register. The request is now the pin's level while the
   sequencer is asleep.
