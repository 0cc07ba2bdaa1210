=============================
Real-number model of the core
=============================

1. Design
=========

``model/kabloc_analog.sv`` is the analog core in real numbers, with the
control ports of ``pll_core``. It reads its parameters at time zero from the
file named by ``+params``, and stops on a missing, unknown, garbled or
repeated key. Assertions hold the parameters to sane values, ``vctrl`` inside
0 to vdd, and every control input to a known level. The model computes only
the rising edges of the divided clocks, never the ring's own edges, so a
cold start of 8 us takes about a second in Icarus. ``model/tb_pll.sv`` wraps
it around the real logic, ``kabloc_ctrl``.

Its equations are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Equation
   * - ring
     - linear interpolation of the band's frequencies at 0.20, 0.35 and
       0.50 V, extended with the end slopes, with a floor of
       ``ring_floor_hz`` scaled by the band; zero with ``ring_en`` low
   * - ILFD, free
     - f_free = stair(trim) exp(ilfd_track (vctrl - vdd/2)), with log
       interpolation between the points of the trim staircase
   * - ILFD, driven
     - centre c = f_free (1 + ilfd_shift), half range L = ilfd_range c / 2,
       offset d = c - f_ring / 2; output f_ring / 2 when abs(d) <= L, else
       f_ring / 2 + sign(d) sqrt(d^2 - L^2), the mean Adler beat
   * - PFD
     - UP set by a rising ``ref_clk``, DN by a rising ``fb_clk``, both cleared
       ``pfd_reset_s`` after both are high
   * - pump
     - I = icp (UP I_up min(1, (vdd - v)/0.15) - DN I_dn min(1, v/0.15)) +
       leak, the leak flowing with the pump off as well
   * - filter
     - exact solution for a constant current: C1 v1 + C2 v2 grows by I t,
       and v2 - v1 relaxes to I R1 C1/(C1 + C2) with the ripple time
       constant R1 C1 C2/(C1 + C2)
   * - hold
     - V(C1) moves at ``droop_v_per_s``, and ``vctrl`` relaxes to
       V(C1) + R1 (I - C2 droop) with R1 C2
   * - preset
     - ``vctrl`` at ``preset_v``, and C1 settles to it through R1 unless held
   * - dividers
     - divide-by-2 at f_ring/2 while ``div2_en``; each divide-by-8 rises on
       the first input edge after its release and then every 8 input edges,
       with the delays ``fb_delay_s`` and ``chk_delay_s``; no input on the
       ILFD path with the ring stopped and the trim below
       ``ilfd_chain_code``

Phases are integrated with Simpson's rule over steps of at most 1 ns while
the filter moves. The model's time is copied to a real before it is scaled,
because Verilator 5.046 rounds ``$realtime * 1e-12`` to whole picoseconds.

2. Parameters
=============

The ``model`` bench measures every parameter at its corner through the
corner's header and netlist, and writes ``model_params.txt`` in its run
folder. The parameters and the deck behind each are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Key
     - Measurement
   * - ``ring_hz_bBB_vK``
     - ring, bias and the core's tap loads, bands and control voltages stepped
       inside two runs
   * - ``ilfd_code_iI``, ``ilfd_free_hz_iI``
     - ILFD with its converter and its own bias, ring stopped, 17 trim codes
   * - ``ilfd_track``
     - the same deck at the chosen code, vctrl stepped by 50 mV
   * - ``ilfd_chain_code``
     - ILFD, converter, selector and divide-by-8 with the gate loads of
       ``fb_clk``, ring stopped, one code a run
   * - ``ilfd_range``, ``ilfd_shift``
     - ring driving the ILFD at the trim code of the staircase nearest
       3.2 GHz, held outside the range at two rates a side, each edge from
       the beats there (``beat.lock_edges``), aimed by a ring plan drawn
       from the ring table; both are fractions of that code's free-running
       rate
   * - ``pump_up_unit_a``, ``pump_dn_unit_a``, ``pump_leak_a``
     - pump with its output held at mid window, and with the pump off
   * - ``preset_v``
     - filter with ``preset`` high and the bias on ``vctrl``, the disabled
       pump standing as its ``pump_leak_a`` into ``vctrl``
   * - ``pfd_reset_s``
     - PFD with aligned inputs
   * - ``r1_ohm``, ``c1_f``, ``c2_f``
     - read from the corner's netlist with its scales applied
   * - ``droop_v_per_s``
     - filter and pump in hold, ``vctrl`` floating, 20 us
   * - ``fb_delay_s``, ``chk_delay_s``
     - ring tap to ``fb_clk`` and ``chk_clk``, stage by stage

``ilfd_chain_code`` is the lowest trim code at which the converter and the
divide-by-8 count the free-running ILFD with the ring stopped and the ILFD's
bias at vdd/2, as in the trim and the retrim. Below it the model gives
``fb_clk`` no edge while the ring is stopped and ``div2_sel`` is low, and a
value of 256 (512 at 9 bits) means that no code counts. Each code is run alone
through ``blocks.chain_rates`` at a 2 ps step, its window sized from the
bench's own staircase, and it counts when ``fb_clk`` runs at an eighth of the
ILFD's rate within 1 %. Code 0 is run first and ends the search when it
counts, as it will on a mended converter. Otherwise the codes are bisected
between the highest code found stalled and the lowest found counting, in
nine runs at most. The bench prints the code as ``ilfd_chain_code``, which no row
judges. The values below come from ``signoff sim`` of the ``model`` bench on
commit a04aaa3 (schematic), with the ngspice CPU seconds of the search. The
chain counts at code 0 at every corner, so each search is one run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Code, wires x1
     - Code, wires x2
     - CPU seconds, x1 and x2
   * - tt_0v70_25c
     - 0
     - 0
     - 39.9 and 41.9
   * - ss_0v665_125c
     - 0
     - 0
     - 36.6 and 38.6
   * - ff_0v735_m40c
     - 0
     - 0
     - 33.3 and 34.3

The ``loop`` bench's pass runs its own search, and a ``cal_fault`` there
stops the ``loop`` bench, because the transistor loop then has no codes to
start from.

The model needs the ILFD's lock width and centre shift only to tell lock
from beat and to place the tracking pole, which lies 30 to 40 times above
the bandwidth. They are read to a few percent: the width within 3 % of
itself and the centre within 0.3 % of its rate. That moves the pole by at
most about 3 %, the phase margin by under 0.1 degree and the bandwidth by
under 0.01 %, and leaves the codes of the cold start alone. The beat runs are
the ``ilfd`` bench's method through the same ``beat.lock_edges``, sized by
``beat.Sizing`` as listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Beat runs
     - ``ilfd`` bench
     - ``model`` bench
     - ``loop`` bench's pass
   * - time step
     - 2 ps
     - 3 ps
     - 3 ps
   * - far window, each side
     - 6 ns
     - 5 ns
     - 5 ns
   * - near window, each side
     - 2.5 beats
     - 2 beats
     - no near run
   * - each edge from
     - two beats of its side
     - two beats of its side
     - the far beats of both sides

The 5 ns far window holds 1.8 slips of the slowest far beat expected, about
380 MHz at ff_0v735_m40c. The model's edges at its own code and those of
the ``ilfd`` bench at the same code compare as follows (``signoff sim`` at
tt_0v70_25c, schematic, commit 7ff3558 for the model and fb6cf90 for the
``ilfd`` bench).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - ``ilfd`` bench
     - ``model`` bench
     - Difference
   * - trim code
     - 79
     - 79
     - 0
   * - free-running rate (GHz)
     - 3.1926
     - 3.1928
     - +0.006 %
   * - low edge (GHz)
     - 5.4617
     - 5.4567
     - -0.09 %
   * - high edge (GHz)
     - 7.2827
     - 7.2825
     - -0.003 %
   * - lock width (%)
     - 28.578
     - 28.664
     - +0.3 % of itself
   * - centre shift (%)
     - -0.203
     - -0.249
     - -0.046 point

With doubled wires the two staircases choose codes 88 (``ilfd`` bench) and
89 (model), and the width and shift read 25.705 and -0.261 % against
25.558 and -0.348 %, within the same bounds although the codes differ. The
model's figures moved as listed below against the model bench of fb6cf90,
which took the ``ilfd`` bench's edges (same corner, ``signoff sim``).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, fb6cf90
     - tt, 7ff3558
     - wires x2, fb6cf90
     - wires x2, 7ff3558
   * - ``bw_mhz``
     - 11.113
     - 11.113
     - 9.834
     - 9.8339
   * - ``pm_deg``
     - 63.541
     - 63.544
     - 63.726
     - 63.716
   * - ``ilfd_pole_mhz``
     - 454.37
     - 455.47
     - 408.47
     - 405.63
   * - band, trim and pump codes
     - 10/76/8
     - 10/76/8
     - 9/86/7
     - 9/86/7

At ss_0v665_125c and ff_0v735_m40c, with single and doubled wires
(``signoff sim``, commit 7ff3558), the codes, bandwidth and margin equal
those of the whole run of f56e9e6 to the digits that the README gives,
and the pole moved from 324 to 322.75 MHz and from 551 to 550.19 MHz. The
ring table, the staircase and the tracking are the model's own decks, and the
model runs no deck of the ``ilfd`` bench.

The ``loop`` bench runs the model at its corner for its own codes, vctrl
and phase step (``model_figures`` with ``loop_pass``), and that pass runs
only what those need. It leaves out the droop, whose hold never rises in
the cold start or the step, so the model reads a droop of 0 there. It runs
no relock, no jitter budget and no area. It reads the whole ring table, as
the model bench does. A first version read the table at the middle voltage,
with the first and last band of each run at every voltage and a tuning curve
interpolated by band between them, which kept every rate within 0.05 % and
every segment's slope within 1 % at tt_0v70_25c. With the logic of this
release its cold start at ss_0v665_125c then chose trim 97, where the
converter leaves the divide-by-8 without a clock, and the transistor loop
stopped with no reference placed (``signoff sim`` of the ``loop`` bench at
ss_0v665_125c, commit 875f7bc), so the pass reads the table in full. It reads the ILFD's edges from the far beats of both sides
together, without the near run (the third column of the beat runs' table),
since the cold start needs the range only to tell lock from beat. Its
figures are compared below with the model bench's (``signoff sim`` of the
``loop`` and ``model`` benches, commit 7ff3558, schematic). The last row is
the loop bench's figure, against 7.33, 12.03 and 9.57 % in the whole run of
f56e9e6.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt, model
     - tt, pass
     - ss, model
     - ss, pass
     - ff, model
     - ff, pass
   * - band, trim and pump codes
     - 10/76/8
     - 10/76/8
     - 2/98/7
     - 2/98/7
     - 24/29/8
     - 24/29/8
   * - vctrl of the cold start (V)
     - 0.3759
     - 0.3756
     - 0.3604
     - 0.3601
     - 0.3723
     - 0.3717
   * - Kvco at the lock point (GHz/V)
     - 3.4683
     - 3.462
     - 3.7801
     - 3.769
     - 3.1852
     - 3.188
   * - lock width (%)
     - 28.664
     - 27.587
     - 20.163
     - 18.830
     - 34.719
     - 34.900
   * - centre shift (%)
     - -0.249
     - -0.010
     - 0.092
     - 0.034
     - -0.363
     - -0.252
   * - ILFD tracking pole (MHz)
     - 455.47
     - 439.6
     - 322.75
     - 301.2
     - 550.19
     - 553.6
   * - ngspice CPU seconds
     - 190.6
     - 102.9
     - 176.2
     - 96.8
     - 280.6
     - 116.9
   * - ``loop.model_error_pct``
     -
     - 7.27
     -
     - 12.02
     -
     - 9.61

The pass costs 41 to 55 % of a model bench run at the same corner. At
tt_0v70_25c the same decks were charged 87.9 CPU seconds in the model
bench's run, against 102.9 in the loop bench's run on a busier machine.

With doubled wires only ``bw_mhz`` and ``pm_deg`` are judged, and the
jitter budget is reported for the wire study. That run reads the ring table
at the middle voltage between fully read bands, measures no droop and runs no relock, and it
prints no droop, relock or area. The droop enters the model only in hold,
which stays low through the cold start, so the parameter file of that run
carries a droop of 0 and says so in its header. Only the loop bench's pass
runs the model's phase step, which no figure of the model bench reads.

The run at the corner's own wires keeps the full table. With the sparse
table its cold start at ss_0v665_125c chose trim code 97 instead of 98 and
took 7.6875 us instead of 7.3525 us. Each table, put into the other run's
parameter file, carried its code with it, although band 2's rates in the
two tables differ by 0.02 % at most, below the 0.07 % to which each point is
read. That trim choice therefore hangs on differences below the table's own
accuracy. At ss_0v665_125c the bands reached by a step that flips three or
more band bits (4, 8, 12, 20, 24 and 28) read up to 0.35 % off their
neighbours in both tables, most likely because the point read right after
such a step has not settled. No run at that corner locks on one of them.

The doubled-wire run moved as listed below (``signoff sim`` of the ``model``
bench, schematic, commit bc7ebe6 before and 29d9392 after at tt_0v70_25c,
86db7df after at the other corners, whose doubled-wire run is the same).
The sparse tables kept every rate within 0.11, 0.34 and 0.05 % of the full
ones and every segment's slope within 1.1, 2.1 and 0.4 % at tt_0v70_25c,
ss_0v665_125c and ff_0v735_m40c.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Wires x2
     - tt, before
     - tt, after
     - ss, before
     - ss, after
     - ff, before
     - ff, after
   * - band, trim and pump codes
     - 9/86/7
     - 9/86/7
     - 0/121/6
     - 0/121/6
     - 23/36/8
     - 23/36/8
   * - vctrl of the cold start (V)
     - 0.3675
     - 0.3671
     - 0.2985
     - 0.2985
     - 0.3495
     - 0.3496
   * - Kvco at the lock point (GHz/V)
     - 3.4805
     - 3.4680
     - 3.4364
     - 3.4364
     - 2.5059
     - 2.5050
   * - ``bw_mhz``
     - 9.8339
     - 9.8009
     - 7.8667
     - 7.8667
     - 8.9551
     - 8.9523
   * - ``pm_deg``
     - 63.716
     - 63.725
     - 64.486
     - 64.483
     - 60.986
     - 60.984
   * - ``ilfd_pole_mhz``
     - 405.63
     - 406.84
     - 260.62
     - 260.31
     - 517.53
     - 517.64
   * - ``jitter_ps``
     - 3.8598
     - 3.8721
     - 5.5588
     - 5.5589
     - 3.3056
     - 3.3061
   * - ring-table and droop CPU seconds
     - 95.7
     - 46.6
     - 97.6
     - 44.5
     - 88.7
     - 40.9

The bandwidth moved by at most 0.34 % and the margin by at most 0.013
degree, which is small against the rows (5 to 20 MHz, at least 50 degrees)
and against the 20 % to which the model must agree with the transistor
loop.

The ``logic`` bench reads one parameter file a corner from ``tests/cases/``.
``make logic-cases RUNS=...`` writes them from the ``model`` bench's files of
a sign-off run, and each names its run in its first lines.

3. Loop equation
================

``tools/kabloc/loopgain.py`` evaluates the open-loop gain of the plan,

``G(s) = Icp/(2 pi) Z(s) Kvco/s / N exp(-s Tref/2) wL/(s + wL)``,

with ``Z(s) = (1 + s R1 C1)/(s (C1 + C2)(1 + s R1 C1 C2/(C1 + C2)))`` and the
Adler pole ``wL = sqrt(wlock^2 - dw^2)`` from the half locking range at the
ILFD output and its offset at the lock point. The bandwidth is the single
unity-gain frequency, and the phase margin is taken there. Kvco is the slope
of the chosen band's ring table at the lock point, and Icp is the pump
table's code for that band times the measured unit current. The plan's
nominal values give 9.645 MHz, a zero at 2.206 MHz, a ripple pole at
72.78 MHz and 63.0 degrees.

4. Analog area
==============

The ``model`` bench prints ``analog_area_um2``, the drawn area of
``pll_core`` estimated by ``tools/kabloc/area.py`` from ``analog/*.sp``. The
hierarchy is expanded from ``pll_core``, so a block counts as often as it is
placed (``tspc_div8`` twice). Wire loads, the capacitors whose value carries
``wire_scale``, are wires and are left out. Values are read at ``cap_scale``
and ``res_scale`` of 1, so the figure is the same at every corner. An element
line that the estimate cannot read stops the bench.

ASAP7 has no MIM capacitor and no resistor device, and the design stays
schematic, so each element is given the assumed footprint below.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Element
     - Area
     - Assumption
   * - FinFET
     - m (nfin + 2) fin pitches by (nf + 1) gate pitches
     - fin pitch 27 nm, contacted gate pitch 54 nm at l = 20 nm and wider
       by l - 20 nm for a longer gate, two fin pitches of active edge and
       spacing, one gate pitch of diffusion break
   * - capacitor
     - C at 2 fF/um2
     - MOM fingers at minimum pitch on M1 to M5, because a MOS capacitor
       would leak from C1 in hold
   * - resistor
     - (R / 500 Ohm + 2) squares of 0.1 by 0.2 um
     - high-resistance film 0.1 um wide on a 0.2 um pitch, two squares for
       the contact heads

Routing, wells, guard rings, decoupling and the space between blocks are not
counted, so the placed core will be larger. The whole sign-off run of
commit 9e9d16d (2026-12-25, tt_0v70_25c) gave the parts below. The
converter's coupling capacitors and feedback resistors put it beside the
ILFD and the ring.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - um2
     - Share
   * - ``analog_area_um2``
     - 4903.7
     - 100.0 %
   * - ``area_capacitors_um2``
     - 4835.7
     - 98.6 %
   * - ``area_resistors_um2``
     - 50.9
     - 1.0 %
   * - ``area_transistors_um2``
     - 17.1
     - 0.3 %
   * - ``area_filter_um2``
     - 4558.6
     - 93.0 %
   * - ``area_pump_um2``
     - 254.5
     - 5.2 %
   * - ``area_ilfd_um2``
     - 29.2
     - 0.6 %
   * - ``area_ring_um2``
     - 28.0
     - 0.6 %
   * - ``area_convert_um2``
     - 26.2
     - 0.5 %
   * - the seven other parts
     - 7.1
     - 0.1 %

C1 alone takes 4400 um2 and the pump's ``Cvbp`` 250 um2, so the figure moves
almost in inverse proportion to the assumed capacitor density.

5. Known limits
===============

The lock edges come from the mean beat just outside the range, by the
model's own equation for the unlocked ILFD, so no sweep rate enters them.
Each lies 0.4 to 0.65 % inside the edge swept at 0.1 %/ns that it replaces,
and at tt_0v70_25c within 0.17 % of the ``ilfd`` bench's static edges
extrapolated from two sweep rates (runs of the commits up to 1ecec8a,
2026-12-23, schematic). At ff_0v735_m40c the low edge lies beyond the ring's
reach and reads the last locked rate, which understates the range.

6. Design failures met
======================

Bench monitor read a stale ring phase
   The model integrates only when an event needs it, so a monitor that read
   the ring's phase at a reference edge could read it from before that edge,
   depending on the order of processes. The monitor now brings the model up
   to the edge before reading.

Initial error missed at the slow corner
   In the step runs the testbench moves the reference until the error is
   on target and then enables the pump two and a half cycles later. At
   ss_0v665_125c the pump's 44 nA leakage moved the error by 2.1 ps in that
   time, beyond the 1 ps tolerance, and the bench stopped. The drift repeats
   from run to run, so a miss is now asked again with the miss taken off,
   which lands within the tolerance on the second run.

First model runs with a swept lock edge of their own
   The first model bench swept the drive from 4 % inside to 25 % outside an
   assumed centre, with no hold inside the range. At the slow corner the
   ILFD was not locked at the start of the sweep, and at the fast corner no
   slip came before its end, so the bench stopped at both. It now uses the
   sweep of ``blocks.py``, which holds the drive inside the range first and
   aims a second run where the first missed.

Circuit faults that stopped the bench
   A first model fault raised the pump current five times, and the model's
   ``vctrl`` left the supply range, so the bench stopped with no figure. A
   second one wrote the pump's reference resistor 770 kOhm for 77 kOhm. It
   failed ``loop_bandwidth`` at tt_0v70_25c (2.05 MHz), but at the slow and
   fast corners the model's phase error did not settle within 4 us of the
   wake, so the relock run stopped the bench, and a crash is no catch (whole
   sign-off run of commit 11a10b5). The fault now writes C2 a decade too
   large, which leaves about 30 degrees of margin at every corner by the
   loop equation while the model still settles.

Preset run without an operating point at the fast corner
   Once the ring bias replica was made three times wider (commit c2c28a9),
   the model bench stopped at ff_0v735_m40c in its preset run: the
   operating point of the filter, the disabled pump and the bias failed
   through gmin and source stepping ("trouble with node xfilter.hold_b"),
   and ``op`` gave NaN at every node. The same deck failed with the old
   replica included under another name, and with no bias at all, so the
   fault lies in the operating point of the filter with the disabled pump's
   devices on ``vctrl``, and which node order solves is a matter of chance.
   A run from ``uic`` with every node set near its level, or from a ramped
   supply, stopped at its first points as well, while the pump alone with
   its output held and the filter with the bias each solve. The pump now
   enters the preset run as a current source of the leakage that the
   ``pump_off`` run reads at mid window (commit ad5c2d0). That leakage moves
   by 0.15 nA over 10 mV at its largest (41 nA at ss_0v665_125c, run of
   82b2c1c), so against the divider's 10 kOhm the level differs from the one
   with the pump's devices by a few microvolts; at ff_0v735_m40c the run
   gave 0.37491767 V against 0.37491757 V from the old deck in the run of
   82b2c1c.
