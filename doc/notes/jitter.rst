====================
Random-jitter budget
====================

1. Design
=========

ngspice has no periodic noise analysis, and its devices are silent in
transient, so the random jitter of ``clk_out`` is an estimate built from
simulated sensitivities and device noise. ``tools/kabloc/jitter.py`` runs it
at the end of the ``model`` bench, at the lock point that the model's cold
start chose (band, current code and ``vctrl``), and prints ``jitter_ps``
with its parts. Every figure below is model, estimated.

The budget takes four sources, each from a short simulation at the corner,
and shapes each by the loop equation (Real-number model of the core,
section 3). The sources and their runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Source
     - Simulation
     - Reaches the output through
   * - ring stages
     - 30 charge kicks into ``n1`` in one transient, and ``.noise`` of the
       stage current into ``n1`` at 16 bias points of one cycle
     - the ring's phase, high-passed by the loop
   * - ring bias
     - ``.noise`` of ``vco_bias`` at the lock ``vctrl``, through the ring's
       frequency gain to ``vbn`` and to ``vbp``
     - the ring's phase, high-passed by the loop
   * - pump
     - ``.noise`` of the output current with UP and DN on, output held at
       the lock ``vctrl``
     - the filter and oscillator, low-passed by the loop
   * - R1
     - 4kTR1 at the corner's temperature and ``res_scale``
     - the filter and oscillator, band-passed by the loop

2. Equations
============

Impulse sensitivity
   The ring, its bias, clock buffer, spine and tap loads run at the lock
   ``vctrl`` and band with 200 steps a cycle (``method=trap``). A first
   2 ns run without kicks measures the ring's period. A trapezoid current
   of 0.3 fC (1 ps edges, 2 ps flat), alternately positive and negative, is
   then injected into ``n1`` every 5 of those periods plus 1.1/30 of one,
   so the 30 kicks cover the cycle. The rising mid-rail crossings of
   ``n1`` over 3 periods before a kick and over 3 periods starting 2 periods
   after it are fitted by two lines of one slope, and the shift between the
   lines is the phase step. The slope is fitted at each kick because the
   ring's period still creeps by about 0.1 % over the run as its slow nodes
   settle. ``h(x) = dphi/q`` (rad/C) is Hajimiri's Gamma/qmax, and ``x`` is
   the kick's phase after ``n1`` rises.

Stage noise
   The three ring nodes are held by ideal sources at their values at 16
   phases of the last cycle before the first kick, and ``vbn`` and ``vbp``
   at their mean. A noiseless CCVS turns the current into ``n1`` into the
   ``.noise`` output. The density is fitted, at each phase, to
   ``A(x) + B(x)/f`` over 1 to 100 MHz, within 10 % at every point.

Ring stages
   ``S_phi(f) = 3 [ <h^2 A> + <h sqrt(B)>^2 / f ] / (2 pi f)^2``, the mean
   taken over the cycle. The factor 3 counts the stages, which are equal.

Ring bias
   The same held deck gives ``g_n(x)`` and ``g_p(x)``, the slopes of the
   current into ``n1`` against ``vbn`` and ``vbp``, from AC runs at 1 MHz. A slow signal common to
   the three stages moves the frequency by ``K_n = 3 <h g_n> / (2 pi)`` (Hz/V)
   and ``K_p`` likewise. Two VCVS form ``K_n v(vbn) + K_p v(vbp)`` beside
   ``vco_bias``, so the two lines' correlated noise is summed as it acts,
   and its ``.noise`` density is the frequency noise ``S_f``. Near the
   ring's harmonics only multiples of 3 survive the three stages, and the
   third is added as ``2 (W_n s_n + W_p s_p)^2`` with
   ``W = 3 |<h g exp(-3jx)>| / (2 pi)`` and ``s_n``, ``s_p`` the lines'
   noise at three times the ring frequency with the held ring as load. That
   takes the lines as fully correlated there, an upper bound.
   ``S_phi(f) = S_f(f) / f^2``.

Pump and R1
   The pump's density is scaled by its duty in lock, ``pfd_reset_s / Tref``,
   because it conducts only during the reset pulse.

Loop
   With ``G`` the open-loop gain at the lock point (Kvco, Icp, R1, C1, C2,
   N = 16, the PFD delay and the ILFD pole), the output phase noise is
   ``S_phi / |1 + G|^2`` for the ring and bias,
   ``S_i |Z Kvco / (j f (1 + G))|^2`` for the pump and
   ``4kTR1 |C1 / (C1 + C2 + j w R1 C1 C2) Kvco / (j f (1 + G))|^2`` for R1.

Jitter
   ``sigma = sqrt(integral of S_phi,out from 1 to 100 MHz) / (2 pi 6.4 GHz)``,
   by the trapezoid rule on 401 log-spaced points, and the parts are added
   in power.

Two checks are printed beside the jitter. ``kvco_isf_over_fit`` is
``K_n dvbn/dvctrl + K_p dvbp/dvctrl`` over the Kvco of the ring table, so it
tests the kicks' scale and the held deck against an independent transient
measurement, and a ratio outside 0.5 to 2 stops the bench.
``isf_mean_over_rms`` is the mean of ``h`` over its rms.

3. Results
==========

The figures of each corner are listed below, from ``signoff sim
signoff/kabloc.toml model`` on 2026-12-23 (model, estimated), on the
netlists of commit c2c28a9, whose ring bias replica is three times the
earlier one (section 5). The ``tt_0v70_25c`` run was made at c2c28a9 and
the ``ss_0v665_125c`` run on the same netlists before that commit; the
``ff_0v735_m40c`` run was made at ad5c2d0, whose model bench takes the
preset level with the disabled pump as its leakage current, because at
c2c28a9 that corner stopped in the preset run (Real-number model of the
core notes). The figures of the earlier replica (commit dd3d163) follow
each figure in brackets. README section 2 gives those of the whole run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ``jitter_ps``, 1 to 100 MHz (limit 5, stretch 4)
     - 3.67 (4.73)
     - 4.87 (6.40)
     - 2.96 (3.57)
   * - ``jitter_ring_ps``, ring stages
     - 2.30 (2.22)
     - 3.29 (3.20)
     - 1.76 (1.59)
   * - ``jitter_bias_ps``, ring bias
     - 2.75 (4.11)
     - 3.49 (5.48)
     - 2.30 (3.15)
   * - ``jitter_pump_ps``
     - 0.65 (0.65)
     - 0.64 (0.64)
     - 0.52 (0.52)
   * - ``jitter_resistor_ps``, R1
     - 0.40 (0.40)
     - 0.56 (0.56)
     - 0.30 (0.28)
   * - ``ring_pn_1mhz_dbc``, free-running ring and bias at 1 MHz
     - -71.4 (-68.4)
     - -69.6 (-66.7)
     - -73.0 (-70.1)
   * - ``kvco_isf_over_fit``
     - 0.92 (0.90)
     - 0.94 (0.93)
     - 0.90 (0.91)
   * - ``isf_mean_over_rms``
     - -0.048 (-0.043)
     - -0.030 (-0.027)
     - -0.055 (-0.051)
   * - ``jitter_ps`` with every wire load doubled
     - 3.86 (5.02)
     - 5.56 (7.35)
     - 3.31 (3.78)

The rows of the specification ask for at most 5 ps at every corner, with a
stretch goal of 4 ps. The budget now meets 5 ps at every corner, with 0.13
ps to spare at ss_0v665_125c, and the stretch goal at tt_0v70_25c and
ff_0v735_m40c. With doubled wires it gives 5.56 ps at ss_0v665_125c, where
no row applies. The budget adds
0.61 to 0.74 CPU minutes to each run of the ``model`` bench, 0.6 of them in
the kick transient.

The kick response at every corner is a smooth periodic function with a
mean near zero (figure ``doc/img/phase_noise.png``, lower row). Its peaks
lie about 0.1 cycle before ``n1`` crosses mid-rail, where the next stage
begins to switch, because once a starved stage has switched its output
slews at the starving current and a later charge on its input moves it
little. The positive and negative kicks lie on one curve. In a run of the first
version of the budget at tt_0v70_25c, with kicks of one sign, halving the
charge from 0.5 to 0.25 fC moved the ring's part by 1.3 %.

.. image:: ../img/phase_noise.png

4. What the budget leaves out
=============================

The reference, PFD, ILFD, dividers and clock buffer contribute nothing
here. The stage noise is taken as white up to the ring's harmonics, which
overstates it where the starving nodes filter it. One node is kicked and
held, and the three stages are taken as equal. The starving nodes (``sp``,
``sn``) of the held stages sit at their DC values, not their transient
ones.

5. Design failures met
======================

Random jitter over the limit at the slow corner
   At ss_0v665_125c the budget gives 6.40 ps against the 5 ps limit of
   the specification's random-jitter row, and 5.48 ps of it comes from
   the ring bias. The replica bias has no filtering on ``vbn`` and ``vbp``,
   so the noise of its diode and mirror devices (``Npd``, ``Nflr``,
   ``Npm``, ``Ndn``) reaches the three stages in common and adds
   coherently. Filtering the bias lines would put a pole into the path
   from ``vctrl`` to the ring, inside the 1 to 100 MHz band unless it lay
   well above it, where it would filter little. The fix taken lowers the
   mirror gain instead: the replica's devices and its degeneration are
   three times wider at the same density (nfin 16 to 48 on the diodes,
   ``Rctl`` 15 kOhm to 5 kOhm), so the line voltages stay where they were
   and the noise power on ``vbn`` and ``vbp`` falls about threefold. The
   bias part fell from 5.48 ps to 3.49 ps and the total to 4.87 ps at
   ss_0v665_125c (commit c2c28a9, table of section 3). The replica draws
   its current all the time, so the bias now takes 0.23 mW at tt_0v70_25c
   and 0.35 mW at ff_0v735_m40c against 0.08 mW and 0.12 mW (``osc``
   bench, ``signoff sim`` on the same netlists), past the plan's 0.3 mW
   for the bias at ff_0v735_m40c; the ring beside it draws 0.25 mW of
   its 2.2 mW. The ring runs 0.1 % to 1.4 % slower at a given code and
   ``vctrl`` (band 0 at the top of the window reads 9.923 GHz against
   9.932 GHz, band 31 at its floor 3.551 GHz against 3.601 GHz at
   tt_0v70_25c), because the stiffer lines ripple less as the stages
   switch, and at ff_0v735_m40c with doubled wires the calibration now
   chooses band 23 instead of 24. A replica four times wider would cost
   about 0.12 mW more at ff_0v735_m40c for a few tenths of a ps.

Kicks that left part of the cycle unsampled
   With every kick positive, the kicks' own steps (up to 0.2 rad at the
   slow corner) added up and left a gap of 1.4 rad in the sampled cycle.
   Alternating signs keep the kicks spread. The kicks were also placed by
   the target period, and at ss_0v665_125c with doubled wires the deck's
   ring ran 0.35 % slow (6.378 GHz), so 30 kicks 5 periods apart covered
   only 0.57 of the cycle and the bench stopped on the gap. A short run now
   measures the period first.

Stage slopes from DC sweeps
   The first budget took ``g_n`` and ``g_p`` from three-point DC sweeps of
   the held deck. Each sweep started from the last solution, and at
   ss_0v665_125c two of them converged to currents of 1e8 A and 530 A, so
   the bias part read 3e8 ps. AC runs now give the slopes, each from its
   own operating point, a slope over 0.1 S fails, and the kicks' Kvco must
   agree with the ring table's.

First steps were read against one period
   The first budget read every step against the period of the clean cycles
   before the first kick. The ring's period crept by 0.2 ps over the run at
   ss_0v665_125c, which put a false step of a few hundredths of a radian on
   every kick, so the kick response had a mean of 0.31 of its rms. A
   common slope fitted at each kick removed it, and the positive and
   negative kicks now agree.

Kick run cut short of its end in the whole run
   In the clean-clone run of commit 82b2c1c the kick run at ff_0v735_m40c
   with doubled wires stopped the model bench with "isf: run stopped at
   2.573e-08 s". Its stop time was written to the deck to six digits,
   25.7311 ns for 25.73114 ns, and the end check, which allows one part in
   a million, read the run as short. The stop is now written to nine
   digits (commit e8e3678, with a pytest case), and the `signoff sim` run
   of the model bench at ff_0v735_m40c on that commit gave 3.78 ps there.
