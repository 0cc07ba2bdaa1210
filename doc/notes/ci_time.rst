=====================================
CI time: where the CPU minutes go
=====================================

.. contents::
   :local:

1. The budget
=============

CI may land on a machine with only 2 cores, up to 1.6 times slower a core,
and must finish there within 120 minutes, so one whole ``.ci/run`` must stay
within 120 CPU minutes as measured in a clean-clone run on this machine, as
CI runs it (design review of the logic, the model and the divider's corners,
RV-18). The logic's flow takes about 10 of them. The whole run is ``make test``: pytest, then ``signoff run
signoff/kabloc.toml``, which runs every bench at every corner that a row asks
for, the doubled-wire variants of the stretch rows, and each ``[[fault]]`` on
a patched copy.

Before the flow, the budget was met by the clean-clone runs of commit
0e559dc on 2026-12-23 and of commit a7f6482 on 2026-12-24, on all eight cores
with an empty HOME: 110.0 and 101.0 CPU minutes (102.8 and 94.2 in the
ngspice decks) and 20.7 and 19.8 minutes of wall time, each ``SIGNOFF OPEN``
with exit 0 (section 4). With the flow, the eight-core runs of commits
f9cc0f6, f83538e and da4c959 took 117.1, 123.4 and 122.5 CPU minutes, and
the run of da4c959 pinned to two cores took 135.0 (attempt 8). The run of
commit f56e9e6 took 105.2 on eight cores, within the budget (attempt 9). Earlier budgets
of 180 CPU minutes were met only on two pinned cores (attempt 3), and the
last whole run before attempt 6, of commit bfe83c1, took 147.6.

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

Attempt 6 (logic release). Each bench that a whole run repeats was cut where it
read more than its figures need, and the fault that reran the ``model``
bench at every corner was aimed at a bench of its own. No row, limit, check,
seed or corner changed, and the doubled-wire rows stay at every corner. Each
part was run with ``signoff sim`` on two pinned cores of a machine shared
with the other parts, before and after, on 2026-12-23, so a figure of one
run moves by about 10 % with the load. The whole clean-clone run that
confirms them is given in section 4.

The fault ``model_c2_decade`` (C2 written ten times too large) reran the
whole ``model`` bench at three corners, 9.3 CPU minutes in the run of
bfe83c1. It now fails the row ``filter_capacitor_ratio`` of the ``filter``
bench (commit 7e504fa), which fits R1, C1 and C2 from the loop filter's AC
admittance at three vctrl levels in under a CPU second a corner (PFD, charge
pump and loop filter, section 4). The fault reads a ratio of 3.14 against
the row's 25.4 to 84, and the filter reads 31.39 without it.

The ``mismatch`` bench, in two steps made and run in trees whose commits did
not land (the second landed in commit 30610d3). The first cut the bench's reads: the local staircase dwell in periods of
each code's expected rate, the ring plan over 3 periods, the phase search over
3 cycles reading 2, and the ripple after 3 settling cycles over 5. That ripple
read still held the filter's start from ``.ic``. The drift read after 3
cycles was up to three times the settled one, which moved the residual phase
by up to 0.2 ps and the ripple by up to 0.37 %. The second reads the ripple
after 6 settling cycles over 4, which agrees with a read after 10 within
0.05 uV a cycle of drift and 0.02 % of ripple. It reads the phase search over
2 cycles, taking the second, whose net charge the third repeated within
1e-4 fC. It also runs the trim before the ring plan, so that the five seeds
whose trim fails read the plan's nine bands without band 0's tuning curve,
which only the beat runs use. The bench was run with ``signoff sim`` at
``tt_0v70_25c`` with ``KABLOC_WORKERS=2`` on two cores, one run after another
under the same load (load average 2 to 7 of 8). The bench before the first
step took 23.4 CPU minutes (12.6 minutes of wall time), the first step
took 16.8 (8.9), and the second took 15.8 and 16.9 (8.3 and 9.0) in two runs
that printed the same figures, against 29.3 in the README's ledger of the
whole run of bfe83c1. Unchanged decks read up to 7 % apart between runs. The
shorter plan and search, about 0.3 CPU minutes each, pay for the longer
ripple (0.4 to 0.5), so the second step costs the same as the first within
that spread, and the bench now takes 6.5 to 7.6 CPU minutes less than with
full reads. Every figure stayed within its own tolerance of the full reads
(codes exactly, staircase rates 0.05 %, steps 0.1 percentage point, lock
edges 1 %, static offset and residual phase 0.05 ps, spur 0.1 dB). The steps
within 16 codes moved by up to 0.024 percentage point, seed 6's lock range
from 34.78 % to 34.98 %, the static offsets by up to 0.002 ps, the residual
phases by up to 0.004 ps and the spurs by up to 0.015 dB. The worst spur is
still seed 4's, -76.29 dBc against -76.30 dBc (limit -32 dBc), and five seeds
still give no lock range after trim. Seeds 1 and 3, whose ILFD runs far below
the staircase prior, read their sparse codes twice (1.1 CPU minutes), because
the first dwell holds fewer than 4 periods. The figures of every seed are in
the mismatch bench notes, section 5.

The ``ilfd`` and ``osc`` benches (commit 30610d3). The ``ilfd`` bench
reads both lock edges from the beat just outside the range
(``beat.lock_edges``), as the ``model`` bench has done since attempt 4 and
the ``mismatch`` bench does, instead of two slow sweeps. Its ring plan, which
only aims the runs and picks the band, is read over 3 periods of each point
and must hold 2, as the ``mismatch`` bench's is. The swept edges are kept
behind ``KABLOC_EDGES=swept`` to cross-check the beat, and only that mode
prints ``lock_sweep_pct_per_ns``. The ``osc`` bench first reads bands 0 and
31 at 0.20 V in a short probe, and sizes each window for 4 periods of 0.9
times its band's rate there, accepting 3, instead of 7 periods of a fixed
prior on the slow side of the typical corner, accepting 5. That prior left
windows of about twelve periods at ff_0v735_m40c, and at ss_0v665_125c 14 of
the 98 windows were run again (Oscillator, replica bias and clock buffer,
section 4). No row, limit, check, seed, corner or fault changed.

Each bench was run with ``signoff sim`` at the three corners, which runs the
doubled-wire variants of the ``ilfd`` bench beside it, with
``KABLOC_WORKERS=2`` under ``taskset`` on two cores, before (the unchanged
code) and after, on 2026-12-23. The machine was shared with other benches,
and two ``osc`` runs at ss_0v665_125c that printed the same figures read
1.95 and 2.16 CPU minutes, the first with 0.08 more in a rerun probe, so a
run is good to about 10 %. The CPU minutes of each run from
``tools/ledger.py`` are listed below, with those of the edge and plan decks
before and after.

=====================================  ======  =====  ============  ============
Run                                    Before  After  Edge decks    Plan deck
=====================================  ======  =====  ============  ============
``ilfd`` tt_0v70_25c                   4.37    3.17   1.65, 0.70    0.40, 0.20
``ilfd`` tt_0v70_25c, wires x2         4.18    3.44   1.24, 0.74    0.39, 0.20
``ilfd`` ss_0v665_125c                 3.89    2.95   1.22, 0.67    0.50, 0.25
``ilfd`` ss_0v665_125c, wires x2       2.22    1.85   none          0.47, 0.37
``ilfd`` ff_0v735_m40c                 3.59    3.01   0.99, 0.58    0.43, 0.19
``ilfd`` ff_0v735_m40c, wires x2       4.76    3.84   1.91, 1.22    0.42, 0.19
``osc`` tt_0v70_25c                    2.50    1.60
``osc`` ss_0v665_125c                  3.22    2.16
``osc`` ff_0v735_m40c                  3.02    1.43
all nine                               31.75   23.45
=====================================  ======  =====  ============  ============

The doubled-wire run at ss_0v665_125c stops at the centre lock before and
after, as it did in the whole run. The ``osc`` bench's ring runs took 2.46,
3.17 and 2.96 CPU minutes before and 1.55, 2.10 and 1.37 after, the probe
included.

The nine runs took 8.3 CPU minutes (26 %) less. Scaled run by run to the
ledger of the last whole run (27.8 and 10.4 CPU minutes for the two
benches), the cut is about 5.7 on the ``ilfd`` runs and 4.2 on the ``osc``
runs, 9.9 CPU minutes in all, so the aim of 10 is met only as closely as a
whole run will show. The ring plan read over 3 periods gives 1.2 of the 8.3.

The beat edges come from drive rates held for several nanoseconds, so no
sweep rate enters them. At tt_0v70_25c, code 79, they lie 0.06 % inside and
0.06 % outside the static edges that two sweep rates extrapolate to, and
the range reads 28.667 % against 28.672 % between the static edges. Against
the sweep at 0.05 %/ns every high edge moves in, by 0.04 to 1.17 %, and
every low edge that the ring reaches moves in, by 0.25 to 0.37 %, so each
range reads 0.4 to 1.3 points narrower. At ff_0v735_m40c the low edge lies
beyond the ring's reach with both methods, and each reads the rate held
locked 1 % inside the reach, which is a bound. The beat reads it 0.02 %
lower than the sweep's last eight drive cycles, from the ring's landing and
not from the ILFD, and the range there still reads 1.1 points narrower. The
edges and ranges are listed below (ILFD and converter design notes, "Lock
edges from the beat").

=================================  ===========================  ===========================
Run                                 Swept edges (GHz), range     Beat edges (GHz), range
=================================  ===========================  ===========================
tt_0v70_25c                          5.4371, 7.3014, 29.270       5.4570, 7.2830, 28.667
tt_0v70_25c, wires x2                5.5283, 7.2517, 26.969       5.5489, 7.1856, 25.705
ss_0v665_125c                        5.7478, 7.0875, 20.875       5.7623, 7.0583, 20.219
ff_0v735_m40c                        5.2706, 7.5714, 35.833       5.2694, 7.4827, 34.714
ff_0v735_m40c, wires x2              5.3311, 7.4620, 33.314       5.3486, 7.4587, 32.951
=================================  ===========================  ===========================

The figures taken from the edges moved with them: the centre shift by 0.01
to 0.70 points (within its 1.5 % plan bound at every run), and the drift
offsets and margins by up to 0.7 and 0.41 points, with every lock and
reach flag unchanged. The plan read over fewer periods moved its rates by
at most 0.05 % at tt_0v70_25c and ff_0v735_m40c, and with them the aim of
the centre step and the length of each lock window. The tracking poles,
read from a kick over eight output periods, moved by up to 2.9 %
(``tracking_pole_mhz_v050`` 1486.6 to 1529.7 MHz at ff_0v735_m40c with
doubled wires, against the 150 MHz limit), and the Adler range taken from
the pole and the edges by up to 1.2 %. The figures read at the centre drive
moved by up to 0.13 % (tail capacitance and swing at ss_0v665_125c), and
the powers by 0.02 % at most. The trim, tracking-ratio, code and lock figures
printed the same digits. The ``osc`` bench's rates moved by at most 0.03 %
at tt_0v70_25c and ff_0v735_m40c and 0.12 % at ss_0v665_125c, Kvco by at
most 0.17 % and 0.62 %, and the band overlaps by at most 0.03 and 0.13
points, with ``band_low``, ``band_high`` and ``band_overlap`` at 3.551,
9.923 and 10.800 at tt_0v70_25c (3.551, 9.923 and 10.801 before). After a
band step at ss_0v665_125c the ring's rate still falls by about 0.1 % over
2 ns, which a window of four periods reads up to 0.12 % high against the
ten-period reruns of the old bench.

The ``loop`` bench's probe and lead-in (commit 30610d3). The ring probe at the model's
band steps vctrl from 0.20 V only up to the first grid point at least 10 mV
above the model's own lock point (0.40 V at all three corners) instead of
up to 0.50 V. Where that point falls short of 6.4 GHz, the whole grid is
swept. Each point that the probe reads is reached by the same steps and
holds as before, so every rate, ``vctrl0_v`` and ``kvco_ghz_per_v`` printed
the same digits. The check that the probe's rate rises with vctrl now covers
only the points up to 0.40 V, a narrower check than before. A first try that read only the points about the lock
point, led in from one grid point lower, read 6.3102 and 6.4852 GHz at 0.35
and 0.40 V at tt_0v70_25c against 6.3097 and 6.4849 GHz. That moved
``vctrl0_v`` by 0.12 mV and Kvco by 0.15 %, so it was dropped. The pump-off
lead-in of the loop run now fits five ``fb_clk`` periods instead of eight,
so pump enable comes three reference periods (7.5 ns) earlier, and the loop
run covers 232 ns instead of 240 ns. The bench was run with ``signoff sim``
under ``taskset -c 0,1`` with ``KABLOC_WORKERS=2`` on 2026-12-23, before
(the unchanged code) and after, one run after the other at each corner, on
a machine shared with other benches. The CPU minutes from
``tools/ledger.py`` are listed below.

=================  ==========  =========  ==============================
Run                 Before      After      Loop run, sweep in s (before)
=================  ==========  =========  ==============================
tt_0v70_25c          11.9        11.7       558, 13.8 (568, 20.5)
ss_0v665_125c        10.7        11.1       530, 13.8 (515, 16.6)
ff_0v735_m40c        13.9        12.6       615, 15.8 (681, 21.7)
all three            36.5        35.4
=================  ==========  =========  ==============================

The loop run advances at the 2 ps step all through (1.98 ps mean step at
tt_0v70_25c), so its CPU time follows its length, and the cut is about 3 %
of it and 6 ns of the probe's 21 ns, or about 0.4 CPU minutes a corner. The
unchanged model decks read 125 and 133 s at tt_0v70_25c and 110 and 124 s
at ss_0v665_125c, so the load moved each run by more than the cut. The aim
of 10 CPU minutes over the three runs was not reached. The run is 80 % of
the bench, and its 200 ns after pump enable are held by the lock test and
the settling check. After the 100 ps step the phase error creeps back on
the R1 C1 tail, and a line fitted to the last 20 errors moved 0.104, 0.116
and 0.093 ps a cycle at tt, ss and ff at the end of the run, against the
0.15 ps limit of ``locked``. The waveforms of the runs before, cut short,
fail ``locked`` in runs shorter than about 176 ns at tt and 181 ns at ss,
and at ff a run of 180 ns settles (88.75 ns after pump enable) after its
spur window starts. The lead-in cannot start earlier either, because vctrl
recovers from the ring's enable until about 15 ns, and the first
``fb_clk`` period after release is still 0.5 ps short at tt. The figures
that moved are listed below, before and after.

=================================  ==============  ==============
Run and figure                      Before          After
=================================  ==============  ==============
tt: phase_error0_ps                 100.052         100.054
tt: spur_dbc                        -63.3839        -63.3777
tt: model_error_pct                 7.34082         7.35508
tt: kick_mv                         -0.0755         -0.0744
tt: vbp_drift_mv                    3.7e-5          1.1e-4
ss: phase_error0_ps                 99.6731         99.7184
ss: spur_dbc                        -57.6927        -57.7559
ss: model_error_pct                 12.0477         12.0036
ss: kick_mv                         0.00602         0.00614
ss: vbp_drift_mv                    0.0022          0.0044
ff: phase_error0_ps                 100.060         100.082
ff: spur_dbc                        -64.0451        -64.0448
ff: model_error_pct                 9.47102         9.46700
ff: kick_mv                         -0.0432         -0.0392
ff: vbp_drift_mv                    6.0e-5          6.1e-5
=================================  ==============  ==============

The codes, ``vctrl0_v``, Kvco, ``locked``, ``settle_ns`` (28.75, 26.25 and
88.75 ns), ``clk_edges``, ``error_growth_ps``, power and the output frequency
printed the same digits. The phase errors overlay those before cycle by
cycle within 0.020 ps at tt, 0.24 ps at ss and 0.021 ps at ff. At ss the
``fb_clk`` period still shortens by about 0.03 ps a period through the
lead-in while vctrl creeps up, so the shorter fit delays the reference by
1.75 ps less and the step starts 0.045 ps nearer 100 ps. The pump bias drift is read over the 10 ns before
pump enable, which now starts about 1.6 ns after the bias hold ends instead
of 9 ns, and stays far under its 1 mV limit.

The ``logic`` bench (commit 7e504fa). The bench runs three times in
a whole run: alone, and under the faults ``logic_lock_before_check`` and
``logic_check_miss_kept``. No case, check, stimulus or limit changed. In a
run on two pinned cores of a quiet machine, with the CPU time of each
simulator run read from ``wait4``, the bench took 140 CPU seconds: 20 in the
Verilator build, 6 in the Verilator runs and 114 in the Icarus runs, of
which the three ``offset_lock_*`` cases, whose 200 us of lock must stay,
took 55. Icarus reads every real variable through its VPI handle, which
took about 40 % of its time, and reads a word of a real array in about a
third of that. The reals of the model's integration are now words of one
array, with the same equations in the same order, the pump current is
computed in line and the filter step and the rates are called from fewer
places. Verilator compiles the model as one unit without precompiled
headers, which takes about 6 CPU seconds less. Every log of the 142
simulator runs of the bench is the same as before, line for line, apart
from the simulators' own timing lines, and so are the logs of the model
bench's cold start, relock and step runs at tt_0v70_25c. Each fault still
fails the same cases (12 and 6, in both simulators) with the same output.
The bench and the faults were run before (on the tree before this change,
whose commit did not land) and after in
turn with ``KABLOC_WORKERS=2`` on two cores, at load averages of 2.1 to
2.8, on 2026-12-23. Their CPU seconds (``/usr/bin/time``) are listed below.

===================================  =============  =============
Run                                   Before         After
===================================  =============  =============
``logic``                             141.3, 138.4   97.7, 88.7
``logic_lock_before_check``           146.9          103.8
``logic_check_miss_kept``             169.4          128.1
all three, the bench at its mean      456            325
===================================  =============  =============

The three runs take about 2.2 CPU minutes less, 29 % of their 7.6. The
Icarus runs fell by 33 to 38 % and the Verilator build by about 30 %, and
the Verilator runs were left as they were. The aim of half was not reached:
the interpreter's own cost of the RTL and of the model's events is left,
and fewer events or a coarser step would move the model's figures, which
the ``model`` bench also uses. A ``signoff sim`` pair read 133.7 and 96.1 CPU
seconds at load averages of 2.6 and 3.2, and a pair at 7.5 and 7.2 read
142.2 and 122.9, so a figure of one run moves by 10 to 20 % with the load.

The ``loop`` bench's step. The transistor loop run advances at its maximum
step all through, so its CPU time follows the step. Probes and loop now
share a 3 ps step instead of 2 ps, which is 52 steps a period of the ring at
6.4 GHz, above the 50 a cycle that a frequency needs with the trapezoidal
rule. The bench was run at each corner on the code before the change, with
``KABLOC_STEP`` set to 2p and 3p, side by side on pinned pairs of cores, on
2026-12-23. The loop run took 10.92, 9.62 and 10.87 CPU minutes at
2 ps and 7.89, 7.52 and 8.70 at 3 ps at tt, ss and ff, and the bench 11.18,
9.86 and 11.15 against 8.08, 7.69 and 8.92, about 7.5 CPU minutes less over
the three. The figures of both steps are listed below.

================================  =================  =================
Run and figure                    2 ps               3 ps
================================  =================  =================
tt: vctrl0_v, kvco_ghz_per_v      0.37577, 3.5052    0.37727, 3.4992
tt: spur_dbc, power_mw            -63.406, 1.2009    -63.286, 1.2034
tt: model_error_pct               7.417              7.331
ss: vctrl0_v, kvco_ghz_per_v      0.35889, 3.9217    0.36016, 3.9113
ss: spur_dbc, power_mw            -57.724, 1.0015    -57.718, 1.0035
ss: model_error_pct, settle_ns    12.027, 26.25      12.032, 63.75
ff: vctrl0_v, kvco_ghz_per_v      0.37083, 3.1679    0.37264, 3.1625
ff: phase_error0_ps, spur_dbc     100.07, -64.081    100.3, -63.598
ff: model_error_pct, power_mw     9.528, 1.4929      9.5735, 1.4973
================================  =================  =================

The ring reads about 0.05 % slower at 3 ps, so the preset vctrl sits 1.3 to
1.8 mV higher and Kvco 0.17 to 0.27 % lower, and the codes, ``locked``, the
edge count and the output frequency are the same. The spur moved by up to
0.5 dB at ff_0v735_m40c against its -32 dBc limit, the power by 0.3 % and
the model error by 0.09 points. At ff_0v735_m40c the reference is placed
0.3 ps further from the aimed 100 ps, because the pump enable's corners fall
within a step of their times. The settling at ss_0v665_125c reads 63.75 ns
against 26.25 ns: the undershoot there reaches -28.381 ps against a final
error of -18.376 ps, 0.005 ps beyond the 10 ps band, so the figure moves to
the next crossing of the band, while the errors of the two runs lie within
0.14 ps of each other (the 2 ps run's undershoot reached -28.277 ps). The spur and power windows still start after it.

Attempt 7 (logic release). The benches of attempt 6 were run whole in an earlier
session on another machine of the same kind, twice, in 99.5 and 106.5 CPU
minutes, but those commits did not land. The same work was committed again
as commits 7e504fa, 30610d3 and fa373dd, and the clean-clone run of fa373dd
on this machine took 124.9 CPU minutes (117.0 in the decks) and 23.5 minutes
of wall time, with every figure of the runs before it. A deck read again on
a quiet core here (``ring_table_00`` of the ``model`` bench at
tt_0v70_25c) took 32.8 CPU seconds against 30.2 in the whole run, so the
whole run is not charged more for running on eight cores at once, and this
machine charges the same decks about 20 % more than the earlier one. Two
cuts were made, with no row, limit, check, seed, corner or fault changed.

The ``loop`` bench runs the ``model`` bench's own code at its corner to take
the model's codes and its phase step, and 17 of its decks were the
``model`` bench's decks text for text, apart from the folder of the
included ``header.spice`` and ``cells.spice``, whose contents differ only in
a comment line. They took 7.9 CPU minutes of the run of fa373dd. Now
``spice.run`` keys every deck by its text with each included file replaced
by a digest of its content without comment lines, and by its
``.spiceinit``. The first run of a key in a sign-off run holds a lock on
it, a run that passed every check is kept (as hard links) in
``.deck_reuse`` beside the bench folders, which signoff empties at the start
of each run, and a later caller of the same key copies its files, is
charged 0 CPU seconds and writes a ``.reused`` file naming the run it took.
The reused results then go through the same checks as a fresh run. A fault's
copy has its own store. The eleven cases of ``tests/test_deck_reuse.py``
run a stand-in for ngspice. In the run of 0e559dc all 51 reused decks were
the ``loop`` bench's, and every figure of the ``model`` and ``loop`` benches
equals that of the run of fa373dd.

The ILFD runs with the ring stopped (``blocks.ilfd_frequencies``: the sparse
and local staircases and the tracking runs) ran at the 2 ps of the ring
decks, 156 steps a period at 3.2 GHz. The trapezoidal runs read a rate low
by about 1.9 (f h)^2 (a staircase deck at tt_0v70_25c, run at 2, 3 and 4 ps,
read -0.02 % at 3.2 GHz and -0.07 % at 6.4 GHz at 3 ps against 2 ps, and
-0.04 % and -0.17 % at 4 ps), and the ring decks hold 78 steps a period at
6.4 GHz with 2 ps. Each of these runs now takes the coarsest step, in
0.1 ps, that holds 78 steps in a period of the fastest rate that its plan
expects, kept within 2 to 4 ps. That rate is the prior times 2 (the prior
misses seed 8 of the ``mismatch`` bench by 2.1 times at code 0) or a rate
from measured codes times 1.25. A run that reads faster than the rate that
sized its step is run again at a step sized from what it read, and fails if
it reads faster again. The staircases include code 255 and stay at 2 ps.
The local runs stepped at 2.6 to 2.7 ps and the tracking runs at 2.2 ps in
the ``ilfd`` bench at tt_0v70_25c, and the local runs at 2.8 to 4 ps in the
``mismatch`` bench. The decks whose step changed took 383.0 CPU seconds
at tt_0v70_25c in the whole run of fa373dd, and 248.4 in runs of the two
benches there with ``signoff sim`` on two pinned cores each of a shared
machine (2026-12-23). Twenty cases in
``tests/test_blocks.py`` cover the rule.

The whole runs of fa373dd and 0e559dc printed the same figures in every
bench but ``ilfd`` and ``mismatch``. There the free-running rates moved by at
most 0.027 % (``ilfd`` at ff_0v735_m40c, 3.19852 to 3.19765 GHz), the trim
steps by at most 0.022 percentage point (the largest step at ff_0v735_m40c,
0.692 % at code 28 to 0.714 % at code 30), the lock edges by at most
0.125 % and the lock ranges by at most 0.12 point (``lock_range_pct``
28.667 to 28.578 % at tt_0v70_25c, 32.951 to 32.835 % at ff_0v735_m40c with
doubled wires), within the tolerances of attempt 6 (rates 0.05 %, steps 0.1
point, edges 1 %). Every chosen code, trim, band and tracking code, the
static offsets, residual phases and spurs of the ``mismatch`` bench printed
the same. The figures of the centre run, which is aimed from the
free-running rate, moved with it: the tracking poles by up to 1.8 %
(1637.97 to 1609.28 MHz at 0.20 V at ff_0v735_m40c, against the 150 MHz
limit), the centre shift by up to 0.05 point (-0.249 to -0.203 % at
tt_0v70_25c, against 1.5 %), and the drift margins by up to 0.36 point,
with every lock and reach flag unchanged. At tt_0v70_25c with doubled
wires, 3.2 GHz now lies 0.0026 % below the midpoint of codes 88 and 89
against 0.0117 % before, so a change of 0.003 % in that staircase would
change the chosen code there.

A review of this change found that the deck store's hard links could carry
a later write in the same folder into a stored run, and that the store was
also made outside a sign-off run (under ``build/`` by the behavioural make
target, where nothing empties it). The store now links only the log and the
data file, which ``spice.run`` replaces by new files on every run, copies
every other output, and is made only beside the bench folders of a
sign-off run, so the ``mismatch`` seeds, which never share a deck, get
none. The review also found that the ``mismatch`` bench's dwell margin
(0.9) was folded into the rate that sized the local staircase's step, so
the step was sized for 1.125 times the expected rate against the stated
1.25. The rate is now passed unscaled and the dwell keeps its length. The
local steps became finer (seed 2 from 3.1 to 2.8 ps), and the clean-clone
run of a7f6482 printed the same figures as that of 0e559dc in every bench
but ``mismatch``, where free-running rates moved by at most 0.006 %, steps
by at most 0.0015 point, lock ranges by at most 0.021 point, and seed 8,
which has no trim code for 3.2 GHz in either run, now names code 2 instead
of 3 as its nearest (the two lie within 16 kHz of each other). The worst
spur, the static offsets and the five seeds without a range are the same.

Attempt 8 (flow release). The logic's flow joined the run. The first whole run
with it, of commit f9cc0f6 on 2026-12-24, took 117.1 CPU minutes on all
eight cores, of which the ``flow`` bench took 9.3 and its fault's copy 0.2.
The run of commit f83538e, whose decks are the same, took 123.4, past the
budget, with the same decks charged 5 % more and the flow at 10.0. Four
settings of the flow were tried for the detailed router's time, which is two
thirds of the flow's, and none saved more than 6 % (``doc/notes/flow.rst``,
section 5).

The cut: with doubled wires the ``ilfd`` bench now measures the lock range
alone, which is all that the specification asks of doubled wires, and leaves
out the tracking run, the window-end and drift steps of the centre run, and
the drift runs at the other two temperatures. A ``signoff sim`` run at
tt_0v70_25c read the same lock range with doubled wires (25.705 %) in 2.8
CPU minutes against 4.4, and the six ``ilfd`` runs of the whole run went
from 23.6 to 20.1. That run, of commit da4c959, still took 122.5 CPU
minutes on eight cores, because the same decks were charged about 5 % more
again (the ``mismatch`` bench read 18.2, 18.9 and 19.7 in the three runs).
A clean-clone run of da4c959 pinned to two cores with ``taskset -c 0,1``,
as CI's smallest machine runs it, took 135.0 CPU minutes (8011.9 s of user and 87.1 s
of system time) and 69.9 minutes of wall time, and ended SIGNOFF OPEN with five faults of
five caught. It misses the budget there too, so the run stands in ``signoff/pending``
(``ci_time``). Its wall time, scaled by 1.6 for a slower core, is about 112
minutes, an estimate that lies under CI's 120 minutes, but the CPU budget
that stands for it was missed by 2.5 to 15 minutes in the last two runs.
The next cut had to come from the decks (attempt 9).

Attempt 9 (flow release). The ``model`` bench read the ILFD's lock edges
with beat runs of its own, at the code nearest 3.2 GHz of its own staircase
and on a ring plan drawn from its own ring table, 6.8 CPU minutes over its
six runs in the run of da4c959, while the ``ilfd`` bench read the same
edges with its own beat runs. The ``model`` bench now takes the ``ilfd``
bench's: both call ``blocks.trim_search`` (the sparse staircase beside the
ring plan with the ILFD stopped, then the codes about the estimate) and
``beat.lock_edges`` with the same arguments, and the ``ilfd`` bench lists
every block, as the ``model`` bench does, so that both netlists are the same
and the decks are the same text. The deck store then runs them once a
sign-off run. The clean-clone run of commit f56e9e6 (2026-12-24, eight
cores, empty HOME, ``/usr/bin/time`` around ``.ci/run``) took 105.2 CPU
minutes (6240.2 s user, 71.3 s system) and 20.2 minutes of wall time, and
ended SIGNOFF OPEN with exit 0 and five faults of five caught: the budget
is met. The six ``model`` runs took 15.2 CPU minutes against 21.7, and 92
deck runs came from the store. Only the ``model`` bench's figures moved:
the tracking pole by 0.1 to 0.5 % (1.9 % at ss_0v665_125c with doubled
wires), the bandwidth, margin and jitter in the fourth digit or less, with
the same codes; every figure of the ``loop``, ``ilfd``, ``osc``,
``mismatch``, ``divider``, ``logic`` and ``flow`` benches is the same,
digit for digit. The same decks were charged less than in the run of
da4c959 (``mismatch`` 17.6 against 19.7, the three ``loop`` runs 27.1
against 29.6), and on the charges of da4c959 the run would have read about
116. It was not repeated on two pinned cores.

Two cuts were tried on the way and not kept. The first also gave the
``model`` bench the ``ilfd`` bench's staircase and ran no jitter budget with
doubled wires; its clean-clone run, of commit 8ad15ea, took 93.2 CPU
minutes, but the cold start at ss_0v665_125c then chose trim 97 in place
of 98, and the transistor loop's divide-by-8 never ran there
(``doc/notes/ilfd.rst``, open failures: the converter at the slow corner),
so the ``loop`` bench stopped. The jitter budget with doubled wires is the
test of RV-08 in the design review, so it stays, and the model keeps its
own staircase until the converter is redesigned.

4. What is left
===============

The whole clean-clone runs of commits 0e559dc (2026-12-23) and a7f6482
(2026-12-24), each on all eight cores with an empty HOME and
``/usr/bin/time`` around ``.ci/run``, confirmed attempt 7. They took 110.0
and 101.0 CPU minutes and 20.7 and 19.8 minutes of wall time, against 124.9
and 23.5 for the run of fa373dd on the same machine, and each ended
``SIGNOFF OPEN`` with exit 0: every failing row is on ``signoff/pending``
and the four faults were caught. The three ``loop`` runs, whose decks are
the same in both, were charged 28.2 and 25.2 CPU minutes, so a run moves by
8 to 9 % from one to the next here. The ledgers (``tools/ledger.py``) are
listed below by bench, beside those of fa373dd and bfe83c1 (the latter on
the earlier machine).

=====================================  ===========  ===========  ===========  ===========
Runs                                   bfe83c1      fa373dd      0e559dc      a7f6482
=====================================  ===========  ===========  ===========  ===========
``loop`` (3 runs)                      42.6         37.7         28.2         25.2
``mismatch``                           29.3         20.7         18.0         17.2
``ilfd`` (6 runs)                      27.8         25.4         24.1         21.9
``model`` (6 runs)                     20.1         21.8         21.0         19.2
``osc`` (3 runs)                       10.4         6.6          6.9          6.4
``divider`` (3 runs) and its fault     4.4          5.0          4.4          4.3
fault ``model_c2_decade``              9.3          under 0.1    under 0.1    under 0.1
``filter`` (3 runs)                    none         under 0.1    under 0.1    under 0.1
all decks                              143.8        117.0        102.8        94.2
logic, reset, pytest and Python        3.8          7.9          7.2          6.8
whole run                              147.6        124.9        110.0        101.0
=====================================  ===========  ===========  ===========  ===========

The flow took that margin and more (attempt 8), and attempt 9 won it back:
the run of f56e9e6 was charged 27.1 CPU minutes in the three ``loop`` runs,
17.6 in ``mismatch``, 18.2 in the six ``ilfd`` runs, 15.2 in the six
``model`` runs, 6.6 in ``osc``, 4.5 in ``divider`` with its fault, 9.5 in
the flow with its fault and 6.9 outside the decks and the flow (each rounded), 105.2 in
all. The eight-core run of da4c959 before it was charged 29.6 CPU minutes in the three ``loop`` runs, 19.7 in
``mismatch``, 20.1 in the six ``ilfd`` runs, 21.7 in the six ``model``
runs, 7.4 in ``osc``, 5.1 in ``divider`` with its fault, 10.3 in the flow
with its fault, and 8.6 outside the decks and the flow. The loop's transistor run is the largest single cost (7.6 to 9.7 CPU
minutes a corner over the two runs), held at 200 ns after pump enable by its lock test. The margin of
about 15 minutes is less than the run-to-run spread here would like (about
8 %), and the ways that remain, none tried yet, are:

* the ``mismatch`` bench's staircases, read in fewer codes around the
  chosen code once the redesigned trim is monotonic, and the sparse
  staircase read twice for seeds whose ILFD runs far below the prior (seed
  1's second read took 1.3 CPU minutes at 2 ps, although that seed never
  runs above 1.63 GHz);
* a settling of the loop's phase error that does not creep on the R1 C1
  tail, which would let the lock test pass on a shorter run;
* one ring table and one ILFD staircase shared by the ``osc``, ``ilfd``
  and ``model`` benches (RV-17), which the ``model`` bench's staircase
  waits on the converter's redesign for (attempt 9).
