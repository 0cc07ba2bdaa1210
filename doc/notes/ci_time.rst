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

The budget was met by the clean-clone run of commit a7ad80b on 2026-12-22,
held to two cores: 169.8 CPU minutes and 98.2 minutes of wall time
(attempt 3), and a second such run of a628c12 took 175.8 and 99.7. A
run of a21092a on all eight cores took 188.5 CPU minutes, so the item stays
open. The two runs before it on all eight cores read 353 and 389 CPU
minutes for the same decks. Attempt 4 halves the ``model`` bench, which
runs 12 times in a whole run, and no whole run has been made with it yet.

2. Where the time goes
======================

Every ngspice run writes its CPU time (user and system, read by ``wait4``
when it ends) beside its log, and ``tools/ledger.py`` sums them. In the run of
a7ad80b held to two cores the decks took 166.6 of the 169.8 CPU minutes:

==============================================  ============  ===========
Runs                                             CPU minutes   Share
==============================================  ============  ===========
``model``: corners, doubled wires (6 runs)          40.2          24 %
``model`` inside ``loop`` (3 runs)                  19.3          12 %
``model`` in ``model_c2_decade`` (3 runs)           23.7          14 %
``loop``: transistor loop runs (200 ns)             33.6          20 %
``loop``: pre-runs, ring sweeps and pump bias        7.1           4 %
``ilfd`` (6 runs)                                   32.6          20 %
``osc`` (3 runs)                                    10.1           6 %
==============================================  ============  ===========

The model bench runs 12 times in a whole run: at each corner, at each corner
with doubled wires (for the stretch rows ``loop_bandwidth_wire2x`` and
``phase_margin_wire2x``), inside the ``loop`` bench at each corner (which
must measure its own blocks, since benches share no results), and in the
model fault at each corner: 83 CPU minutes in all. Before attempt 4, in a
model run at ``tt_0v70_25c`` on a quiet machine (``make model`` on
2026-12-22, with its doubled-wire variant beside it; 4.6 CPU minutes) the two
swept lock edges took 2.2 minutes, the two ring-table runs 1.3 and the path
delays 0.2.

The earlier breakdown, from file times of the clean-clone run of 11a10b5 on
all eight cores (356 minutes), is kept below for the attempts that used it.
Its figures are about twice those above for the same decks.

==============================================  ============  ===========
Runs (run of 11a10b5, eight cores)               CPU minutes   Share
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

Each swept lock edge is a slow sweep of the injection frequency through the
ILFD's hold range, because the slip under a sweep comes late by a delay that
grows with the sweep rate (about the two-thirds power of it, as at any
saddle-node of a locked oscillator), and that delay is read as range. The
``ilfd`` bench sweeps at 5e5 of the frequency a second over 4.5 % of it
(90 ns), the ``model`` bench at 1e6 (45 ns), and both hold 6 ns before the
sweep. A faster sweep would read the range wider, which the
``ilfd_lock_range`` row must not gain.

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

Attempt 3 (commit a7ad80b). The run is measured as a 2-core CI would run
it. Both earlier runs used all eight cores of this machine, where
``signoff run`` starts eight benches at once, and each single-thread run was
charged far more CPU time than the same run alone: the ``model`` bench at
``tt_0v70_25c`` took 4.6 CPU minutes with only its doubled-wire variant
beside it (``make model``, 2026-12-22)
against 7.7 to 20.9 minutes for a model run in the eight-wide runs. Whether
the shared cache and memory or the host's cores under this virtual machine
cost the difference was not isolated. The ledger also read file times,
which count waiting as well as running. The attempt changes no bench: every
ngspice run now records its own CPU time from ``wait4`` (with pytest cases
for a busy child, a sleeping one, the exit code and a time-out), the ledger
sums those records and fails on a deck without one, and the whole
``.ci/run`` ran in a clean clone with an empty HOME under ``taskset -c 0,1``
and ``/usr/bin/time``. ``signoff run`` then ran two benches at a time, and
each fault's runs one at a time. The run ended ``SIGNOFF OPEN`` with exit 0
and the same figures as the eight-core runs, in 98.2 minutes of wall time
and 169.8 CPU minutes: within both the 120 minutes and the 180 CPU minutes.
A second run in the same way, of commit a628c12 (documents only), printed
the same figures in 99.7 minutes of wall time and 175.8 CPU minutes (172.5
in the decks), exit 0. A third clean-clone run, of commit a21092a (the
runner's time-out by a timer), as CI runs it on all eight cores, printed the
same figures in 39.7 minutes of wall time and 188.5 CPU minutes (185.0 in
the decks), exit 0. On eight cores the same decks still cost more than on
two, and that run is over the budget, so the item stays open after three
attempts (``ci_cpu_budget`` in ``signoff/pending``).

Attempt 4 (commits 0f70c8d to 1ecec8a). The ``model`` bench gets its ILFD
lock edges from the beat just outside the lock range instead of two slow
sweeps. Outside lock the divider's output runs off half the drive by a mean
beat b with (2b)^2 = (f - C)^2 - W^2, for a drive f, a centre C and a half
range W in drive Hz, which is the model's own equation for the unlocked ILFD
(Real-number model of the core, section 1). Two held drive rates on one side
of the range give that side's edge, C - W or C + W, and no sweep rate enters
it (``beat.lock_edges``). A first run holds the ring 21 % below and above
twice the free-running rate (or at the ring's reach), after the 6 ns start of
the trim reference, for 6 ns each. Its beats aim a second run at one point a
side whose beat should be 250 MHz, or 0.6 of the first beat where that is
less, held for 2.5 beat periods. A first point that the reach holds within
150 MHz of its edge gives the edge alone about the free-running centre, whose
error comes through scaled by the point's distance from the edge over the
half range. A first point at the reach that stays locked reads as the edge,
as the sweep did. Each two-point edge is checked against the edge of its near
point alone, within 1 %. Both runs are the ring driving the ILFD
(``blocks.ilfd_deck``) and read only ``inj`` and the ILFD's outputs. The ring
settings for them come from the bench's ring table and floor instead of a
ring plan run of their own. The steady locked phase was not used, because the
fixed delays of the injector and the output add a phase that follows the
drive rate as the locking relation's own slope does, so only the curvature of
the relation would give the range. The kick pole was not used either, because
the ``ilfd`` bench reads 1029 MHz at tt_0v70_25c where the locking relation
gives 465 MHz from the edges.

The ring table now reads each point over 1.8 periods of the bank estimate
instead of 2.6. Every point moved by at most 0.061 %, 0.035 % and 0.016 %
at ss_0v665_125c, tt_0v70_25c and ff_0v735_m40c (both tables read from one
header and netlist, 2026-12-23).

The ``model`` bench was run with ``signoff sim`` at each corner, with
``KABLOC_WORKERS=1`` and its doubled-wire variant beside it, before (commit
ea359d1) and after (the code of commit 1ecec8a, run at d1a50d2), on
2026-12-23. The CPU minutes of each run, from ``tools/ledger.py``, are listed
below.

=================================  ==========  =========  =====================
Run                                 Before      After      Lock edges, after
=================================  ==========  =========  =====================
tt_0v70_25c                          5.08        3.08        1.01 (2.95 before)
tt_0v70_25c, wires x2                5.07        3.05        1.01 (2.98)
ss_0v665_125c                        8.33        3.00        1.03 (6.46)
ss_0v665_125c, wires x2              6.32        3.62        1.71 (4.47)
ff_0v735_m40c                        7.16        3.67        1.08 (4.78)
ff_0v735_m40c, wires x2              7.06        4.21        1.76 (4.70)
all six                             39.0        20.6
=================================  ==========  =========  =====================

The machine was shared with other benches, at a load average of about 7 on
its 8 cores in the runs before and about 15 in the runs after, so the runs
after read high. The decks that the attempt left alone (staircase, tracking,
path delays, pump, PFD and droop) took 0.70 to 0.80 CPU minutes before and
0.82 to 1.07 after. Commit ea359d1 run again at tt_0v70_25c under the same
load, right after, read 6.33 and 6.31 CPU minutes (3.63 and 3.59 of them in
the lock edges) with the same figures, against 3.08 and 3.05 after, which is 51 %
less. An earlier set of runs after, of commits 70c7c94 to 1ecec8a with the
same figures and edges, read 2.69, 2.68, 2.91, 3.47, 3.59 and 4.17 CPU
minutes. The swept edges took three tries a side at ss_0v665_125c, where the
first hold lay outside the range, so the saving is largest there.

The edges of both methods are listed below, in GHz of the ring.

=================================  ===================  ===================  =============
Run                                 Swept (before)       Beat (after)         Change
=================================  ===================  ===================  =============
tt_0v70_25c                          5.4274, 7.3150       5.4627, 7.2831       +0.65, -0.44 %
tt_0v70_25c, wires x2                5.5463, 7.2504       5.5774, 7.2155       +0.56, -0.48 %
ss_0v665_125c                        5.7393, 7.1021       5.7706, 7.0559       +0.55, -0.65 %
ss_0v665_125c, wires x2              5.8491, 6.9601       5.8791, 6.9197       +0.51, -0.58 %
ff_0v735_m40c                        5.3402, 7.5142       5.3374, 7.4857       reach, -0.38 %
ff_0v735_m40c, wires x2              5.3285, 7.4810       5.3525, 7.4485       +0.45, -0.43 %
=================================  ===================  ===================  =============

Each beat edge lies 0.4 % to 0.65 % inside its swept edge, as expected of a
sweep at 0.1 %/ns (Real-number model of the core, section 4). The low edge at
ff_0v735_m40c lies beyond the ring's reach in both runs and reads the last
locked rate. At tt_0v70_25c, trim code 79, the ``ilfd`` bench's static edges
extrapolated from sweeps at 0.05 and 0.025 %/ns are 5.4535 and 7.2788 GHz
(ILFD and converter design notes, "Failures met on the way"), and the beat
edges lie 0.17 % and 0.06 % above them. A sweep at 0.025 %/ns aimed from the
beat edges read 5.4444 and 7.2914 GHz, as the ``ilfd`` bench's did (a
separate run on the same corner files). The edges now read narrower, so the
model's ILFD pole falls by 1 to 6 %, and the figures moved as listed below.

=================================  ================  ================  ================  ================  ================
Run                                 bw (MHz)          pm (deg)          relock (us)       coldstart (us)    ILFD pole (MHz)
=================================  ================  ================  ================  ================  ================
tt_0v70_25c                          11.107, 11.107    63.60, 63.55      0.235, 0.235      6.58, 6.58        474.9, 457.9
tt_0v70_25c, wires x2                9.827, 9.827      63.78, 63.73      0.245, 0.245      6.543, 6.543      424.8, 408.3
ss_0v665_125c                        9.938, 9.934      63.92, 63.82      0.3125, 0.3125    8.145, 8.148      340.4, 321.2
ss_0v665_125c, wires x2              7.845, 7.842      64.60, 64.49      0.3375, 0.3375    8.188, 8.190      278.6, 261.0
ff_0v735_m40c                        12.228, 12.217    62.15, 62.13      0.1725, 0.1725    8.320, 8.318      542.7, 536.3
ff_0v735_m40c, wires x2              11.002, 11.004    62.03, 62.00      0.200, 0.200      6.153, 6.153      537.9, 523.7
=================================  ================  ================  ================  ================  ================

Band, trim and pump codes are unchanged at every run. The ``loop`` bench at
tt_0v70_25c (commit c633f68, whose model bench takes the same path there)
read a model error of 7.165 % against 7.17 % in the run of a7ad80b, with
the same codes, lock, spur (-62.9 dBc) and power (1.03 mW). It took 20.6 CPU
minutes, of which its model bench took 3.34 and its transistor loop run
13.70 (11.1 in the quieter run of a7ad80b).

Attempt 5 (commits aadde1b to e141f97). Two kinds of run stop where the
bench has read all it needs, and the bench checks that they did. No
row, limit, check, seed, corner or fault changed, and no run reads less
than before.

The swept lock edges of the ``ilfd`` bench end 2 ns after the ILFD's output
has fallen four drive edges out of step, instead of at the end of the sweep.
A swept run reads only the hold's lock and the drive rate over 8 cycles about
the first slip, and in the run of 82b2c1c the first slip came 5 to 80 ns
before the end of its run, and more than 40 ns before it in eight of the ten
runs that slipped. ngspice counts the rising edges of ``inj`` less twice
those of the ILFD output from the end of the hold, every 2 ns of simulated
time, and stops on a vector so that the checks add no breakpoints
(``blocks.slip_control``). A locked count moves by 3 at
most, so a move of 4 takes more than one drive cycle of slip, which comes
after the quarter output cycle that the bench reads as the first slip. A run
that ends early must carry the mark of its log, and one that held lock must
then show its slip, or the bench fails. A sweep that never slips runs to its
end as before, and one whose hold did not lock ends early and is aimed again
as before.

The ``loop`` bench's pump-off pre-run (43 ns, about 2.4 CPU minutes a
corner) is gone. With the pump off ``fb_clk`` does not see the reference, so
the loop run's own pump-off lead-in gives the same ``fb_clk`` edges: ngspice
stops after the ninth edge past release, fits the eight whole periods as
``measure.placement`` does, alters the reference's delay and the pump
enable, and goes on (``lead_in_control`` in ``benches/loop.py``, described
in the loop notes, section 1). The bench fits the same edges again and fails
unless the delay, the pump enable and the end agree with ngspice's within
1 fs. Two things were met on the way. ngspice's ``meas`` keeps seven digits
of its result, which placed the reference 5 fs off the bench's fit, so the
crossings are interpolated in ngspice's vectors instead. An altered PWL sets
no breakpoint, so the run ends on the first 2 ps step at or after its end.
Each ngspice stop also reports the analysis's return, which at the loop's
first stop read "Too many iterations without convergence" (the code of a
step that was being cut) while the run went on, so that report is excused
only on the line right after a requested stop (``spice.error_lines``).

Each changed bench was run with ``signoff sim`` with ``KABLOC_WORKERS=2`` on
2026-12-23, on a machine shared with other benches. The ``ilfd`` bench at
tt_0v70_25c (commit aadde1b) and the ``loop`` bench at tt_0v70_25c (commit
3d548be) ran side by side with the unchanged commit 27d0415, so that both
saw the same load. The ``ilfd`` bench at ss_0v665_125c and ff_0v735_m40c
(commit 3d548be, whose ILFD runs are those of d2cc69c) and the ``loop``
bench at all three corners (commit d2cc69c) are set against the clean-clone
run of 82b2c1c, whose decks ran eight at a time and read high. The ``loop`` bench
at tt_0v70_25c run again at commit e141f97, whose lead-in check is the same
code moved into a function, printed the same figures but its CPU times
(15.2 CPU minutes, the loop run 12.18). The CPU minutes from
``tools/ledger.py`` are listed below.

=============================================  ======  ========  ===============================
Run                                            Before  After     Changed decks, before and after
=============================================  ======  ========  ===============================
``ilfd`` tt_0v70_25c (side by side)            11.3    8.3       edges 5.76, 2.69
``ilfd`` tt_0v70_25c, wires x2 (side by side)  13.7    12.6      edges 8.28, 7.23
``ilfd`` ss_0v665_125c (82b2c1c)               7.7     5.4       edges 4.12, 2.08
``ilfd`` ss_0v665_125c, wires x2 (82b2c1c)     2.7     2.8       none (stops before)
``ilfd`` ff_0v735_m40c (82b2c1c)               9.0     7.2       edges 5.14, 2.91
``ilfd`` ff_0v735_m40c, wires x2 (82b2c1c)     6.3     5.7       edges 2.86, 1.53
``loop`` tt_0v70_25c (side by side)            21.8    see text  pre-run and loop 16.93, 14.64
``loop`` tt_0v70_25c (82b2c1c)                 18.7    15.3      pre-run and loop 15.25, 12.01
``loop`` ff_0v735_m40c (82b2c1c)               20.3    16.2      pre-run and loop 16.77, 12.84
``loop`` ss_0v665_125c (82b2c1c)               17.2    13.1      pre-run and loop 14.10, 10.29
=============================================  ======  ========  ===============================

The side-by-side ``loop`` run of the new code was one that stopped in the
log check above after its loop run had finished, so its bench total is not
given; its loop run took 14.64 CPU minutes against 2.86 and 14.07 for the
pre-run and loop run beside it. The side-by-side ``ilfd`` runs were of
commit aadde1b, whose checks stopped on a number and so set a breakpoint at
each check, which moved its edges by up to 7e-6. The figures below at
tt_0v70_25c are from a rerun of commit d2cc69c on a quieter machine (14.2
CPU minutes for both runs, the swept edges 6.86). With doubled wires at tt_0v70_25c the high
edge slips 6 ns before the end of its sweep and the first low sweep never
slips, so only the second low sweep gains there. Scaled by these runs, the
swept edges of the six ``ilfd`` runs of 82b2c1c (23.3 CPU minutes) would
take about 14.4, and its three pre-runs (7.1) are gone, so a whole run like
that of 82b2c1c should take about 16 CPU minutes less, about 172. The loop
run itself read 14.07 and 14.64 CPU minutes side by side, which leaves that
figure about 0.6 uncertain. The lead makes the whole run that shows it.

The figures that moved most are listed below, with the run of 82b2c1c or
the side-by-side run before and the changed bench after.

=============================  ============================  ==========================
Run and figure                  Before                        After
=============================  ============================  ==========================
ilfd tt: centre_shift_pct       -0.270891                     -0.270884
ilfd tt x2: centre_shift_pct    -0.290162                     -0.290165
ilfd ss: centre_shift_pct       0.29454                       0.294542
ilfd ff: lock_range_pct         33.6565                       33.6564
ilfd ff: centre_shift_pct       0.345626                      0.345605
loop tt: phase_error0_ps        100.052                       100.058
loop tt: spur_dbc               -62.9192                      -62.9213
loop tt: model_error_pct        7.16539                       7.1652
loop ff: phase_error0_ps        100.301                       100.08
loop ff: spur_dbc               -64.4326                      -64.4602
loop ff: model_error_pct        6.8826                        6.87152
loop ss: phase_error0_ps        99.5593                       99.6498
loop ss: spur_dbc               -57.501                       -57.4978
loop ss: model_error_pct        12.2093                       12.2005
=============================  ============================  ==========================

A swept edge is read at the first slip, whose time is quantized by an
output period (about 0.3 ns, or 1.5e-4 of the rate at 0.05 %/ns), and every lock edge
printed the same six digits. The centre shift and the drift offsets and
margins, which take the centre from the edges, moved in their fifth or
sixth digit. The loop's phase errors overlay
those of the run of 82b2c1c cycle by cycle within 0.007 ps at tt_0v70_25c,
0.09 ps at ss_0v665_125c and 0.22 ps at ff_0v735_m40c. At ff_0v735_m40c the initial error came 0.3 ps
above the aimed 100 ps before, because the pre-run's fit was carried over to
another run, and 0.08 ps above it now. The loop run now compares 80
reference cycles at every corner, where it compared 79 at tt_0v70_25c and
ff_0v735_m40c: the reference edge half a period before the end lies at the
end of the comparison window within femtoseconds, and the old stop, written
to 1 ps, fell just short of it there.
Settling, lock, output frequency and edge count printed the same digits,
and power and kick moved in their fifth or sixth digit. The pump bias drift
before enable read 3.6e-5 and 6.8e-5 mV against 1.3e-5 and 3.5e-5 mV
(limit 1 mV).

4. What is left
===============

Before attempt 4 the margin was small: 4 to 10 CPU minutes and about 20
minutes of wall time, and the same decks read about 4 % apart in the two
runs. The fault phase runs one bench at a time, so its three model runs took
about 24 of the 98 wall minutes on two cores. The whole clean-clone run of commit 82b2c1c (2026-12-23, all eight cores)
confirmed attempt 4: the six model runs took 21.8 CPU minutes against 40.2
and the fault's three 10.2 against 23.7. The same run added the ``mismatch``
bench (33.2), the jitter budget, the ``divider`` rows and fault (4.9) and
the longer ``ilfd`` bench (45.0 over six runs against 32.6), and took 187.6
CPU minutes (183.1 in the decks) and 44.3 minutes of wall time, so the
budget is still missed. Attempt 5 should bring such a run to about 172 CPU
minutes. The ways that remain after it, none tried yet:

* the ``mismatch`` bench's staircases (about half of its 33 minutes), read
  in fewer codes around the chosen code once the redesigned trim is
  monotonic;
* aim each ``ilfd`` sweep nearer its edge, so that less of it comes before
  the slip. The describing-function range that the bench prints is two to
  three times the swept range at every corner, so it cannot aim them yet,
  and the Adler range from the pole (``lock_range_adler_pct``) is 9 to 36 %
  off;
* a fault aimed at a shorter check than the model bench at three corners.
