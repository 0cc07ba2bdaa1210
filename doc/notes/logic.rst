=======================================
Start-up, calibration and standby logic
=======================================

1. Design
=========

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with
``kabloc_ctrl`` at the top. It runs on ``ref_clk`` except for the two
feedback counters, which run on ``fb_clk`` and ``chk_clk``, and the reference
monitor, which runs on ``fb_clk``. Every register has an asynchronous
active-low reset, and the reference domain leaves reset through a
synchroniser. Outputs hold their reset values until it has.

The modules are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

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
     - binary search with scaled targets, run-on of near windows, neighbour
       check
   * - ``count_window``
     - ``ref_clk``
     - window timing, snapshot requests and their time-out
   * - ``fb_counter``
     - own clock
     - free-running count of ``fb_clk`` or ``chk_clk``, snapshot on a
       synchronised request toggle, acknowledged back
   * - ``ref_monitor``
     - ``fb_clk``
     - reference loss after 16 ``fb_clk`` cycles without a change of the
       synchronised reference square wave, and the wake time-out of 4095
       cycles
   * - ``lock_detector``
     - ``ref_clk``
     - two windows within one count, and the running total of reference
       minus feedback counts
   * - ``ilfd_check``
     - ``ref_clk``
     - running total of ``chk_clk`` minus ``fb_clk`` counts
   * - ``code_registers``
     - ``ref_clk``
     - band and trim codes and ``codes_valid``
   * - ``pump_table``
     - none
     - pump code from the band code
   * - ``sync_bit``, ``reset_sync``
     - any
     - two-flop synchroniser, and reset with synchronised release

A window is the difference of two snapshots of a free-running counter, so
back-to-back windows share their end snapshots. A running total over any
number of windows then carries only the two end errors of the
synchronisers, and a limit of 2 counts holds over any length.

2. Cold start
=============

The cold start follows the steps below. Each window costs its length plus
about 13 reference cycles of snapshot handshake.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - Step
     - Controls
     - Windows
   * - Trim
     - ``preset``, ring stopped, ILFD running, ``div2_sel`` = 0
     - 8-bit binary search for 128 counts in 128 cycles: steps of 128 and 64
       codes on 16 cycles, 32 on 32, 16 on 64, the rest on 128, then the
       chosen code's neighbours
   * - Band
     - ring running, ``div2_sel`` = 1, ``div2_en`` = 1
     - 5-bit search, band 0 fastest: steps of 16 and 8 on 16 cycles, 4 on
       32, 2 on 64, 1 on 128, then the neighbours
   * - Retrim
     - ring stopped
     - up to 16 codes towards the count that the chosen band gave, all on
       128 cycles; skipped when that count is exactly 128
   * - Align
     - ring running, check path running, ``div_run`` low
     - 8 cycles
   * - Lock
     - ``pump_en``, ``div_run`` released on a reference edge
     - back-to-back 128-cycle windows: ``lock`` after two windows within one
       count and eight ILFD check windows

A short window that reads within one count of its scaled target runs on
until it has counted 128 cycles from its own start, and the bit is decided
on that count. A full-window count of a code taken earlier in the same search
serves again as a neighbour count. A trim count outside 127 to 129, or a band
count more than 6 from 128, raises ``cal_fault``.

The nominal sequence is about 2680 reference cycles, 7.1 us at 375 MHz.
Neighbour windows and run-ons typically add 1 us. A case in which every short
window runs on and every neighbour is counted anew takes about 11.5 us by
count, beyond the 10 us of the specification. The logic bench's cold starts
took 5.95 to 8.90 us; the figure of each corner's fit is the ``model``
bench's ``coldstart_us``.

3. Lock, standby and faults
===========================

While locked, the ILFD check runs eight windows in every sixteen. A running
total of ``chk_clk`` minus ``fb_clk`` counts beyond 2 clears ``lock``, sets
``lol`` and starts a calibration. Eight windows catch with certainty a slip
of more than 3 counts in 1024 reference cycles, which is an ILFD beat above
f_ref/42.7 (8.8 MHz at 375 MHz). A slower beat may pass one check and is
caught at a later one only if it has grown. The running total of reference
minus feedback counts works the same way for cycle slips of the loop.

Standby drops ``pump_en`` first, raises ``hold`` two cycles later, and stops
the ring, ILFD, divide-by-8 and check path two cycles after that. Standby
before a calibration has reached ``lock`` leaves ``codes_valid`` low, so the
next wake calibrates afresh. On wake ``hold`` falls and the ILFD, ``div_run``
and, with valid codes, the ring start at once without a reference edge, so
that the monitor's clock runs. After 16 reference cycles ``div_run`` is
pulsed low and released on a reference edge with the pump. ``lock`` can
return after eight windows at the earliest, and a wake that has not locked by
then sets ``lol`` and calibrates again.

A wake after a change of temperature relocks on the kept codes while the kept
band still reaches 6.4 GHz inside the 0.20 to 0.50 V window and the ILFD
stays inside its locking range. Otherwise the ILFD check or the lock detector
refuses ``lock``, ``lol`` rises and the part calibrates again, which costs a
cold start. The limits in the model are listed in the table below. The ring's
reach comes from its measured temperature behaviour: the kept band at the
other end of the temperature range, at equal ``vctrl``, runs 0.934 times its
rate at tt_0v70_25c (125 C), 1.134 times at ss_0v665_125c (-40 C) and 0.871
times at ff_0v735_m40c (125 C), read from the ``ilfd`` bench's drift and
ring-rate runs (schematic) of the clean-clone sign-off run of commit a628c12
on 2026-12-22, and taken as log-linear in temperature. The ILFD's own drift
was read only at tt_0v70_25c, where it runs 1.302 times faster at 125 C than
at 25 C with its code and ``vctrl`` kept, and the model applies that rate at
every corner. The relock limits come from wakes of the model with both
factors applied, in steps of 5 K (``benches/logic.py --sweep``, Icarus,
commit 0c15a9d, 2026-12-23).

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
     - -15 to 70 C
     - -15 to 70 C (0.295 us at most)
   * - ss_0v665_125c
     - 125 C
     - 15 to 125 C
     - 95 to 125 C
     - 105 to 125 C (0.387 us at 105 C)
   * - ff_0v735_m40c
     - -40 C
     - -40 to 22 C
     - -40 to 10 C
     - -40 to 10 C (0.225 us at 10 C)

The present ILFD drifts three to four times faster than the ring, so the
ILFD, not the ring's band, sets every limit. The kept codes survive 30 K at
ss_0v665_125c and 40 K or more at the other corners, and the relock row holds
over 20 K at every corner. At ss_0v665_125c a wake 25 K colder relocks on its
codes in 0.405 us and 30 K colder in 0.440 us, beyond the specification's
0.4 us.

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
     - check passed and two good windows
     - loss, slip, check miss, standby, monitor (at once)
   * - ``lol``
     - 0
     - loss, slip, check miss, relock time-out, reference lost after a
       first lock
     - when a calibration's ``lock`` rises
   * - ``cal_fault``
     - 0
     - search fault, reference lost before the first lock since reset
     - at the start of a calibration

4. Pump table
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

5. Verification
===============

The reset bench (``benches/reset.py``) compiles the logic in Icarus, holds
``rst_n`` low with the clocks running and then stopped, and counts outputs with
an unknown bit after reset and over eight cycles after release.

The logic bench (``benches/logic.py``) closes the loops around the
real-number model of the core, with each corner's parameter set, in Verilator
and in Icarus. Its parameter sets are written by ``make logic-cases`` from the ``model``
bench's fit of a whole sign-off run, and each file names its run. Its cases
are the cold start at 375, 400 and 425 MHz at each
corner; the correct code placed on seven band and trim codes and between two
codes at three reference phases; a reference beyond the calibration's reach
(233 and 812 MHz) and absent from reset; a reference stuck high and stuck low
at reset release, in standby and while locked; standby in the trim, band,
retrim and lock-check windows with a wake after 20 us; a wake with valid
codes; an ILFD pushed beyond its range on wake; an ILFD slipping with a beat
of 12.6 to 15.7 MHz; a loop slipping cycles; and a wake after a change of
temperature at each parameter set. A case that fails stays in and is listed
by name.

The temperature cases set the model's ring and ILFD factors (``ring_factor``
and ``ilfd_factor`` of ``kabloc_analog``) once the ring and ILFD have stopped
in a 20 us standby that follows a cold start, and each checks that its factor
tests what it claims: a kept band inside its window for ``kept`` and
``ilfd``, a kept band that cannot reach 6.4 GHz anywhere from 0 V to vdd for
``band``, and an ILFD that slips (or, for ``band_held``, never slips) after
the wake. ``band_held`` widens the ILFD's locking range to 90 %, so that the
lock detector alone must see the ring. No move inside -40 to 125 C takes the
typical set's kept band out of its window, so its band cases take the slow
corner's whole swing. The model extends its ring table linearly above
0.50 V, where the transistor ring flattens, so the fast set's band case takes
the measured top of its kept band at 125 C and vdd over the model's value
there: band 24 reaches 6.368 GHz at 0.735 V against the model's 7.555 GHz
(a hand run of the ring, its bias, buffer and tap loads on the
ff_0v735_m40c models at 125 C with band 24 held and ``vctrl`` stepped
through 0.50, 0.60, 0.70 and 0.735 V, reading 5.955, 6.195, 6.336 and
6.368 GHz; netlists of commit ad5c2d0, 2026-12-23). The typical set's ILFD
case moves 90 K, because its whole 100 K swing falls just outside band
10's window in the parameter sets of that commit. The cases and their
results in Verilator and Icarus are listed below (``signoff sim`` of the
logic bench on the parameter sets fitted on the netlists of commit
ad5c2d0, 2026-12-23, 53 cases, 0 failures). The parameter sets before
them (commit 82b2c1c) gave the same verdicts with the codes and times of
the earlier version of these notes.

.. list-table::
   :header-rows: 1
   :widths: 27 19 17 37

   * - Case
     - Move
     - Ring, ILFD
     - Result
   * - ``temp_kept_tt_0v70_25c``
     - 25 to 45 C
     - 0.9865, 1.0542
     - kept codes 10/77, phase error under 10 ps 0.210 us after the wake
   * - ``temp_kept_ss_0v665_125c``
     - 125 to 105 C
     - 1.0154, 0.9486
     - kept codes 2/99, 0.388 us
   * - ``temp_kept_ff_0v735_m40c``
     - -40 to -20 C
     - 0.9834, 1.0542
     - kept codes 24/29, 0.132 us
   * - ``temp_band_tt_0v70_25c``
     - slow corner's swing
     - 1.1342, 1
     - ``lol`` 0.40 us after the wake (ILFD check), new codes 14/79
   * - ``temp_band_held_tt_0v70_25c``
     - slow corner's swing
     - 1.1342, 1
     - ``lol`` 2.64 us after the wake (eight windows), new codes 14/79
   * - ``temp_band_ss_0v665_125c``
     - 125 to -40 C
     - 1.1342, 1
     - ``lol`` 0.40 us, new codes 4/108
   * - ``temp_band_ff_0v735_m40c``
     - -40 to 125 C
     - 0.8428, 1
     - ``lol`` 0.40 us, new codes 16/28
   * - ``temp_ilfd_tt_0v70_25c``
     - 25 to 115 C
     - 0.9407, 1.2681
     - ``lol`` 0.40 us, new codes 8/32
   * - ``temp_ilfd_ss_0v665_125c``
     - 125 to 65 C
     - 1.0469, 0.8536
     - ``lol`` 0.40 us, new codes 3/143
   * - ``temp_ilfd_ff_0v735_m40c``
     - -40 to 20 C
     - 0.9510, 1.1716
     - ``lol`` 0.40 us, new codes 21/9

In every case ``lock`` stayed low from the wake until the new calibration
had locked, and the monitor never saw ``lock`` with the ring off 16 times the
reference or the ILFD unlocked. The logic passed every case at its first run,
so no RTL was changed for them. The ten cases raise the logic bench from 1.61
to 2.25 CPU minutes (both runs back to back with two workers, on a loaded
machine).

The planted fault ``logic_lock_before_check`` lets the lock state claim
``lock`` before the ILFD check has passed. The logic bench catches it in
``ilfd_slipping`` alone, in Verilator and Icarus, at commit ea359d1 and with
the temperature cases (the patch applied to a copy, 2026-12-23).
``cycle_slips`` passes under the patch, because its loop never settles, so
the lock detector refuses ``lock`` there with or without the check.

Not yet covered: the flow and its timing, gate-level glitches of the forced
outputs, the analog effect of starting the divide-by-2 while locked, an ILFD
slip with a beat under f_ref/42.7, and the ILFD's temperature drift at the
slow and fast corners, where the model borrows the typical corner's.

6. Design failures met
======================

Reset edge under two-state start
   The registers were reset by the synchronised reset alone. In Verilator,
   whose registers start at 0, that reset started low and never fell, so
   with no reference nothing was reset and ``cal_fault`` never rose. The
   testbench now drives ``rst_n`` low at 1 ps in both simulators and starts
   every variable of its own from a stated value.

Slipping ILFD held in lock
   With four check windows before lock, an ILFD slipping at a 12.6 to
   15.7 MHz beat was locked by the loop and ``lock`` rose. The check now
   counts eight windows before every lock and eight in every sixteen while
   locked.

Codes loaded from the wrong search
   When the band search started, the band register took the low bits of the
   trim result for one reference cycle, and the retrim's start did the same
   to the trim. Codes are now loaded only from a trial of their own search.

Standby in the lock check
   A standby request while the lock check of a cold start was running woke
   into a relock with the kept codes. ``codes_valid`` is now set only when
   the calibration's ``lock`` rises, so such a wake calibrates afresh.

Retrim window never reached
   On the parameters measured at tt_0v70_25c the chosen band counts exactly
   128, so the retrim is skipped and the case that requests standby in the
   retrim window never saw that window. That case now runs on tables placed
   between two bands, where the retrim runs.

Model stopped at the supply rail
   The fast set's band case first took the measured swing at mid window
   (0.871). The model's band 25 then reached 6.4 GHz at 0.69 V, and a
   filter step, which holds the pump current of its start, carried ``vctrl``
   0.14 mV above vdd, so the model stopped on its supply assertion. A step
   that would leave the supply is now halved until it does not, which leaves
   every run that stayed inside the supply unchanged.

Kept band locked above the window in the model (open)
   With the same factor and the step mended, the loop locked on the kept
   band at 0.693 V with a static phase error of 92 ps, because the model
   extends the band's table linearly above 0.50 V and its pump keeps 28 % of
   its current there. The transistor band tops out at 6.269 GHz at 0.70 V, so
   the case now takes that top. The logic cannot see ``vctrl``, and only a
   ring table that flattens above the window, as the transistor ring does,
   would let the model show this case at the measured mid-window swing.
