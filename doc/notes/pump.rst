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
to the rail. The unit current is ``(vdd - Vgs) / Rref`` with ``Rref`` = 74 kOhm
of the same kind as R1, so Icp times R1 stays within 8 % over the corners. The
UP bias ``vbp`` comes from a replica unit (UP switch, UP source, DN source, DN
switch), and a five-transistor amplifier drives ``vbp`` until the replica node
equals ``out``. UP then matches DN at the actual output voltage. A 0.5 pF
capacitor on ``vbp`` sets the dominant pole of that loop. The UP switches are
driven by a NAND of ``up`` and ``pump_en``, and DN passes a transmission gate of
similar delay.

The loop filter contains R1 and C1 in series and C2 across ``vctrl``. A
transmission gate of 24 fins each way isolates C1 when ``hold`` is asserted.
Its on-resistance is 330 Ohm at the typical corner and 490 Ohm at the slow
corner, about 5 % of R1.
The preset divider is two 20 kOhm resistors with a switch at each rail, so it
draws no current when ``preset`` is low.

2. Results
----------

The block bench ``benches/pump.py`` gives the figures below. Currents are for
code 8 unless named, with the output held by a source. The reset delay is the
mean UP and DN pulse width with ``ref`` and ``fb`` aligned at 400 MHz. The C1
leakage is the worst droop over 20 us of hold with C1 and ``vctrl`` each at
0.20, 0.35 and 0.50 V.

================== ============ ============== ==============
Figure             tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
================== ============ ============== ==============
reset_delay_ps     41.6         53.9           34.2
icp_up_ua, 0.20 V  38.10        30.79          48.30
icp_dn_ua, 0.20 V  38.16        30.86          48.37
icp_up_ua, 0.35 V  39.97        32.58          50.57
icp_dn_ua, 0.35 V  40.00        32.55          50.59
icp_up_ua, 0.50 V  41.06        33.12          52.07
icp_dn_ua, 0.50 V  41.13        33.46          52.10
icp_mismatch_pct   0.18         1.02           0.14
icp_code1_ua       5.00         4.11           6.32
icp_code15_ua      74.97        61.03          94.84
c1_leak_na         0.05         1.14           0.06
pump_power_mw      0.0089       0.0072         0.0118
pfd_power_mw       0.0028       0.0039         0.0029
================== ============ ============== ==============

Icp times R1 at 0.35 V is 0.328 V at the typical corner, 6 % lower at the slow
corner and 8 % higher at the fast corner.

3. Standby and preset
---------------------

With ``pump_en`` low, ``vbn`` is grounded, ``vbp`` is pulled to ``vdd``, the
reference resistor is cut off and every output switch is opened. The output
then leaks about 42 nA at the slow corner (125 C) and under 0.1 nA at the
other two. With ``preset`` low, the divider leaks about 15 nA into ``vctrl``
at the slow corner. Both currents act on C2 alone while C1 is held, and they
set a static phase offset of about 1 ps in lock. The preset level is 2 % above
vdd/2 because the pmos leg has the higher on-resistance.

4. Design failures met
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
   replica node, on while disabled, fixed it.

Amplifier headroom
   With an slvt input pair the amplifier drain left saturation at 0.5 V on
   the slow corner, and the mismatch rose to 2.5 %. An lvt pair sits lower and
   brought it to 1.0 %.

Hold leakage deck
   Setting initial conditions on both sides of the hold switch gave a singular
   matrix. Only the held plate is now set, since the other side is driven.
