ILFD and converter design notes
===============================

Design
------

The divider is a ring of three differential stages. Each stage has an nmos_slvt
input pair in weak inversion and a load of a pmos_lvt diode in parallel with an
equal cross-coupled pmos_lvt pair. The tail of stage 1 is the injector, an
nmos_lvt whose gate follows the tail bias through a resistor and is AC coupled
to the ring's ``inj`` tap. Stage 1 therefore acts as a single-balanced mixer.
The tails are 72 fins wide, so that they stay in weak inversion up to code 255.

The tail bias has three parts, listed in the table below.

============  ============================================  ==========================
Part          Source                                        Sets
============  ============================================  ==========================
Floor copy    nmos_slvt l=80n nfin=4, gate on ``ilfd_en``   code-0 frequency
vctrl copy    nmos_lvt nfin=13 on ``vtail`` (diode nfin=4)  tracking with vctrl
Trim          binary DAC from the resistor reference        gate step above the master
============  ============================================  ==========================

The floor copy is the same device as the floor device in vco_bias, so the
fixed and vctrl parts of the ILFD keep the proportion of the ring's own
current over corners. The vctrl part sits above the ring's own share,
because the ILFD's rate rises more slowly than its tail current, most at the
slow corner's top codes. Both parts are summed in a pmos collector and copied
5:48 into the master diode, which is 86 fins against a tail's 72.

The DAC current is dropped across Rtrim above the master diode, so each code
raises the tail gates by a fixed step and the weak-inversion tails give a
near-exponential trim. A mirror draws the same DAC current back out of the
master node, so the master carries only the floor and vctrl parts at every
code. Code 0 runs at 2.62 GHz and code 255 at 3.87 GHz at the extremes of
process, supply, temperature and passives (fast, 0.735 V, 125 C, passives
15 % low, and slow, 0.665 V, -40 C, passives 15 % high), so 3.0 to 3.4 GHz
lies inside the trim everywhere.

The converter is AC coupled into two self-biased inverters, one for each
output of the ILFD, each followed by a second inverter. A weak latch between
the second inverters squares the pair, and one of them drives the output
inverter. Each first inverter sits at its own trip point, so the ILFD's
common mode (0.46 to 0.67 V over corners and codes) does not reach the
converter, and the first inverter gains 11 to 16 at 3.2 GHz over the three
corners with its coupling corner near 0.8 GHz.

Sizing
------

The locking range follows the describing-function analysis of "1-GHz and
2.8-GHz CMOS Injection-locked Ring Oscillator Prescalers" (Betancourt-Zamora,
Verma and Lee, sections on the locking range and on limited injection
efficiency). For n stages dividing by 2 with square-wave mixing the full
range is

``LR = 4 / (n sin(2 pi / n)) * atan(k0 / sqrt(1 - k1^2))``,
with ``k0 = (4/3) eta``, ``k1 = (2/3) eta`` and ``eta = I_RF / (2 I_BIAS)``.

With n = 3 an efficiency of 0.15 gives 30 %. The same reference reports
simulation at half its theory, through a low swing ratio and tail
parasitics, so the design aims at 16 %, twice the 8 % limit. The swing
ratio and the tail node's capacitance have not been measured yet. Read back through the expression, the measured ranges
of the CI run correspond to an effective efficiency of 0.14 at
``tt_0v70_25c``, 0.10 at ``ss_0v665_125c`` and 0.17 at ``ff_0v735_m40c``.

Bench
-----

The ``ilfd`` bench runs a sparse trim staircase with the ring stopped (both
end codes, both sides of each carry of the upper three bits, and the chosen
code plus and minus 3; ``make staircase`` runs all 256 codes), locks the ILFD
at its centre and kicks it for the tracking pole, steps its own bias for the
tracking ratio, and reads both lock edges from the beat just outside the
range (``beat.lock_edges``), as the ``model`` and ``mismatch`` benches do.
Outside lock the output runs off half the drive by a mean beat b with
(2b)^2 = (f - C)^2 - W^2, for a drive f, a centre C and a half range W. A
first run holds the ring 21 % below and above twice the free-running rate,
and its beats aim a second run at a point on each side whose beat should be
about 250 MHz. The two beats of a side give its edge, so no sweep rate enters
it. The ILFD tail stays on a second bias at the calibration voltage
throughout. The ring plan that aims these runs and picks the band is read
over 3 periods of each point, since every run reads the ring's own rate.
The largest trim step is taken over the measured codes only.

With ``KABLOC_EDGES=swept`` the bench reads each edge from one run that holds
the ring inside the range and then sweeps it through the edge at 0.05 %/ns,
as it did before. Nothing after the first slip is read but the drive rate
about it, so ngspice counts the drive's and the output's edges every 2 ns and
ends the run 2 ns after the output has fallen four drive edges out of step
(``blocks.slip_control``), which a locked output never does. A swept edge
reads outside the static edge by the delay of the slip, so this mode is kept
to cross-check the beat and prints ``lock_sweep_pct_per_ns`` beside its edges.

The bench also counts the ILFD through the converter, the selector and the
released divide-by-8, with the two gate loads of ``fb_clk``
(``blocks.chain_rates``). With the ring stopped and the ILFD tail's vctrl at
the preset vdd/2, one run holds in turn the trim code whose free-running rate
lies nearest 8 times each reference rate (3.0, 3.2 and 3.4 GHz for 375, 400
and 425 MHz) and the two codes below each, since the cold start's trim can
end there. Each code is held until the trim reference and the divider have
settled and then for a few ``fb_clk`` periods, and ``fb_clk`` must run at the
ILFD's own rate over 8 within 1 %. The codes come from the bench's staircase
with the codes about 3.0 and 3.4 GHz added. ``chain_codes_missed`` counts the
held codes that fail, and a reference rate beyond either end of the staircase
by more than half the end code's step counts as three codes missed. At a
corner below 125 C the same check runs at 125 C on the corner's supply, from
a sparse staircase and the codes about the three rates, all read at 125 C
(figures ending in ``_125c``). A last run holds the ring in the band chosen
for 6.4 GHz with the chosen trim code and both vctrl at 0.05 V, as after a
lost reference, where ``fb_clk`` must again run at the ILFD's rate over 8
(``chain_low_vctrl_counts``). None of these runs is made with doubled wires.

Results
-------

The figures below were printed by the first-cut ``ilfd`` bench at the three
corners, with the ring and the dividers of the project as driver and load.
The README gives the figures of the current bench from its named run.

============================  ===========  =============  =============
Figure                        tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
============================  ===========  =============  =============
``lock_range_pct``            28.6         19.9           34.0
``lock_lo_ghz``               5.454        5.775          5.304
``lock_hi_ghz``               7.273        7.049          7.476
``trim_code``                 79           102            30
``free_running_ghz``          3.193        3.200          3.198
``trim_f_lo_ghz``             2.065        2.176          2.568
``trim_f_hi_ghz``             6.453        5.130          9.479
``trim_span``                 3.12         2.36           3.69
``trim_step_max_pct``         0.63         0.41           0.80
``centre_shift_pct``          -0.35        0.18           -0.10
``tracking_ratio``            1.02         0.82           1.15
``tracking_pole_mhz``         885          587            1472
``drift_band_reach``          1            0              0
``drift_offset_pct``          39.8         none           none
``ilfd_power_mw``             0.137        0.103          0.164
``cml_power_mw``              0.044        0.036          0.060
============================  ===========  =============  =============

At ff_0v735_m40c the lower lock edge lies beyond the ring's reach, so the
range there is a lower bound. The drift figures come from a second
temperature, 125 C for tt_0v70_25c and ff_0v735_m40c and -40 C for
ss_0v665_125c, with the band and trim code kept and vctrl moved to hold the
ring at 6.4 GHz. At tt_0v70_25c that figure was taken by the bench's own
drift routine after the corner run, which had started before the routine was
added. At ss_0v665_125c the corner run stopped in the drift routine, and the
bench printed the figures from the same runs once the routine was fixed.

The table below gives the same bench with every wire load doubled.

============================  ===========  =============  =============
Figure                        tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
============================  ===========  =============  =============
``lock_range_pct``            25.3         failed         32.5
``trim_code``                 89           117            36
``trim_span``                 3.14         2.37           3.71
``trim_step_max_pct``         0.65         0.48           0.81
``tracking_ratio``            0.99         0.81           1.14
``centre_shift_pct``          -0.58        not reached    -0.47
``tracking_pole_mhz``         887          not reached    953
============================  ===========  =============  =============

From commit da4c959 the bench runs with doubled wires for the lock range
alone, which is all that the specification asks of doubled wires, and leaves
out the tracking run, the window-end and drift steps and the drift runs at
the other temperatures. The tracking ratio above comes from the earlier run.
From commit 6da3a24 it also reads no ring rate about mid window with doubled
wires, since only the tracking and drift runs use it. The doubled-wire run at
ff_0v735_m40c printed the same figures without it and was 16.6 CPU seconds
shorter (``signoff sim`` before and after, two pinned cores).

Top rate against the flow's constraints
---------------------------------------

The ILFD's tail follows the ring's ``vctrl``, which can run to either rail
outside lock, so the fastest rate that ``fb_clk`` can carry from the ILFD is
trim code 255 with ``vctrl`` at vdd, not the staircase's top at vdd/2. At
ff_0v735_m40c the bench reads code 255 at 0.50 V and at vdd in one run of its
own (ring stopped) and prints the highest of those and the staircase's top
as ``top_ghz``. It then prints ``rate_coverage``, the ``fb_clk`` rate of
``flow/clock_rates.tcl`` times 8 and one plus the file's margin, over
``top_ghz``. The file is read by the flow bench's own reader, and a missing
or unparsed file fails the bench. The row ``ilfd_rate_coverage`` holds it at
1 or more.

The run of commit 6da3a24 (``signoff sim``, schematic) read 10.304 GHz at
vdd, against 9.491 GHz at vdd/2, which leaves 1.3 % of the rates file's
10 % margin (``rate_coverage`` 1.013). The period settled within 0.03 % over
the read window, with a differential swing of 0.56 V peak to peak.


Failures met on the way
-----------------------

Inverting stage wired as a follower
   The first stage netlist put the drain of the positive input on the negative
   output, which makes the stage non-inverting. Three such stages latch and never
   oscillate. The input devices now drive the output of the same polarity name.

Cross-coupled pair as strong as the diode
   With an nfin=1 diode and an nfin=1 cross-coupled pair the load had no net
   positive conductance at the tail current used, and the ring sat latched. The
   final load has equal diode and cross-coupled fins but four times the fins,
   which keeps the stages in weak inversion, where the ring oscillates.

Tail out of saturation at high current
   With lvt input pairs and lvt loads the output common mode sat near 0.45 V
   and the tail devices went into triode above about 100 uA, so the frequency
   stopped rising with current. The pair and loads are slvt and the tails are
   wider, which keeps the tails in saturation over the trim range.

Linear trim DAC cannot give the span
   The free-running frequency goes as the tail current to the power 0.75 in
   this ring. A linear current DAC with a step of at most 0.8 % then spans at
   most about 2.3 to 1. Source degeneration of the master did not help, because
   the tails left weak inversion. The DAC current is now dropped across Rtrim
   between the master diode and the tail gates, which gives a near-exponential
   trim. The step grows at the cold corner, because the weak-inversion slope
   follows absolute temperature.

Slow injector bias after a code step
   A 200 kOhm gate resistor with the 4 fF shunt gave a time constant near 1 ns,
   so the staircase read each code before the stage-1 tail had settled, and
   some steps came out negative. The resistor is now 40 kOhm, still well above
   the shunt's reactance at 6.4 GHz.

Collector at zero current on code 0
   With every trim bit low the DAC collector carries no current and its gate
   sits near the rail, so the first code step depended on how far the collector
   had to move. A four-fin pedestal cell keeps the collector conducting. Most
   of the doubled first step seen before was the slow injector bias above.

No operating point at the cold corner
   At ff_0v735_m40c the bench's transient stopped at its first point, because
   the operating point failed through gmin and source stepping. Each block
   alone solves, apart from the TSPC dividers, whose dynamic nodes have no DC
   path once leakage falls at -40 C. The bench now starts every run from zero
   with ``uic`` and checks the end time itself. The staircase holds code 0 for
   three extra dwells so that the trim reference has settled before it is read.

Staircase too slow at 1 ps
   The staircase of 256 codes with the ring and the whole divider load took
   over 15 minutes at a 1 ps step. It now runs at 3 ps, still over 100 points
   a cycle at the top code, and the ring probe at 2 ps.

Bisection aim drifting outside the bracket
   The ring probe is taken with the ILFD stopped, so the ring lands up to
   0.5 % away from the aim once the ILFD loads it. Compounding that error
   walked each aim further out of the bracket. The last landing error alone
   now corrects the next aim.

Tracking ratio a third of the plan's
   With a one-fin vtail copy beside a 100-fin base cell on the resistor
   reference, the tracking ratio read 0.36 at tt_0v70_25c, 0.23 at
   ss_0v665_125c and 0.53 at ff_0v735_m40c. The vctrl part was only about
   5 % of the master current. The DAC current also flowed through Rtrim into
   the master diode, so the vctrl share fell as the code rose, which is why the
   slow corner with the highest code read lowest. The base cell is now a copy
   of the bias floor device, the vtail copy has six fins, and a mirror draws
   the DAC current back out of the master node.

Tracking falling with frequency at the slow corner
   With the first fix alone, block runs gave 0.72 at ss_0v665_125c against
   1.10 at ff_0v735_m40c. The frequency rises more slowly than the tail
   current once the stage devices leave weak inversion, and the slow corner
   needs the most current for 3.2 GHz. The input pairs and loads now have
   twice the fins and the load capacitors less than half their value, with
   the master copy cut to 1:4 to hold the code-0 frequency. Block runs then
   gave 0.83 to 1.13.

Trim span lost with the master sink
   Drawing the DAC current out of the master removed the part of the trim
   that came from the rising master current, and the span at tt_0v70_25c fell
   from 1.88 to 1.56 over the first 120 codes. Rtrim was raised from 3 kOhm
   to 4.1 kOhm.

Overshoot after a trim step
   After a jump of the trim the ILFD overshoots by about half the frequency
   step and settles in about 0.45 ns, so the staircase waits longer after a
   larger step.

Slow trim reference at the slow corner
   From a zero start the trim reference of ss_0v665_125c takes about 5 ns
   to settle, and a 3 ns start read code 0 at 2.219 GHz against 2.176 GHz.
   ILFD-alone runs now start with 6 ns.

Lock edges read wide when swept fast
   A sweep of 25 % in 8 ns read 5.37 and 7.46 GHz at tt_0v70_25c against the
   static 5.454 and 7.273 GHz. The bench sweeps each edge at 0.05 %/ns after
   a hold inside the range. At tt_0v70_25c, code 79, that read 5.4378 and
   7.3009 GHz, 0.025 %/ns read 5.4443 and 7.2917 GHz, and with an overshoot
   that grows as the rate to the power 2/3 both extrapolate to 5.4535 and
   7.2788 GHz, the static edges. Each edge of the bench therefore reads about
   0.3 % wide (``signoff sim`` of the ilfd bench, 2026-12-22).

Lock edges from the beat
   Since the swept edges read wide, the bench now takes both edges from the
   beat (Bench). At ``tt_0v70_25c``, code 79, the beat gives 5.4570 and
   7.2830 GHz, 0.06 % inside and 0.06 % outside the static edges above, and
   a range of 28.667 % against 28.672 % between them. Against the sweep at
   0.05 %/ns every high edge moves in, by 0.04 to 1.17 %, and every low edge
   that the ring reaches moves in, by 0.25 to 0.37 %, so each range reads
   0.4 to 1.3 points narrower (the table below). At ``ff_0v735_m40c`` the low
   edge lies beyond the ring's reach with both methods, and each reads the
   rate held locked 1 % inside the reach, which is a bound and no edge. The
   beat holds that rate for 6 ns and reads it 0.02 % lower than the sweep's
   last eight drive cycles did, so that side alone gains 0.02 % of range,
   from the ring's landing and not from the ILFD. The high edge there,
   7.4827 GHz, lies within 0.04 % of the ``model`` bench's beat edge at that
   corner (7.4857 GHz), where the ``ilfd`` sweep read 7.5714 GHz. These are
   ``signoff sim`` runs of 2026-12-23 on two pinned cores.

   The edges of both methods are listed below in GHz of the ring, with the
   range in percent. With doubled wires at ``ss_0v665_125c`` the bench stops
   at the centre lock with both methods (Open failures).

   ==============================  ===========================  ===========================
   Run                             Swept edges, range           Beat edges, range
   ==============================  ===========================  ===========================
   tt_0v70_25c                     5.4371, 7.3014, 29.270       5.4570, 7.2830, 28.667
   tt_0v70_25c, wires x2           5.5283, 7.2517, 26.969       5.5489, 7.1856, 25.705
   ss_0v665_125c                   5.7478, 7.0875, 20.875       5.7623, 7.0583, 20.219
   ff_0v735_m40c                   5.2706, 7.5714, 35.833       5.2694, 7.4827, 34.714
   ff_0v735_m40c, wires x2         5.3311, 7.4620, 33.314       5.3486, 7.4587, 32.951
   ==============================  ===========================  ===========================

Divide-by-8 without a clock at the trim's codes
   The first converter was a DC-coupled pair into a mirror and an
   inverter, which switched only on a large ILFD swing at a low enough
   common mode. With the ring stopped and vctrl at the preset,
   ``fb_clk`` had no edge at trim codes 82 to 84 and 100 to 102 at
   ss_0v665_125c (375 and 400 MHz), and at 125 C on typical process. The
   slvt loads also leaked enough at 125 C to stop the ring at low tail
   current, and at fast process, 0.735 V and 125 C code 0 already ran at
   4.19 GHz, so no reference could be trimmed there. The cold start then
   ended in ``cal_fault``, and a lost reference at ss_0v665_125c stopped
   ``fb_clk`` (``ilfd`` bench chain figures, runs of 1edd058 and fb5a75b).
   The converter is now AC coupled into self-biased inverters and a latch,
   the loads are lvt, the tails 72 fins wide, the master 86 fins under a
   5:48 copy, the vctrl part 13 fins and Rtrim 4.15 kOhm. The chain counts
   at every held code at the three corners and at 125 C, and with both
   vctrl at 0.05 V (runs of 8e56ca6). The same change removed three open
   failures: the converter that stopped at ss_0v665_125c with doubled wires
   (16.2 % of lock range there now), the converter one trim code below the
   cold start's at ss_0v665_125c, and the trim span short of 2.6 to 1 at
   ss_0v665_125c (3.20 now).

Drift routine stopping the bench
   The first drift routine scanned vctrl from 0.1 V to vdd - 0.1 V and
   failed the bench when the kept band missed 6.4 GHz, which happened at
   ss_0v665_125c. The scan now covers 0 V to vdd, and a band that still
   misses is reported as ``drift_band_reach = 0`` without an offset.

Open failures
-------------

Temperature drift with kept codes
   A kept calibration does not survive the full temperature swing, so a
   wake after a large temperature change must calibrate again. With the
   codes of tt_0v70_25c the ILFD stays locked at -40 C (10.1 % of margin),
   but the kept band no longer reaches 6.4 GHz at 125 C. At ss_0v665_125c
   the kept band misses 6.4 GHz at -40 C and the ILFD sits 19.8 % off its
   centre at 25 C, beyond its half range. At ff_0v735_m40c the kept band
   misses 6.4 GHz at 25 and 125 C. These are the ``ilfd`` bench's drift
   figures in ``signoff sim`` runs of commit 8e56ca6 (schematic).

Theory against the circuit
--------------------------

The ``ilfd`` bench reads the injection efficiency from the injector's drain
current over whole drive periods of the locked centre run, the swing ratio
from the output's fundamental against the tail's saturation voltage, and the
tail node's capacitance from an AC run at the operating point, and prints
the describing-function range beside the measured one. Computed from the
measured efficiency (0.34 at tt_0v70_25c, 0.26 at ss_0v665_125c), the
expression predicts 65 % and 45 % against the measured 29.3 % and 20.8 %,
about 2.2 times, which is the ratio the reference reports between its
theory and its own simulation. The tail capacitance takes almost no
injected current at 6.4 GHz (tail loss above 0.997), because the pair's
source admittance turns inductive towards the drive frequency, while the
node reads 12 to 23 fF at 100 MHz. The low swing ratio costs little at tt
(third over first harmonic of -0.29 against -0.33 for a square wave) and
more at ss (-0.13). These figures are from the runs of commits 565dc60 (tt)
and 3b82549 (ss) on 2026-12-23, schematic.

Tail redesign, not merged
-------------------------

The tail and trim redesign of LR-02, LR-03, LR-06 and RP-01 was built in
four attempts on the branch ``i7-ilfd`` (2026-12-23, schematic). None is in
the netlist above, because each left a row that the present ILFD meets
without a figure at some corner. The attempts are listed below, with the
branch's own notes holding every figure.

=======  ==================================================  ====================================================
Attempt  Change (commit on ``i7-ilfd``)                        Result
=======  ==================================================  ====================================================
1        trim as the ratio of two resistor dividers behind     tt_0v70_25c: span 3.80, range 31.5 %, tracking 0.73,
         a drop-copy amplifier, vtail a sink from the          drift 25.4 % off at 125 C
         ring's bias, AC-coupled self-biased converter
         (c04e496)
2        cross-coupled pair at half the diode, tails           the bench stopped at the tracking pole at tt and ff
         degenerated by about 50 mV (aefb629)                  and at the centre lock at ss
3        injector bypass removed (54f7745)                     tt: span 3.26, step 0.54 %, range 16.7 % (14.4 %
                                                               with doubled wires), tracking 0.95, drift 9.3 % off
                                                               against a half range of 8.4 %; ss and ff stopped;
                                                               eight mismatch seeds monotonic, largest step 0.54 %
4        injector as a steered copy of half a tail, so the     efficiency 0.136 to 0.145 at every corner; ss: range
         efficiency is a fixed share at every corner           22.6 %, span 2.68, tracking 0.59, swing ratio 2.23;
         (78993ca, fd2ba87)                                    tt with doubled wires: range 42.3 %, span 3.20, in
                                                               lock at -40, 25 and 125 C; the lock edges of tt, ff
                                                               and ss with doubled wires lie beyond the edge
                                                               sweeps, and the loop bench stopped in its model step
=======  ==================================================  ====================================================

The resistor-ratio trim meets the mismatch steps that the binary DAC cannot:
on attempt 4 the ``mismatch`` bench found every one of eight seeds
monotonic, with the largest step 0.54 to 0.67 % and every chosen code within
0.19 % of 3.2 GHz (run of 2eb60d9 on the branch ``i7-mismatch``). What is left
before it can replace the present ILFD is listed below.

* The lock-edge sweeps must be aimed from the describing-function range,
  since the pole no longer follows the range, and the model bench's beat
  edges must read an ILFD that wanders near its upper edge without slipping.
* The swing ratio is 2.2 to 2.6 against the plan's 4.
* The tracking ratio at ss_0v665_125c is 0.59, because its chosen code is
  219 of 255.
* The injection may be weakened by about a third, since tt with doubled
  wires reaches 42 %.
