=====================================
CI time: where the CPU minutes go
=====================================

1. Budget
=========

CI may land on a machine with only 2 cores, up to 1.6 times slower a core,
and must finish there within 120 minutes, so one whole ``.ci/run`` must stay
within 120 CPU minutes as measured in a clean-clone run on this machine, as
CI runs it (design review, RV-18). The whole run is ``make test``: pytest,
then ``signoff run signoff/kabloc.toml``, which runs every bench at every
corner that a row asks for, the doubled-wire variants beside their corners,
and each ``[[fault]]`` on a patched copy. Benches share no results: each runs
its own decks in its own folder, and nothing is kept for another bench,
corner or fault (RT-01).

Every ngspice run writes its own CPU time (user and system, read by ``wait4``
when it ends) beside its log, the ``flow`` bench writes one record for every
tool that it runs, and ``tools/ledger.py`` sums them by bench and corner.
The same deck is charged 5 to 10 % more or less from one run to the next on
this machine, and more again when other work shares it.

2. Ledger
=========

The last clean-clone run, of commit 9e9d16d on 2026-12-25 (``bash .ci/run``
in a fresh clone of main with a read-only ``shared/`` beside it, an empty
HOME and ``/usr/bin/time``, on all eight cores of this machine), ended
``SIGNOFF OPEN`` with exit 0 and six faults of six caught. It took 22.4
minutes of wall time and 139.6 CPU minutes (8287.9 s user, 88.6 s system),
131.0 of them in the decks and the flow and 8.6 in pytest, the logic and
reset benches and the benches' own Python. That is 19.6 CPU minutes past
the budget, which is missed (``ci_time`` in ``signoff/pending``). Its ledger
(``tools/ledger.py build/signoff/kabloc``) is listed below.

========================================  ==============================  =======  ==========  ============
Bench                                     Where                           Decks    Tool runs   CPU minutes
========================================  ==============================  =======  ==========  ============
`divider`                                 ff_0v735_m40c                   9        0           0.7
`divider`                                 ss_0v665_125c                   20       0           0.9
`divider`                                 tt_0v70_25c                     8        0           0.6
`fault divider_select_phase`              divider                         37       0           2.1
`fault flow_counter_period`               flow                            0        1           0.2
`fault model_c2_decade`                   filter                          9        0           0.0
`filter`                                  ff_0v735_m40c                   3        0           0.0
`filter`                                  ss_0v665_125c                   3        0           0.0
`filter`                                  tt_0v70_25c                     3        0           0.0
`flow`                                    tt_0v70_25c                     0        1           9.3
`ilfd`                                    ff_0v735_m40c                   19       0           13.1
`ilfd`                                    ff_0v735_m40c_wire_scale_2.0    7        0           2.5
`ilfd`                                    ss_0v665_125c                   16       0           7.0
`ilfd`                                    ss_0v665_125c_wire_scale_2.0    8        0           2.4
`ilfd`                                    tt_0v70_25c                     18       0           10.8
`ilfd`                                    tt_0v70_25c_wire_scale_2.0      7        0           2.3
`loop`                                    ff_0v735_m40c                   17       0           12.1
`loop`                                    ss_0v665_125c                   17       0           10.3
`loop`                                    tt_0v70_25c                     17       0           11.1
`mismatch`                                tt_0v70_25c                     66       0           19.9
`model`                                   ff_0v735_m40c                   23       0           3.8
`model`                                   ff_0v735_m40c_wire_scale_2.0    19       0           2.8
`model`                                   ss_0v665_125c                   22       0           3.2
`model`                                   ss_0v665_125c_wire_scale_2.0    20       0           2.9
`model`                                   tt_0v70_25c                     23       0           3.7
`model`                                   tt_0v70_25c_wire_scale_2.0      19       0           2.7
`osc`                                     ff_0v735_m40c                   4        0           1.9
`osc`                                     ss_0v665_125c                   4        0           2.5
`osc`                                     tt_0v70_25c                     4        0           2.1
all                                                                       422      2           131.0
========================================  ==============================  =======  ==========  ============

The chain runs of the ``ilfd`` bench added 6.7, 3.2 and 8.7 CPU minutes at
tt, ss and ff, and the ``model`` bench's chain searches and the ``loop``
bench's passes about 0.6 each, one run at code 0 a search. At
ff_0v735_m40c the ring-stopped chain deck stopped with a time step too
small at 2 ps and ran again at 1.5 ps (1.5 and 3.1 CPU minutes). The
benches this release left alone were charged less than in the run of
6376870 (``osc`` 6.5 against 8.9 CPU minutes, the same decks), so the run
reads 16.7 CPU minutes under that one in spite of the chain runs.

A clean-clone run of commit 7e80331 (documents on top of 9e9d16d) in the same
way printed the same figures and took 22.3 minutes of wall time and 138.8 CPU
minutes (8237.5 s user, 88.9 s system), 130.2 of them in the decks and the
flow. A run of commit be8329f, whose two block-deck helpers share code
without changing a deck, printed the same figures from the same 422 decks
and took 25.1 minutes and 156.4 CPU minutes (9285.8 s user, 97.1 s system),
145.7 of them in the decks and the flow (``osc`` 7.3 against 6.2).

Two clean-clone runs of the same decks in the previous release, of commits
6376870 and 35432d4, took 156.3 and 137.5 CPU minutes, 12 % apart, so a
single run's total carries about that much of the machine's load.

The cuts that remain untried are the ``loop`` bench's transistor run, which
its lock test holds at 200 ns after pump enable, and the ``mismatch``
bench's staircases once the redesigned trim is monotonic.

3. Cuts
=======

Each entry below is a cut in force, with the figures it moved. No row,
limit, check, seed, corner or fault was changed by any of them.

Loop run length. The transistor loop runs for 200 ns after pump enable
instead of 250 ns, and the bench fails if the loop settles after its spur
and power windows (the last 40 reference cycles) start. About 15 CPU
minutes over three corners (run of 9a9e710). The spur reads higher, because
its window holds more of the creep on the R1 C1 tail (loop notes, section 4).

Loop lead-in. The pump-off pre-run is gone. The loop run's own pump-off
lead-in stops ngspice after the ninth ``fb_clk`` edge past release, fits
five periods, places the reference and the pump enable and goes on. About
2.4 CPU minutes a corner; the phase errors overlay the earlier runs' within
0.22 ps.

Loop and probe step. Probes and loop share a 3 ps step instead of 2 ps, 52
steps a ring period at 6.4 GHz. About 7.5 CPU minutes over three corners.
The ring reads 0.05 % slower, Kvco 0.17 to 0.27 % lower, the spur moved by
up to 0.5 dB and the model error by 0.09 point.

Lock edges from the beat. The ``model``, ``ilfd`` and ``mismatch`` benches
read each ILFD lock edge from the beat at two held drive rates just outside
the range (``beat.lock_edges``) instead of slow sweeps. The ``model``
bench's edges went from 2.95 to 1.01 CPU minutes at tt_0v70_25c, and the
nine ``ilfd`` and ``osc`` runs of that cut from 31.8 to 23.5. The edges lie
0.06 % from the static edges that two sweep rates extrapolate to.

Oscillator windows. The ``osc`` bench sizes each window for 4 periods of
its band's rate from a short probe, instead of 7 periods of a fixed prior.
About 4 CPU minutes over three corners; rates moved by at most 0.12 %.

Filter fault. ``model_c2_decade`` fails the ``filter`` bench's C1 over C2
row, read from the filter's AC admittance in under a CPU second a corner,
instead of rerunning the ``model`` bench at three corners (9.3 CPU minutes).

Mismatch reads. The ``mismatch`` bench reads its staircases, ring plan and
phase search in periods of each code's expected rate and the ripple after 6
settling cycles over 4. About 7 CPU minutes; every figure stayed within its
reading's tolerance (rates 0.05 %, steps 0.1 point, edges 1 %, offsets
0.05 ps, spur 0.1 dB).

Logic model. The real-number model keeps its integration's reals in one
array and Verilator builds it as one unit. The logic bench and its faults
took 2.2 CPU minutes less, with every simulator log the same line for line.

ILFD runs with the ring stopped. Each takes the coarsest step, from 2 to
4 ps, that holds 78 steps in a period of the fastest rate its plan expects,
and is run again if it reads faster. Decks that took 383 CPU seconds at
tt_0v70_25c took 248; rates moved by at most 0.027 %.

Doubled-wire ILFD runs. With doubled wires the ``ilfd`` bench measures the
lock range alone, without tracking, window-end and drift runs, and reads no
ring rate about mid window. The six ``ilfd`` runs went from 23.6 to 20.1 CPU
minutes, with the same lock ranges.

No store. The deck store, which handed a finished deck's files to any later
run of the same text in a sign-off run, is removed (RT-01). Every call runs
ngspice in the folder it is given, so the 92 deck runs that the store served
in the run of f56e9e6 (50 in the ``loop`` bench's own model pass, 40 in the
``model`` bench) run again. This adds time rather than cutting it; the
entries that follow pay part of it back.

Model's ILFD edges. The ``model`` bench reads the ILFD's lock width and
shift with two beat runs of its own at its own trim code (3 ps step, 5 ns
far windows, near windows of two beats), sized for the width within 3 % and
the centre within 0.3 %, in place of the ``ilfd`` bench's staircase, plan
and beat decks. Without the store the bench went from 5.0 to 3.2 CPU
minutes at tt_0v70_25c. The tracking pole moved by +0.24 %, the margin by
+0.003 degree, and the codes not at all.

Loop bench's model pass. The ``loop`` bench runs its own model pass, which
reads only what the loop uses: no droop, relock, jitter budget, area or near
beat run. A first version also read the ring table sparsely, at 1.6 to 1.9
CPU minutes a corner against 2.9 to 4.7 for a ``model`` bench run, but with
the logic of this release its cold start at ss_0v665_125c then chose trim
97, where the converter leaves the divide-by-8 without a clock, so the pass
reads the whole ring table (Real-number model of the core, section 2).

Doubled-wire model run. With doubled wires only ``bw_mhz``, ``pm_deg`` and
the jitter budget are read, so that run reads the ring table as the loop
bench's pass does, measures no droop, runs no relock and prints no area,
and only the loop bench's pass runs the model's phase step. The decks that
changed took 95.7, 97.6 and 88.7 CPU seconds before and 46.6, 44.5 and
40.9 after at tt, ss and ff, about 2.5 CPU minutes a whole run. The codes
stayed; the bandwidth moved by at most 0.34 %, the margin by 0.013 degree,
the pole by 0.3 % and the jitter by 0.32 %. The corner's own run keeps the
full table, because the sparse one moved its cold start at ss_0v665_125c
from trim 98 to 97 (Real-number model of the core, section 2).

Mismatch seeds out of reach. Codes 0 and 255 bound every trim code, since
each trim bit adds DAC current, so a seed whose two ends leave 3.2 GHz out
of reach stops after its sparse staircase. 1.5 CPU minutes at tt_0v70_25c
(21.0 to 19.45 on equal charges); codes 0 and 255 of seeds 1 and 3 moved by
at most 0.005 %, and no spur moved.

Logic bench tails. Each stuck-reference case ends 2 us after the lock that
follows the reference's return, each case whose calibration faults ends
2 us after ``cal_fault``, and the model reads its parameter file by bytes.
Run side by side with commit bc7ebe6 on two pinned cores at load averages
of 6 to 8, the bench took 174.3 CPU seconds against 200.9, and its three
faults 132.1, 194.4 and 156.1 against 156.4, 220.4 and 176.2, with the same
output and the same failing cases.

Tried and not kept: KLU. Transient and DC decks were run on ngspice's KLU
solver, decks with a noise or AC analysis on Sparse. A ring-table deck of
the ``model`` bench took 28.7 CPU seconds against 34.1 with the same time
points, and the transistor loop deck at tt_0v70_25c 766 against 782, but in
the clean-clone run of commit 9477079 the pump's DC sweep at ff_0v735_m40c
found no operating point and a divider deck ran out of memory, so every
deck runs on Sparse again (commit 6376870).

Flow placement. The core utilisation of 35 % in place of 40 %, which lets
the setup repair close after global routing (flow notes, section 4), also
left the detailed router no stubborn violations: 13.4 CPU minutes against
18.1 in runs side by side on one core each.
