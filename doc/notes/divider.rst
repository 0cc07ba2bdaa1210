=====================
Dividers and selector
=====================

1. Design
=========

The feedback path after the ILFD is built from true single-phase clock (TSPC)
flip-flops and static CMOS gates. Every device is an ASAP7 LVT FinFET at the
minimum length of 20 nm.

``pll_core`` holds two instances of ``tspc_div8``. The first divides the
selected clock into ``fb_clk``. The second, ``Xdiv8chk``, divides the output of
``tspc_div2`` into ``chk_clk`` under its own reset ``chk_run``, so the logic
can count the ring through a path that does not pass through the ILFD while
the ILFD keeps the loop closed. ``tspc_div2`` runs on its own enable
``div2_en``, which the logic raises in calibration and for the lock check.

``tspc_div2`` is one nine-transistor TSPC flip-flop with its output node fed
back to its input, so it toggles on every rising edge of the ring's ``cal``
tap. The clock enters through a NAND gate with ``en``, so that ``en`` = 0
holds the internal clock low. A small pmos then holds the flip-flop's output
node high, which parks ``out`` low with every node static and no current
beyond leakage.

``div_select`` is a NAND-NAND multiplexer. ``div2_sel`` = 1 passes ``div2``,
and ``div2_sel`` = 0 passes ``ilfd``. In each input NAND the select device is
placed next to the output, so a deselected clock toggles no internal node.

``tspc_div8`` is a ripple counter of three TSPC stages. Stage 1 runs at the
input rate through the same NAND clock gate as ``tspc_div2``. Stages 2 and 3
are clocked by the buffered output of the stage before, and use single-fin
devices because they run at a half and a quarter of the input rate.

2. Ports
========

The ports of the three blocks are listed in the following table. Supplies
``vdd`` and ``vss`` are the last two ports of every block.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 62

   * - Block
     - Port
     - Direction
     - Description
   * - ``tspc_div2``
     - ``in``
     - in
     - ring ``cal`` tap, CMOS
   * -
     - ``en``
     - in
     - 1 runs the divider, 0 stops it with ``out`` low
   * -
     - ``out``
     - out
     - input clock divided by 2
   * - ``div_select``
     - ``ilfd``
     - in
     - ILFD output after ``cml_to_cmos``
   * -
     - ``div2``
     - in
     - output of ``tspc_div2``
   * -
     - ``div2_sel``
     - in
     - 1 selects ``div2``
   * -
     - ``out``
     - out
     - clock into ``tspc_div8``
   * - ``tspc_div8``
     - ``in``
     - in
     - selected clock, 3.0 to 3.4 GHz in use, 5.5 GHz in calibration
   * -
     - ``div_run``
     - in
     - 0 holds the counter in reset with ``out`` low
   * -
     - ``out``
     - out
     - ``fb_clk`` to the PFD and the logic

3. Reset and release
====================

While ``div_run`` is low the internal clock of ``tspc_div8`` is held low and
the output node of each stage is held high, so every stage buffer, and
``fb_clk`` with them, is low. Because every clock is low in reset, no reset
device fights a stage. The first rising edge of ``in`` after release toggles
all three stages at once, so the first edge of ``fb_clk`` is a rising edge
that follows the first input edge after release. Further rising edges follow
every eight input cycles.

The release passes through a TSPC latch that is transparent while ``in`` is
low. A release that arrives while ``in`` is high therefore waits for the next
rising edge and never cuts a short first clock pulse. Only a release within a
few picoseconds of a rising edge of ``in`` can move the first output edge by
one input cycle, as with any asynchronous release. Reset acts at once and
does not wait for the clock.

Note that the loop therefore starts with ``fb_clk`` lagging the reference
edge that released it by up to one input cycle plus the delay of the divider,
which is at most 400 ps at 3.2 GHz in the slow corner.

4. Testbench
============

The bench ``benches/divider.py`` drives every clock from a pulse source
through two bench inverters, so each block sees real CMOS edges. Each block is
loaded by its next stage: ``tspc_div2`` by ``div_select``, ``div_select`` by
``tspc_div8``, and ``fb_clk`` by a copy of the PFD's input pair, one logic
input and 2 fF of wire. Nets between blocks carry 1 fF. The dividers have
supplies of their own, so their power is measured alone.

A frequency is divided correctly when every output period of the last 8
(divide-by-2) or 4 (divide-by-8) spans exactly the divide ratio of input
cycles, and every output cycle swings below a quarter and above three quarters
of ``vdd``. The highest such frequency is found by bisection to 0.5 GHz, from
12.8 to 32 GHz for ``tspc_div2`` and from 5.5 to 24 GHz for ``tspc_div8``, at a
2 ps step. The bottom of each range is the frequency that the design needs
(band 0 at mid window plus 10 % at the fast corner, and the calibration rate),
and it must pass, or the bench fails. A value at the top of the range means
that the divider passed there. The divide-by-8 search drives the selector's
ILFD input with the divide-by-2 path held low, so it covers the selector as
well. ``div2_power_off_uw`` is read over 8 ring periods at 6.4 GHz in a run of
its own. A flag that reads 0 stops the bench after it has printed every
figure, except ``div8_ok_5p5``, which a row of its own judges. Where the
5.5 GHz path does not divide, its latency is not measured, and the bench says
so on stderr.

The bench prints the figures in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Measurement
   * - ``div2_fmax_ghz``
     - highest input frequency that ``tspc_div2`` divides correctly
   * - ``div8_fmax_ghz``
     - highest frequency at the selector's ILFD input that ``tspc_div8``
       divides correctly
   * - ``div8_ok_5p5``
     - 1 when 5.5 GHz on the selector's ``div2`` input is divided correctly,
       counted at the bench driver's output so that a selector that passes
       no clock reads 0
   * - ``div8_ok_3p2``
     - 1 when 3.2 GHz on the selector's ILFD input is divided correctly
   * - ``div8_latency_cycles``
     - rising edges of the divider input from release to the first output
       edge, at 3.2 GHz with the release in the low half of the input
   * - ``div8_latency_cycles_5p5``
     - as above at 5.5 GHz, with the release in the high half of the input
   * - ``div8_delay_ps``
     - delay from the last input edge to the first output edge, at 3.2 GHz
   * - ``div8_reset_ok``
     - 1 when ``fb_clk`` stays low during reset with the input running
   * - ``div8_power_mw``
     - supply power of ``tspc_div8`` at 3.2 GHz over four output periods
   * - ``div2_power_off_uw``
     - supply power of ``tspc_div2`` with ``en`` = 0 and 6.4 GHz on ``in``
   * - ``chk_ok_7p5``
     - 1 when 7.5 GHz on the ring tap (6.8 GHz plus 10 %) comes out of
       ``chk_clk`` divided by 16 with full swing
   * - ``retried_runs``
     - runs that stopped at the 2 ps step and were repeated once at 1 ps

5. Results
==========

The results at the three corners are listed in the following table, from
``signoff sim`` of the divider bench at each corner on 2026-12-22, with the
second divide-by-8 as a load on ``div2_out`` and the 0.5 GHz search.
``chk_ok_7p5`` is 1 and ``retried_runs`` is 0, 0 and 2 at the three corners.
The load lowered ``div2_fmax_ghz`` at the slow corner from 27.1 to 26.6 GHz.
At the slow corner the divide-by-2 fails at 26.9 GHz because its output falls
only to 0.27 of vdd.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ``div2_fmax_ghz``
     - 32.0
     - 26.6
     - 32.0
   * - ``div8_fmax_ghz``
     - 24.0
     - 21.1
     - 24.0
   * - ``div8_ok_5p5``
     - 1
     - 1
     - 1
   * - ``div8_ok_3p2``
     - 1
     - 1
     - 1
   * - ``div8_latency_cycles``
     - 1
     - 1
     - 1
   * - ``div8_latency_cycles_5p5``
     - 1
     - 1
     - 1
   * - ``div8_delay_ps``
     - 63.3
     - 88.6
     - 47.1
   * - ``div8_reset_ok``
     - 1
     - 1
     - 1
   * - ``div8_power_mw``
     - 0.0055
     - 0.0053
     - 0.0062
   * - ``div2_power_off_uw``
     - 0.0026
     - 0.039
     - 0.0019

Two rows of the plan review judge this bench at every corner. They are
listed in the following table with the figures of ``signoff sim`` of the
bench at the three corners on 2026-12-23 (commit 22678e7, schematic), which
repeat the table above.

.. list-table::
   :header-rows: 1
   :widths: 26 22 16 12 12 12

   * - Row
     - Figure
     - Limit
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ``divide_by_2_rate``
     - ``div2_fmax_ghz``
     - at least 11.6 GHz
     - 32.0
     - 26.6
     - 32.0
   * - ``calibration_divide_by_8``
     - ``div8_ok_5p5``
     - 1
     - 1
     - 1
     - 1

The limit of ``divide_by_2_rate`` is band 0 at mid window plus 10 % at the
fast corner, the highest of the three, and it is held at every corner. The
planted fault ``divider_select_phase`` drives the series select device of the
selector's ``div2`` gate from ``sel_b`` in place of ``div2_sel``. With
``div2_sel`` high that gate's output is never pulled low, so ``div_in`` stays
at 0 V while ``div2_out`` swings rail to rail, and ``fb_clk`` never rises.
Under it the bench printed ``div8_ok_5p5`` = 0 at all three corners with every
other flag at 1, and ``calibration_divide_by_8`` failed at each (``signoff
run --only faults`` with this fault alone, on the tree of commit 22678e7, 2026-12-23).

6. Design failures
==================

Selector output judged as the input
-----------------------------------

The first divide-by-8 search stopped with an error at 24 GHz in the slow
corner, because the selector's output, taken as the reference clock, no
longer swung rail to rail. The search now counts input cycles at the bench
driver's output, so a selector that fails counts as a divider failure.

Release in the high half of the input
-------------------------------------

In the first ``tspc_div8`` the clock gate took ``div_run`` directly. A release
while ``in`` was high passed the rest of that high half as a clock pulse, so
the first output edge came 89 ps after a release at 100 ps, before the next
input edge. A release late in the high half would have cut a runt pulse. The
release now passes through a latch that is transparent only while ``in`` is
low, and the bench releases once in each half of the input and expects the
same count.

Operating point at the fast cold corner
---------------------------------------

At ff_0v735_m40c every bench run failed to find its operating point, and the
transient start-up also stopped with a time step too small at the first bench
inverter. Loosening ``vntol`` from 1 uV to 10 uV lets the operating point
converge. Every bench run uses it.

Operating point at slow process and -40 C
-----------------------------------------

At the slow, cold crossing (``ss_0v665_125c`` with ``--at temp=-40``) the
first search run found no operating point, even with the looser ``vntol``, and
its repeat at 1 ps failed the same way, so the bench stopped (``make
crossings`` on 2026-12-23, commit 47f354b). The TSPC dynamic nodes have no
defined level there. Every run now starts from ``uic`` with the supplies up,
each divider in the state that its reset holds (stage outputs high, their
buffers and clocks low, precharged nodes high) and every other node at 0 V,
and the bench checks that each run reached its end time. The bench then met
both of its rows at that crossing (commit 22678e7), and its figures at the
three corners did not move beyond the 0.02 % of ``div8_delay_ps`` and the
3.3 % of ``div2_power_off_uw``.

Singular matrix in the PFD load
-------------------------------

With the PFD instantiated as the load of ``fb_clk``, ngspice warned of a
singular matrix at an internal node of the PFD's gate-capacitance device
(``Nr_cap``, drain, source and body all on ``vss``) during gmin stepping, and
the bench rejected the run. The load of ``fb_clk`` is now a copy of the PFD's
input pair, written in the bench.

Time step too small at the fast corner
   At ff_0v735_m40c the 5.5 and 7.5 GHz runs stop at the 2 ps step with a time
   step too small at the first bench-driver inverter, at a cycle that moves
   with any small change of the deck. Damping the trapezoidal rule, gear
   integration, a larger source resistance and a looser ``vntol`` all still
   failed, and gear moved the figures. The same decks run through at 1 ps, so
   a run that stops early is repeated once at 1 ps and counted in
   ``retried_runs``. The cause is not understood.
