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
   wider, which keeps the tail node near 0.3 V at the top code.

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
