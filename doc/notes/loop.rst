==========================
Closed loop: notes
==========================

1. Loop bench
=============

The ``loop`` bench runs the whole transistor core (``analog/pll_core.sp``) at
one corner, from presets that it measures itself at that corner. It shares no
result with any other bench and writes no cache.

The bench first runs the whole ``model`` bench at its corner (the same
script), and takes the band, trim and pump codes that the model's cold start
with the real logic chose. The pump code therefore comes from the logic's
pump table, never from a measured gain. A ring probe (bias, ring, and the
core's loads on the three taps) then steps vctrl at that band in 50 mV steps
from 0.20 V up to the first grid point at least 10 mV above the model's own
lock point, and the lock point and Kvco are interpolated between the two
points around 6.4 GHz. Each point is reached by the same steps and holds as
in a sweep of the whole grid up to 0.50 V, so it reads the same rate. A point
reached by a larger step or from the ring's start reads up to 0.01 % apart,
so the sweep always starts at 0.20 V. Where the last point falls short of
6.4 GHz, the whole grid is swept. The probe's check that the rate rises with
vctrl therefore covers the points up to 0.40 V and no longer the band above
them. Only the two points around 6.4 GHz set the lock point, and the band's
upper end is read by the ``osc`` bench at 0.50 V.
Every probe frequency must agree within 0.3 % between the two halves of its
window, or the bench fails. Without the model bench the loop bench falls back
to its own binary searches of band and trim, sweeps the whole grid, and then
prints no ``model_error_pct``.

The loop run starts with the pump off. The ILFD check path (``div2_en`` and
``chk_run``) is enabled with the ring, as the logic runs it from the
alignment on and through lock, so the power includes it. In a run at
``tt_0v70_25c`` on 2026-12-23 (``signoff sim``) the check path moved the
power from 1.19 to 1.20 mW and the spur from -63.3 to -63.4 dBc against the
whole run of commit bfe83c1, with the same codes and lock.

At the start vctrl is held at the preset by ``.ic``
through the filter, the ring and ILFD start on an enable edge, and ``div_run``
is released on the sixth reference edge. The first five whole ``fb_clk``
periods after release are fitted by a line, and the reference is delayed so
that ``fb_clk`` trails it by 100 ps at the seventh edge. The pump is enabled
half a reference period before that edge. A positive phase error means that
``fb_clk`` lags the reference, so the loop answers it with UP pulses.

With the pump off ``fb_clk`` does not see the reference, so this pump-off
lead-in of the loop run places the reference itself. ngspice stops once
``fb_clk`` has made six edges after release, fits them, alters the
reference source's delay and the pump enable's PWL, and resumes (the control
lines of ``lead_in_control`` in ``benches/loop.py``). The reference is
undelayed up to that stop and may make one short pulse there, where the two
waveforms differ. The delayed reference edge half a period before pump
enable must come at least 0.3 ns after the stop, so that the PFD has seen a
delayed edge and its ``fb_clk`` partner and is idle at pump enable, as in a
run delayed from the start. The bench fits the same edges again with
``measure.placement`` and fails unless the delay, the pump enable and the
end of the run agree with ngspice's within 1 fs. Until attempt 5 of the note
on CI time a separate pump-off pre-run of 43 ns made the fit, and the loop
run then repeated its first 40 ns.

The core starts from a supply ramp, and the pump's bias ``vbp`` would take
about 100 ns to settle from it. The bench therefore finds ``vbp`` from an
operating point of the pump alone at full supply with ``pump_en`` high, and
holds ``xcore.xpump.vbp`` there through a 1 kOhm switch until 20.5 ns. The
bench fails if ``vbp`` moves by more than 1 mV in the 10 ns before pump
enable, as in the real sequence, where the bias has long settled when the
pump is enabled after calibration. With pump enable at about 32 ns that
window starts about 1.6 ns after the release, and ``vbp`` moved by about
1e-4 mV in it at tt_0v70_25c.

The loop run goes on for 200 ns after pump enable (it ran 250 ns before
attempt 2 of the note on CI time, ``ci_time.rst``), to the first time step
at or after that (an altered PWL sets no breakpoint, so the end and the
enable's corners fall within a 3 ps step of theirs). The spur and power are read over the last
40 reference cycles, and the bench fails if the loop settles (every error
within 10 ps of the last) after that window starts. Probes and loop share one
3 ps maximum step, 52 steps a period of the ring at 6.4 GHz (attempt 6 of
the note on CI time). The phase error of every reference cycle is written to
``loop_phase_error.csv`` in the run folder. The model's phase error after the
same initial error, at the same codes, is compared cycle by cycle over at
least 40 common cycles.

The run length is set by the lock test and by the settling check. After the
100 ps step the phase error overshoots and then creeps back on the R1 C1 tail
(72 ns). A line fitted to the last 20 errors moved 0.104, 0.116 and
0.093 ps a cycle at tt_0v70_25c, ss_0v665_125c and ff_0v735_m40c at the end
of the 200 ns run, against the 0.15 ps limit of ``locked``. The error
settled within 10 ps of its last value 28.75, 26.25 and 88.75 ns after pump
enable. Cut short, the same waveforms fail ``locked`` in runs shorter than
about 176 ns at tt_0v70_25c and 181 ns at ss_0v665_125c, and at
ff_0v735_m40c a run of 180 ns settles after its spur window starts, so the
run is kept at 200 ns.

The figures of the bench are listed in the following table.

=================  ==========================================================
Figure             Definition
=================  ==========================================================
phase_error0_ps    fb_clk minus ref_clk at the first comparison after enable,
                   must lie within 95 to 105 ps or the bench fails
locked             1 when each of the last 20 phase errors lies within 10 ps
                   of the last one, the last lies under 30 ps, it is at most
                   half the first, a line fitted to the 20 moves under
                   0.15 ps a cycle, and clk_out has exactly 640 full-swing
                   rising edges over the last 40 reference cycles
clk_edges          rising edges of clk_out over the last 40 reference cycles
settle_ns          pump enable to the first cycle from which the phase error
                   stays within 10 ps of its last value
spur_dbc           reference spur of clk_out over the last 40 cycles, from
                   the phase of its rising edges
power_mw           mean power of the core supply over the last 40 cycles
model_error_pct    largest per-cycle difference of the transistor and model
                   phase errors, as a percent of the initial error
vbp_settled        1 when the pump bias moved under 1 mV before pump enable
kick_mv            vctrl step between pump enable and the first comparison
error_growth_ps    rise of the phase error above its initial value
sim_minutes        CPU time of the loop run alone
=================  ==========================================================

The band, trim and pump codes, the preset vctrl (``vctrl0_v``), the measured
Kvco and the output frequency over the lock window are printed as well.

2. Behavioural stand-ins
========================

``benches/behavioural/standins.sp`` holds stand-ins with the port orders of the
eleven blocks: an ideal ring of 3 GHz/V at 6.4 GHz on a geometric band table,
an ILFD that divides by 2 ideally while injected and free-runs on its trim
otherwise, a divide-by-8, a PFD with 40 ps reset delay, a pump of 5 uA a code
step and the filter of R1 8.2 kOhm, C1 8.8 pF and C2 0.28 pF. They use XSPICE,
B-sources and switches and are never part of a signed-off run. The loop bench
runs on them with ``make behavioural`` or

.. code-block:: sh

   python3 benches/behavioural/loop_standins.py --corner tt_0v70_25c

which writes its runs to ``build/behavioural/<corner>``. The open-loop equation
with these values gives fc = 9.6 MHz and 65 degrees of margin, 63 degrees
with a 250 MHz ILFD pole.

The results on the stand-ins are given below. Each corner takes about 30 s.

==================  ======  ======  ======
Figure              TT      SS      FF
==================  ======  ======  ======
band_code           17      17      17
trim_code           102     102     102
icp_code            8       8       8
phase_error0_ps     99.7    99.9    99.6
locked              1       1       1
settle_ns           104     74      114
spur_dbc            -60     -77     -68
==================  ======  ======  ======

The stand-ins pass edges through XSPICE bridges, which place an edge on the
next time point, so their phase errors move in steps of the 1 ps time step
and their spur is mostly that quantization.

3. Transistor loop
==================

The transistor results are given below. Each column is one ``signoff sim``
run of the loop bench at that corner on the cells of this release, the
typical corner before the ramped start of section 4 and the slow and fast
corners after it. The CI run of the README repeats all three.

==================  ======  ======  ======
Figure              TT      SS      FF
==================  ======  ======  ======
band_code           10      2       24
trim_code           78      99      32
icp_code            7       6       8
vctrl0_v            0.361   0.352   0.348
kvco_ghz_per_v      3.51    3.92    2.99
phase_error0_ps     100.1   99.7    100.0
locked              1       1       1
settle_ns           99      121     131
spur_dbc            -73.0   -59.8   -80.3
power_mw            1.03    0.88    1.24
sim_minutes         24.3    24.0    24.8
==================  ======  ======  ======

That table is from the first loop at a 1 ps step. The whole bench then took
about 31 to 32 CPU minutes a corner, of which the presets took about 6 and
the pre-run 3. A loop run at a 2 ps step took 12.8 minutes, and the ring then
ran 0.05 % slower than in the 1 ps probes. Probes and loop now share one step
(2 ps, and 3 ps since attempt 6 of the note on CI time), so that offset no
longer appears. The figures of the current bench are
in the README, from its named run.

4. Failures met
===============

The XSPICE ``square`` oscillator stalled the loop on the stand-ins at 70 ns,
with time steps of 1e-22 s at one of its edges. It sets a breakpoint at its
next edge, and that breakpoint moves while the control voltage moves. The ring
stand-in now uses the ``sine`` model, squared by a tanh.

The first ILFD stand-in detected injection by ``abs(ddt(v(inj)))``, which
stalled the time step in the same way at a 0.25 ps step. It now averages its
own halved output over 1 ns, which sits near vdd/2 only while inj toggles.

The first loop run kept every node in memory because no save list was given
(2 GB for 340 ns of the stand-ins). Each run now saves only the vectors that
the bench reads.

The loop run's stop time was written with four digits, which ended the record
short of the power window. It is now written to 1 ps and the window is taken
from the record's own end.

At the slow corner the first ILFD probe chose trim 17, and the pre-run then
found ``fb_clk`` at 305 MHz. Started from rest, the ILFD took 3 ns to build up
and then fell from about 3.9 GHz to its large-signal 2.4 GHz, so the 2 ns
window read a frequency on the way. The probe now kicks one output with
0.6 fC, waits 4 ns and checks that the two halves of a 3 ns window agree. The
same corner then chose trim 99. At the typical corner the change moved the
trim from 69 to 68.

The first vctrl sweep at the slow corner drifted by 0.3 % in its first step,
because the bias had 0.8 ns to settle there. Every step now has 1.8 ns, and
the first one 2 ns.

The first transistor loop at the typical corner ran the wrong way at first.
The phase error grew from 100 ps to 272 ps over 28 cycles while vctrl fell by
4.5 mV, before the loop turned, locked and settled at 214 ns. The pump then
parked its UP bias at vdd while disabled, and it slewed down at about
3.4 mV/ns after ``pump_en`` rose. UP current was zero for about 50 ns and
full after about 90 ns, while DN was at full current within 1 ns. The pump
now keeps its bias running while disabled, and the loop settles in 99 ns.

At the fast corner the ILFD probe found no operating point ("trouble with node
xbias.en_b"). The divide-by-8 running on a static input has none that ngspice
can find, at the typical corner too, so the probe now holds ``div_run`` low
through the operating point and releases it with the ILFD enable.

At the fast corner the pre-run then found no operating point either ("trouble
with node xcore.xpfd.up_s"). The cause is the pump: alone, with ``pump_en``
low and any load on its output, it has no operating point at
``ff_0v735_m40c``, while it has one with ``pump_en`` high or at the typical
corner. The core decks now start from an unpowered operating point: the
supply and every static high level ramp from 0 V to vdd over 0.2 ns, and the
ring and ILFD are enabled at 0.3 ns. The fast-corner pre-run then converges
and places ``fb_clk`` with a residual of 0.01 ps. The pump itself is
unchanged, so a deck that starts it disabled at full supply at the fast corner
still needs the same start.

The lock transient started the wrong way. In the CI run at ``tt_0v70_25c`` the phase error grows from 100 ps to 152 ps over
the first 13 cycles after pump enable before the loop turns. vctrl drops by
3.5 mV within 1 ns of ``pump_en`` rising and recovers only to 2.5 mV below
the preset through R1, which slows the ring by about 0.14 %. The step comes
from the pump's enable, which shares the charge of its internal source nodes
with the output. The cause was the bias, not the enable: the core's supply ramp left ``vbp``
about 60 ns from settled when the pump was enabled, so the loop ran on DN
alone. With ``vbp`` held at its operating point until 20.5 ns, the vctrl step
between enable and the first comparison is -0.07 mV and the phase error falls
from the first cycle (``signoff sim`` of the loop bench at tt_0v70_25c on
2026-12-22). The remaining 1 mV disturbance of ``vbp`` at enable comes from
charge sharing with the DAC gate nodes.

Spur window on the filter zero's tail
   After the 100 ps step the phase error overshoots and then creeps to its
   static offset with the time constant of R1 and C1 (72 ns). At
   ``ss_0v665_125c`` it still moved by about 7 ps over the last 40 reference
   cycles of the 200 ns run, and by about 4 ps over those of the 250 ns run.
   The spur's DFT reads part of that creep as a sideband, so the shorter run
   reads the spur higher: -62.9, -57.5 and -64.4 dBc at tt, ss and ff in the
   CI run of 9a9e710 against -69.3, -59.9 and -75.0 dBc in the 250 ns runs
   of the CI run of 11a10b5. All are far inside the -32 dBc row, and the
   reading errs high, so it was kept.
