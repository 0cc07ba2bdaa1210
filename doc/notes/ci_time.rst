=====================================
CI time: where the CPU minutes go
=====================================

.. contents::
   :local:

1. The budget
=============

CI may land on a machine with only 2 cores and must finish there within 120
minutes, so one whole ``.ci/run`` must stay within 180 CPU minutes (design
review of the first loop, LR-09). The whole run is ``make test``: pytest, then
``signoff run signoff/kabloc.toml``, which runs every bench at every corner
that a row asks for, the doubled-wire variants of the stretch rows, and each
``[[fault]]`` on a patched copy.

This item is open. It stands in ``signoff/pending`` as ``ci_cpu_budget`` with
its best figure.

2. Where the time goes
======================

The table below sums the time from each ngspice deck's writing to its log's
last write, for every deck of the clean-clone CI run of commit 11a10b5 on
2026-12-22. Every run has one thread, so this is its CPU time. The sum, 356
minutes, agrees with the run's own count of 355 CPU minutes (user and system
time of ``.ci/run`` and every process under it), so the simulations are
nearly the whole cost; the logic bench and pytest take about 5 minutes.

==============================================  ============  ===========
Runs                                             CPU minutes   Share
==============================================  ============  ===========
``loop``: the transistor loop runs (250 ns)          86.1          24 %
``loop``: pre-runs (43 ns)                           13.1           4 %
ILFD lock edges, swept: ``model`` (6 runs)           47.1          13 %
ILFD lock edges, swept: ``ilfd`` (6 runs)            41.5          12 %
ILFD lock edges, swept: the model fault (3)          26.8           8 %
ILFD lock edges, swept: inside ``loop`` (3)          25.3           7 %
``osc``: stepped band runs                           20.4           6 %
ring tables of ``model``, ``loop``, fault            32.9           9 %
everything else (staircases, plans, pump,            63            17 %
delays, drift, droop)
==============================================  ============  ===========

The swept lock edges take 141 CPU minutes, 40 % of the run. Each edge is a
slow sweep of the injection frequency through the ILFD's hold range, because
the slip under a sweep comes late by a delay that grows with the sweep rate
(about the two-thirds power of it, as at any saddle-node of a locked
oscillator), and that delay is read as range. The ``ilfd`` bench sweeps at
5e5 of the frequency a second over 4.5 % of it (90 ns), the ``model`` bench
at 1e6 (45 ns), and both hold 6 ns before the sweep. A faster sweep would
read the range wider, which the ``ilfd_lock_range`` row must not gain.

The model bench runs 12 times in a whole run: at each corner, at each corner
with doubled wires (for the stretch rows ``loop_bandwidth_wire2x`` and
``phase_margin_wire2x``), inside the ``loop`` bench at each corner (which
must measure its own blocks, since benches share no results), and in the
model fault at each corner.

3. Attempts
===========

Attempt 1 (before the model and logic benches). One 2 ps step for probes and
loop, a sparse trim staircase in CI with the full one a make target, lock
edges from one swept run each instead of stepped points, and shorter divider
searches. The design review's figure before these was 184 CPU minutes without
the model, logic and reset benches. With the new benches added, the
clean-clone run of 11a10b5 on 2026-12-22 took 355 CPU minutes.

Attempt 2 (this note's commit). The transistor loop run of the ``loop`` bench
goes on for 200 ns after pump enable instead of 250 ns. In the run of 11a10b5
the loop settled (every error within 10 ps of the last) 78.8, 83.8 and 81.3 ns
after pump enable at tt, ss and ff, and the spur and power windows are the
last 40 reference cycles (100 ns), so at 200 ns they start 100 ns after pump
enable, after the loop has settled. The bench now fails if the loop settles
after the spur window starts, so a shorter run can't print a spur of a
moving loop. The saving is about 50 ns of 289 in each of the three runs,
about 15 CPU minutes. In the clean-clone CI run of commit 9a9e710 on
2026-12-22 the three loop runs took 24.4, 21.7 and 25.5 CPU minutes (71.6,
against 86.1 at 250 ns), and the whole run 353 CPU minutes and 73 minutes of
wall time, against 355 and 79: the saving on the loop was lost to the other
runs reading slower on the shared machine (the same model deck read 7.7 to
20.9 CPU minutes a run). The spur now reads higher, because its window holds
more of the filter zero's creep (the loop notes, section 4). A second
clean-clone run with the same benches, of commit ddc48ab, printed the same
figures in 84 minutes of wall time and 389 CPU minutes, so a figure of one
run moves by about 10 % with the machine. The item stays open.

4. What is left
===============

Even with every loop run gone, the run would need more than 180 CPU minutes,
so the lock edges must get cheaper. The ways that remain, none tried yet:

* aim each sweep from a prediction of the range instead of the fixed 14 %
  guess, so that it starts closer to the edge and covers less than 4.5 %
  of the frequency. Issue 7's ILFD redesign brings the describing-function
  prediction of the range into the ``ilfd`` bench, which can aim it;
* read the model's range from the steady phase of the locked ILFD at a few
  detunings (the locking relation of the injection-locked oscillator) in one
  short run, and keep the slow sweep for the ``ilfd`` row alone;
* a fault aimed at a shorter check than the model bench at three corners.
