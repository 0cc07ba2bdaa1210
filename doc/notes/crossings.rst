================
Corner crossings
================

1. Crossings
============

CI runs three corners, each of which moves process, supply, temperature and
passives together. The specification's ranges also allow the crossings listed
in the following table, and each block's shortest bench is run once at each
of them outside CI. Each crossing takes the models of a CI corner and moves
some of its conditions with ``--at``.

.. list-table::
   :header-rows: 1
   :widths: 22 18 10 10 20 20

   * - Crossing
     - Models
     - vdd (V)
     - Temp (C)
     - ``res_scale``, ``cap_scale``
     - Flags
   * - ``slow_cold``
     - ``ss_0v665_125c``
     - 0.665
     - -40
     - 1.15, 1.15
     - ``--at temp=-40``
   * - ``fast_hot_low``
     - ``ff_0v735_m40c``
     - 0.665
     - 125
     - 0.85, 0.85
     - ``--at temp=125 --at vdd=0.665``
   * - ``slow_rc_fast_fets``
     - ``ff_0v735_m40c``
     - 0.735
     - -40
     - 1.15, 1.15
     - ``--at res_scale=1.15 --at cap_scale=1.15``
   * - ``fast_rc_slow_fets``
     - ``ss_0v665_125c``
     - 0.665
     - 125
     - 0.85, 0.85
     - ``--at res_scale=0.85 --at cap_scale=0.85``

2. Running
==========

``make crossings`` runs ``tools/crossings.py``, which runs the ``osc``,
``ilfd``, ``divider`` and ``pump`` benches once at each crossing with
``signoff sim`` into ``build/crossings/CROSSING/BENCH``. It writes
``doc/crossings/CROSSING.csv`` with one line for each record of a bench: the
command, the exit status of ``signoff sim``, every figure the bench printed,
every other line the bench printed on stderr, every failure line of
``signoff sim``, the verdict of each row, and the CPU minutes summed from each
ngspice run's own record. Each line names the commit and the time of its run
(a ``+`` after the commit marks uncommitted changes in the tree). One crossing
or bench can be run again with ``--crossing`` and ``--bench``, which replaces
only that bench's lines. The command exits non-zero when any bench failed, after
it has written every file.

The ``model`` and ``loop`` benches are left out, because they are not the
shortest benches of their blocks. The model bench repeats the block
measurements and then runs the model (4.6 to 8.2 CPU minutes a corner), and
the loop bench adds the whole transistor core over 200 ns (18 to 21 CPU
minutes a corner). The ``ilfd`` bench also runs its doubled-wire variant at
each crossing, because a row asks for it.

3. Results
==========

The results of the first run on the blocks of 2026-12-23 are listed in the
following table, all from the schematic. The ``osc``, ``ilfd`` and ``pump``
lines come from commit 47f354b, and the ``divider`` lines from commit 201b930,
whose bench starts every run from its reset state (section 4). A dash marks a
figure that the bench did not print because it stopped.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low``
     - ``slow_rc_fast_fets``
     - ``fast_rc_slow_fets``
   * - ``osc.fmin_ghz`` (at most 6.0)
     - 2.67
     - 4.35
     - 4.42
     - 2.98
   * - ``osc.fmax_ghz`` (at least 6.8)
     - 8.72
     - 10.20
     - 11.90
     - 8.13
   * - ``osc.overlap_worst_pct`` (at least 3)
     - 9.08
     - 13.04
     - 6.41
     - 16.61
   * - ``osc.off_current_ua``
     - 18.0
     - 30.3
     - 22.3
     - 23.5
   * - ``ilfd.lock_range_pct`` (at least 8)
     - 29.4
     - bench stopped
     - 37.4
     - bench stopped
   * - same, wires doubled
     - 25.0
     - bench stopped
     - 34.5
     - bench stopped
   * - ``ilfd.tracking_ratio`` (0.7 to 1.3)
     - 0.906
     - \-
     - 1.096
     - \-
   * - ``ilfd.trim_span`` (at least 2.6)
     - 3.41
     - \-
     - 3.86
     - \-
   * - ``ilfd.drift_in_lock`` (1)
     - 0
     - \-
     - not printed
     - \-
   * - ``divider.div2_fmax_ghz`` (at least 11.6)
     - 30.8
     - 32.0
     - 32.0
     - 30.5
   * - ``divider.div8_ok_5p5`` (1)
     - 1
     - 1
     - 1
     - 1
   * - ``divider.chk_ok_7p5``
     - 1
     - 1
     - 1
     - 1
   * - ``pump.icp_mismatch_pct``
     - bench stopped
     - 1.02
     - 0.13
     - 1.97
   * - ``pump.vbp_settle_ns``
     - bench stopped
     - 56.1
     - 115.6
     - 77.6

The crossings were run again on commit 5ddd62b (2026-12-23), whose
``analog/`` netlists are those of this release, after the ``ilfd`` bench had
gained its theory, drift and window-end figures. It gave the figures of the table above to the digits shown, the
``ilfd`` bench again stopped at ``fast_hot_low`` and ``fast_rc_slow_fets``
with "divide-by-8 output does not run", ``ilfd.drift_in_lock`` read 0 at
``slow_rc_fast_fets`` as well, ``ilfd.swing_ratio`` read 4.75 and 4.68 at
``slow_cold`` and ``slow_rc_fast_fets``, and the ``pump`` bench again found no
operating point at ``slow_cold``. The four benches took 24.6, 9.3, 24.3 and
9.9 CPU minutes at the four crossings, while a whole CI run shared the
machine for part of it.

They were run a third time on commit c2c28a9 (2026-12-23), whose ring bias
replica is three times wider (Random-jitter budget, section 5); its ``osc``,
``divider`` and ``pump`` lines are those in the CSV files, and its
``analog/`` netlists differ from the present ones only in the ILFD and its
converter. The verdicts were those of the run of 5ddd62b at every crossing:
``osc`` and ``divider`` met their rows everywhere, the ``ilfd`` bench again
stopped at ``fast_hot_low`` and ``fast_rc_slow_fets`` with "divide-by-8
output does not run" and read ``drift_in_lock`` 0 at ``slow_cold`` and
``slow_rc_fast_fets``, and the ``pump`` bench again found no operating point
at ``slow_cold``. Apart from the bias power (0.16 to 0.35 mW against 0.06
to 0.12 mW), no figure moved by more than 2 % except the ILFD's tracking
pole and drift margins at ``slow_cold`` and ``slow_rc_fast_fets`` (pole
up to 1431 against 1027 MHz, margins 4.7 to 16.9 % against 3.9 to 14.2 %)
and, at ``fast_hot_low``, the oscillator's lock band (14 for 15). The four
benches took 29.3, 15.0, 28.6 and 12.1 CPU minutes, two crossings at a
time beside other runs. The first two crossings were run at once in a tree
at c2c28a9, and the ``+`` after the commit on the lines of the last two
marks only the first two crossings' CSV files, already rewritten in that
tree.

The ``ilfd`` bench was run once more at every crossing on commit aaa6e7a
(2026-12-25), with the mended ILFD chain and the bench's chain rows
(``make crossings`` with ``--bench ilfd``, schematic); its lines in the CSV
files are from that run and the other benches' lines from the run of
c2c28a9. It ran to the end at every crossing and met every row of the CI
corners but ``ilfd_temperature_drift``, and ``ilfd_swing_ratio`` at
``fast_hot_low`` and ``fast_rc_slow_fets``. Its main figures are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 18 18

   * - Figure
     - ``slow_cold``
     - ``fast_hot_low``
     - ``slow_rc_fast_fets``
     - ``fast_rc_slow_fets``
   * - ``ilfd.lock_range_pct`` (at least 8)
     - 26.9
     - 20.4
     - 33.6
     - 19.6
   * - same, wires doubled
     - 23.0
     - 18.8
     - 31.3
     - 17.1
   * - ``ilfd.trim_f_lo_ghz``, ``ilfd.trim_f_hi_ghz``
     - 0.78, 3.87
     - 2.32, 7.30
     - 1.37, 8.36
     - 1.50, 4.80
   * - ``ilfd.tracking_ratio`` and at the codes bracketing 2.85 and 3.6 GHz (0.7 to 1.3)
     - 0.93, 0.98, 0.83
     - 0.92, 0.94, 0.89
     - 1.07, 1.17, 0.98
     - 0.83, 0.88, 0.76
   * - ``ilfd.swing_ratio`` (at least 4)
     - 6.21
     - 1.91
     - 6.19
     - 2.31
   * - ``ilfd.chain_codes_missed`` (at most 0), and at 125 C
     - 0, 0
     - 0
     - 0, 0
     - 0
   * - ``ilfd.chain_low_vctrl_counts`` (at least 1)
     - 1
     - 1
     - 1
     - 1
   * - ``ilfd.drift_in_lock`` (1)
     - 0
     - 0
     - 0
     - 0

The ``ilfd`` bench took 14.6, 9.0, 13.8 and 10.0 CPU minutes at the four
crossings, two crossings' variants at a time beside other runs.

4. Failures
===========

Oscillator bench without an operating point at ``slow_cold``
   The stopped-ring run found no operating point, and the ngspice error
   voided the bench's figures. It now starts from ``uic`` at every corner,
   and the bench met its three rows at every crossing. The note on the
   oscillator records the change.

Divider bench without an operating point at ``slow_cold``
   Every divider run started from its operating point, which the TSPC
   dynamic nodes left without a solution at slow process and -40 C, so the
   bench stopped at its first run. Every run now starts from ``uic`` with
   each divider in the state its reset holds and the supplies up, and
   checks that it reached its end time. At the three CI corners every flag,
   count and search result is unchanged, ``div8_delay_ps`` moves by at most
   0.02 % and ``div2_power_off_uw`` by 0.3 to 3.3 % (``signoff sim`` of
   commit 22678e7 against 8940845). At ``slow_cold`` it then met both of its
   rows.

ILFD chain stops at ``fast_hot_low`` and ``fast_rc_slow_fets``
   The first converter did not switch on the ILFD's small swing at its high
   common mode there, so ``fb_clk`` never completed a cycle and the bench
   printed no figure (runs of 5ddd62b and c2c28a9). ``fast_hot_low`` was the
   case of finding LR-10 of the plan review. The AC-coupled converter and
   the ILFD's lvt loads mended both, and the run of aaa6e7a counts at every
   held code there.

ILFD temperature drift at every crossing
   With the codes kept, the bench prints ``drift_in_lock`` 0 at every
   crossing, as at the CI corners: the kept band or the ILFD leaves 6.4 GHz
   at one of the other temperatures. These are the failures of the row
   ``ilfd_temperature_drift``.

Pump bench without an operating point at ``slow_cold``
   The pump bench's DC sweep of the output voltage (``pump_dc``) found no
   operating point ("timestep too small"), so the bench printed no figure.
   The bench was not changed here, and the case stays listed.
