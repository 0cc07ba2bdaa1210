ILFD and converter design notes
===============================

Design
------

The divider is a ring of three differential stages. Each stage has an nmos_slvt
input pair in weak inversion and a load of a pmos_slvt diode in parallel with an
equal cross-coupled pmos_slvt pair. The tail of stage 1 is the injector, an
nmos_lvt whose gate follows the tail bias through a resistor and is AC coupled
to the ring's ``inj`` tap. Stage 1 therefore acts as a single-balanced mixer.

The tail bias has three parts. A resistor-defined reference sets the code-0
current through a base cell. A copy of ``vtail`` adds the part that follows
vctrl. The binary trim DAC adds a current that is dropped across a resistor
above the master diode, so each code raises the tail gate by a fixed step.

Results
-------

The figures below were printed by the ``ilfd`` bench at the three corners,
with the ring and the dividers of the project as driver and load.

============================  ===========  =============  =============
Figure                        tt_0v70_25c  ss_0v665_125c  ff_0v735_m40c
============================  ===========  =============  =============
``lock_range_pct``            24.9         17.1           31.1
``lock_lo_ghz``               5.569        5.841          5.350
``lock_hi_ghz``               7.150        6.935          7.319
``trim_code``                 68           100            20
``free_running_ghz``          3.199        3.204          3.193
``trim_f_lo_ghz``             2.281        2.241          2.796
``trim_f_hi_ghz``             5.978        4.723          8.553
``trim_span``                 2.62         2.11           3.06
``trim_step_max_pct``         0.64         0.48           0.75
``centre_shift_pct``          -0.59        -0.31          -0.81
``tracking_ratio``            0.36         0.23           0.53
``tracking_pole_mhz``         865          482            1153
``ilfd_power_mw``             0.148        0.139          0.150
``cml_power_mw``              0.043        0.033          0.059
============================  ===========  =============  =============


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

Open failures
-------------

Trim span short of 2.6 to 1 at the slow corner
   The near-exponential trim reaches a span of 2.11 at ss_0v665_125c, against
   3.06 at ff_0v735_m40c. The weak-inversion slope grows with absolute
   temperature, so a fixed gate step per code gives a smaller ratio when hot.
   A trim resistor current that rises with temperature would even out the
   span and the step over corners. The range 2.85 to 3.6 GHz is still covered
   at the slow corner.

Tracking ratio too low
   The vtail copy (one fin against the four-fin diode in vco_bias) gives a
   tracking ratio of 0.23 at ss_0v665_125c, far under the 0.7 the plan needs.
   The copy must carry about four times the current, with Nbase reduced so
   that the code-0 frequency at ff_0v735_m40c stays under 2.85 GHz.
