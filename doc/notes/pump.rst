PFD, charge pump and loop filter
================================

1. Design
---------

The PFD is a pair of dynamic flip-flops with an AND reset. Each flip-flop
evaluates on the rising edge of its input and is cleared by ``rst``, and a weak
keeper holds its output node in the idle state. The reset delay is set mostly by
a 20 kOhm resistor (scaled by ``res_scale``) into the gate of a 4-fin device,
with the rest of the reset path in slvt devices. A resistor into gate
capacitance spreads less over the corners than a chain of gates, because only
the resistor moves with the corner.

The charge pump has four binary segments of 1, 2, 4 and 8 units of 5 uA. In
each segment the switch is placed between the rail and the current source, and
the source drain is the output. Unused segments have their source gates pulled
to the rail. The unit current is ``(vdd - Vgs) / Rref`` with ``Rref`` = 77 kOhm
of the same kind as R1, so Icp times R1 stays within 8 % over the corners. The
UP bias ``vbp`` comes from a replica unit (UP switch, UP source, DN source, DN
switch), and a five-transistor amplifier drives ``vbp`` until the replica node
equals ``out``. UP then matches DN at the actual output voltage. A 0.5 pF
capacitor on ``vbp`` sets the dominant pole of that loop. The UP switches are
driven by a NAND of ``up`` and ``pump_en``, and DN passes a transmission gate of
similar delay. The reference, the replica and its amplifier stay biased while
``pump_en`` is low, and each DAC bit is gated by ``pump_en``, so ``vbp`` is
already at its operating value when the pump is enabled.

The loop filter contains R1 and C1 in series and C2 across ``vctrl``. A
transmission gate of 24 fins each way isolates C1 when ``hold`` is asserted.
Its on-resistance is 330 Ohm at the typical corner and 490 Ohm at the slow
corner, about 5 % of R1.
The preset divider is two 20 kOhm resistors with two switches in series at
each rail. While ``preset`` is low the node between each pair is pulled to the
far rail, so the divider draws no current and leaks about 1 nA into ``vctrl``
at the slow corner.

In standby ``vctrl`` floats, so the open hold switch would see the whole
difference between ``vctrl`` and C1. A five-transistor guard amplifier, wired
as a unity-gain buffer of C1 with a tail of about 0.6 uA, drives the switch's
``vctrl`` side through a small switch while ``hold`` is high and ``preset`` is
low. The open switch then sees almost no voltage, and the guard carries the
pump's leakage through R1 instead of letting it charge C2. With ``hold`` and
``preset`` both high the preset wins.

2. Results
----------

The figures of the standby and bias rows come from ``signoff sim`` of the pump
bench at each corner on 2026-12-22 (schematic, branch of the filter's guard
amplifier, a 2 ps step and interpolated settling times); the other rows are
unchanged from the run of 2026-12-21. The block bench ``benches/pump.py`` gives the figures below. Currents are for
code 8 unless named, with the output held by a source. The reset delay is the
mean UP and DN pulse width with ``ref`` and ``fb`` aligned at 400 MHz. The standby
figures come from 20 us of hold with ``vctrl`` floating (no source on it),
pump and preset off, and C1 started at 0.20, 0.35 and 0.50 V: ``droop_mv`` is
the largest change of V(C1) with its sign, ``c1_leak_na`` the matching current,
``hold_offset_mv`` the difference of ``vctrl`` and V(C1) at the end, and
``pump_leak_na`` the current into ``vctrl`` with the pump off (positive
charges). ``vbp_settle_ns`` is the time from a 0.2 ns supply ramp until the
pump bias ``vbp`` stays within 1 mV of its final value ``vbp_v``. The start time runs from ``pump_en`` rising, with
``up`` or ``dn`` held high and the output at 0.20, 0.35 and 0.50 V, until
every current stays within 5 % of its value in the DC sweep. The standby power
is the pump's supply power with ``pump_en`` low.

================== ============ ============== ==============
Figure             tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
================== ============ ============== ==============
reset_delay_ps     41.8         54.1           34.5
icp_up_ua, 0.20 V  38.34        31.41          48.28
icp_dn_ua, 0.20 V  38.40        31.48          48.34
icp_up_ua, 0.35 V  40.23        33.23          50.54
icp_dn_ua, 0.35 V  40.26        33.22          50.56
icp_up_ua, 0.50 V  41.33        33.78          52.04
icp_dn_ua, 0.50 V  41.40        34.14          52.07
icp_mismatch_pct   0.18         1.08           0.14
icp_code1_ua       5.03         4.19           6.32
icp_code15_ua      75.46        62.26          94.79
c1_leak_na         0.044        0.036          0.060
droop_mv           -0.100       +0.071         -0.161
hold_offset_mv     4.09         12.85          3.32
pump_leak_na       0.42         43.8           -0.13
vbp_settle_ns      96.8         118.7          70.3
vbp_v              0.3748       0.3751         0.3876
pump_power_mw      0.0090       0.0073         0.0117
pump_standby_mw    0.0080       0.0064         0.0105
pump_start_ns      0.140        0.178          0.113
pfd_power_mw       0.0028       0.0039         0.0029
================== ============ ============== ==============

Icp times R1 at 0.35 V is 0.330 V at the typical corner, 5 % lower at the slow
corner and 7 % higher at the fast corner.

3. Standby and preset
---------------------

With ``pump_en`` low, every output switch is opened and every DAC bit is
turned off, with its UP source gate at ``vdd`` and its DN source gate at
ground. The reference, replica and amplifier keep running and draw about
11 uA (see ``pump_standby_mw``). The output then leaks about 42 nA at the slow
corner (125 C) and under 0.1 nA at the other two. That leakage is the same with
the bias running or cut off, and it does not pass through the switch stacks.
Leaving the sources on behind open switches raised it to 63 nA, which is why
the bits are turned off as well. In standby that leakage is carried by the guard amplifier through R1, so C1
moves by under 0.2 mV in 20 us at every corner. In lock it sets a static phase
offset of about 1 ps. The preset level is 2 % above
vdd/2 because the pmos leg has the higher on-resistance.

4. Filter values
----------------

The ``filter`` bench (``benches/filter.py``) measures the loop filter alone,
with ``hold`` and ``preset`` low through 500 Ohm as in lock. A source on
``vctrl`` sets the operating point at 0.20, 0.35 and 0.50 V, one filter a
deck, and carries a unit AC voltage from 100 kHz to 1 GHz at 20 points a
decade. The current into ``vctrl`` is the admittance
Y = sC2 + sC1 / (1 + sR1C1). Multiplied out, Y (1 + sR1C1) =
s(C1 + C2) + s^2 R1C1C2 is linear in C1 + C2, R1C1C2 and R1C1, so a least
squares fit, with each point divided by its own Y, gives R1, C1 and C2
(``tools/kabloc/loopfilter.py``, cases in ``tests/test_loopfilter.py``). The
fit must meet every point within 2 %, or the bench fails. The zero is
1 / (2 pi R1 C1) and the ripple pole is the zero times 1 + C1/C2. R1 holds
the hold switch's on-resistance, and C2 the device capacitance on ``vctrl``.

The row ``filter_capacitor_ratio`` holds C1/C2 between 25.4 and 84. The loop
equation of the plan (section 4) with the zero at 2.21 MHz, the reference at
375 MHz and the ILFD pole at its 150 MHz floor keeps 53 degrees of margin at
the top of the allowed fc range, 16 MHz, only while the ripple pole lies at
58.2 MHz or above, which is a ratio of 25.4. At 6.5 MHz the same ratio leaves
59.3 degrees. The margin only grows with the ratio, so the upper bound comes
from the equation's validity instead. The PFD samples once a reference cycle,
and a ratio above 84 puts the ripple pole beyond half the lowest reference
rate (187.5 MHz), where the continuous loop equation no longer describes it.

The fault ``model_c2_decade`` (C2 written ten times too large) is aimed at
this row. The figures below come from the clean-clone sign-off run of commit
fa373dd on 2026-12-23 (schematic), those of the fault from the same run's
copy patched with ``tests/faults/model_c2_decade.patch``.
Each bench run takes under a CPU second. The ranges span the three window
points.

=================== ============== ============== ==============
Figure              tt_0v70_25c    ss_0v665_125c  ff_0v735_m40c
=================== ============== ============== ==============
c1_over_c2          31.388-31.390  31.389-31.395  31.388-31.390
zero_mhz            2.100-2.133    1.568-1.602    2.933-2.968
ripple_pole_mhz     68.01-69.09    50.79-51.88    95.00-96.12
r1_kohm             8.476-8.611    9.817-10.027   7.167-7.251
c1_pf               8.8024-8.8028  10.122-10.124  7.4828-7.4834
c2_pf               0.28044        0.32247        0.23840
c1_over_c2, fault   3.1433-3.1434  3.1432-3.1439  3.1435-3.1438
=================== ============== ============== ==============

C2 reads 0.44 fF above its 0.28 pF at the typical corner, which is the
device capacitance on ``vctrl``. R1 reads 280 to 410 Ohm above 8.2 kOhm,
which is the hold switch's on-resistance at each level. The fit met
every point within 0.013 %.

5. Design failures met
----------------------

Reset delay spread
   A delay of three inverters gave 31 ps at the fast corner and 60.2 ps at the
   slow corner, outside the 30 to 60 ps window. Gate delay alone spreads by a
   factor of 1.9 over the corners. Most of the delay was moved into the
   resistor and gate capacitance, and the gates were changed to slvt, which
   gave 34 to 54 ps.

PFD operating point
   With the pump attached, the transient operating point failed at the fast
   corner (-40 C), because the dynamic nodes of the idle flip-flops have no DC
   path. Keepers were added, and the bench ramps the PFD supply from zero so
   that the starting state is defined. Any deck that includes the PFD should
   do the same.

Disabled pump operating point
   A disabled pump had no operating point at -40 C inside a larger deck, since
   the replica node floated between two off devices. A pull-down on the
   replica node, on while disabled, fixed it. It was removed later, since the
   replica now stays biased in standby.

Amplifier headroom
   With an slvt input pair the amplifier drain left saturation at 0.5 V on
   the slow corner, and the mismatch rose to 2.5 %. An lvt pair sits lower and
   brought it to 1.0 %.

Slow UP start after enable
   In the closed loop at the typical corner, UP stayed at zero for about 50 ns
   after ``pump_en`` rose and reached full current after about 90 ns, while DN
   was at full current within 1 ns. The phase error grew from 100 ps to
   272 ps before the loop turned. The disabled pump had pulled ``vbp`` to
   ``vdd``, and the amplifier tail of about 1.7 uA slewed the 0.5 pF ``Cvbp``
   at 3.4 mV/ns. With the output at 0.20 V the starved tail slewed at only
   0.3 mV/ns. The bias now stays up in standby and only the DAC bits and
   switches are gated, so both currents settle within 0.2 ns at every corner.
   ``Rref`` was raised from 74 to 77 kOhm to restore the unit current, which
   had included the drop of the removed enable switch.

Several pumps in one deck at -40 C
   Six pumps in one start deck found no operating point at the fast corner,
   with ``pump_en`` low or high at time zero, while a single pump did. The
   start testbench therefore runs one pump a deck. A larger deck that holds
   the pump should be checked at -40 C.

Hold leakage deck
   Setting initial conditions on both sides of the hold switch gave a singular
   matrix. Only the held plate is now set, since the other side is driven.

Standby droop with ``vctrl`` floating
   With ``vctrl`` floating in standby, the pump leakage (42 nA) and the preset
   divider (15 nA) charged C2 alone to 0.62 V within 2 us at the slow corner,
   and the hold switch then leaked about 29 nA into C1, which moved it by
   61 mV in 20 us. The guard amplifier and the stacked preset legs described
   in section 1 bring the droop under 0.2 mV at every corner.

Pump leakage in standby
   The 44 nA at the slow corner is off-state leakage of the UP current sources,
   whose source node sits 26 mV under ``vdd`` behind the open switch. Pulling
   that node to the far rail cut it to 1.2 nA but dumped its charge into
   ``vctrl`` at enable, so the pump's start time at the slow corner grew from
   0.18 to 4.6 ns. It was reverted, and the guard carries the leakage.

Operating point with ``vctrl`` floating
   With ``reltol=1e-5`` the deck found no operating point at any corner once
   ``vctrl`` floated. The standby decks use the default ``reltol`` (the droop
   at the slow corner is the same) and a ``.nodeset`` on ``vctrl``.

Supply-ramp run
   The bias run stopped at the pump's enable inverter with a time step too
   small whenever the step could grow during the 0.2 ns supply ramp. The ramp
   now has a breakpoint every 10 ps.

Several filters in one AC deck at -40 C
   Three filters in one deck, each with its own source on ``vctrl``, found
   no operating point at ``ff_0v735_m40c`` (the preset leg's ``pre_bot`` went
   to NaN), while one filter a deck did. The filter bench runs one a deck.

Logic pins behind a source resistance
   Once every static logic pin was driven through 500 Ohm from a high and a
   low node (LR-08), the standby deck with ``vctrl`` floating found no
   operating point at ``ff_0v735_m40c``: the high and low nodes went to NaN
   in gmin and source stepping. A ``.nodeset`` on both nodes mends it. The
   ``make pump`` runs at the three corners on 2026-12-22 then gave the same
   droop, pump currents and ``vbp`` as the runs with the pins tied directly.
