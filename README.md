# KABLOC

KABLOC is a 6.4 GHz forwarded-clock PLL for the die-to-die link of a compute
chiplet. It multiplies a 375 to 425 MHz reference by 16 and drives a 6.0 to
6.8 GHz clock into a 100 fF clock spine. It is designed at transistor level on
the ASAP7 0.7 V predictive FinFET models and stays a schematic: every analog
block is a hand-written ngspice subcircuit in `analog/`.

The feedback divider is what sets KABLOC apart. A ring of three differential
stages, injection locked at the tail of its first stage, divides the 6.4 GHz
ring output by 2 at a fraction of the power of a flip-flop divider. Its tail
current follows the oscillator's own bias, so the divider tracks the ring over
the control range, and an 8-bit trim centres it at calibration. A TSPC
divide-by-8 returns the reference rate.

## 1. Block diagram

The signal path is shown below. Static control levels come from the
start-up, calibration and standby logic, which is not written yet.

```
ref_clk ──► PFD ──up/dn──► CHARGE PUMP ──► LOOP FILTER ──vctrl──► VCO BIAS ──vbn, vbp──► RING VCO ──► CLOCK BUFFER ──► clk_out
             ▲               icp[3:0]       hold, preset            │ vtail                band[4:0]     (100 fF spine)
             │                                                      ▼                      │ inj    │ cal
           fb_clk ◄── TSPC DIV-8 ◄── DIV SELECT ◄── CML TO CMOS ◄── ILFD ÷2 (trim[7:0]) ◄──┘        │
                                        ▲                                                          │
                                        └──────────────── TSPC DIV-2 (calibration only) ◄──────────┘
```

The blocks are listed in the next table, one file each.

| Block | File | Function |
|---|---|---|
| `pfd` | `analog/pfd.sp` | reset PFD of dynamic flip-flops, reset delay 30 to 60 ps |
| `charge_pump` | `analog/charge_pump.sp` | source-switched pump, 4-bit DAC of 5 uA units referred to a resistor of R1's kind |
| `loop_filter` | `analog/loop_filter.sp` | R1 8.2 kOhm, C1 8.8 pF, C2 0.28 pF, C1 hold switch, vdd/2 preset |
| `vco_bias` | `analog/vco_bias.sp` | replica bias of the ring with floor current, and the ILFD tail reference |
| `ring_vco` | `analog/ring_vco.sp` | three current-starved inverters, 5-bit capacitor bank, three tap buffers |
| `clock_buffer` | `analog/clock_buffer.sp` | six-inverter chain into the spine |
| `ilfd` | `analog/ilfd.sp` | injection-locked divide-by-2 ring, 8-bit tail trim |
| `cml_to_cmos` | `analog/cml_to_cmos.sp` | restores the ILFD output to CMOS levels |
| `tspc_div2` | `analog/tspc_div2.sp` | calibration divide-by-2, stopped in normal use |
| `div_select` | `analog/div_select.sp` | 2:1 selector ahead of the divide-by-8 |
| `tspc_div8` | `analog/tspc_div8.sp` | three TSPC stages, held in reset until released |

`analog/pll_core.sp` wires the eleven blocks into the analog core, with the
wire loads between them.

## 2. Results

The figures below are schematic figures: the hand-written transistor
netlists simulated in ngspice at the three corners of the locked limits. No
figure comes from the model yet, and none from a layout. Each table names the
run that made it.

Every figure of sections 2.1 to 2.3 comes from one whole sign-off run, `make
test` in a clean clone on 2026-12-21, which ended `SIGNOFF OPEN`. Plots of
the same run are in `doc/img/`.

### 2.1 Locked rows

The rows of the locked limits that have a bench are listed below, each at the
three corners. All of them are met.

| Row | Figure | Limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|---|
| band_low | `osc.fmin_ghz` | at most 6.0 GHz | 3.60 | 2.43 | 5.33 |
| band_high | `osc.fmax_ghz` | at least 6.8 GHz | 9.96 | 7.72 | 12.50 |
| band_overlap | `osc.overlap_pct`, worst pair | at least 3 % | 10.8 | 11.9 | 10.1 |
| ilfd_lock_range | `ilfd.lock_range_pct` | at least 8 % | 28.6 | 19.9 | 34.0 |
| lock_typical | `loop.locked` | 1 | 1 | | |
| lock_every_corner | `loop.locked` | 1 | 1 | 1 | 1 |
| reference_spur | `loop.spur_dbc` | at most -32 dBc | -67.4 | -57.8 | -80.3 |
| power | `loop.power_mw` | at most 14 mW | 1.03 | | |

The stretch row `ilfd_lock_range_wire2x` (every wire load doubled) reads
25.3 % at `tt_0v70_25c` and 32.5 % at `ff_0v735_m40c`. At `ss_0v665_125c`
with doubled wires the ILFD output no longer switches the converter and the
bench gives no figure, which is listed in `signoff/pending`. The rows of the
model, the mismatch bench and the logic have no bench yet and stay open.

### 2.2 Transistor loop

The loop bench presets its codes and vctrl from its own probes at the corner,
sets the phase error at pump enable with a pump-off pre-run, and then runs
the whole transistor core for 300 ns. Its figures are listed below.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| band, trim and pump codes | 10, 78, 7 | 2, 99, 6 | 24, 32, 8 |
| preset vctrl (V) | 0.361 | 0.352 | 0.348 |
| Kvco at the lock point (GHz/V) | 3.51 | 3.92 | 2.99 |
| phase error at pump enable (ps) | 100.1 | 99.7 | 100.0 |
| locked | 1 | 1 | 1 |
| settling to within 10 ps of the final error (ns) | 154 | 166 | 131 |
| reference spur (dBc) | -67.4 | -57.8 | -80.3 |
| analog power (mW) | 1.03 | 0.88 | 1.24 |
| output frequency (GHz) | 6.3998 | 6.3997 | 6.4000 |

The spur is computed from the phase of the rising edges of `clk_out` over the
last 40 reference cycles. It is the deterministic spur of a noiseless
simulation, and no random jitter is given here.

The phase error of the three runs is plotted below. It first grows by 25 to
50 ps, because enabling the pump steps vctrl down by a few millivolts, and
settles to a static offset of -20 to +3 ps. The step is an open failure,
recorded in `doc/notes/loop.rst`.

Both plots are drawn from that run by `tools/plots.py` (`make plots`).

![Lock transient](doc/img/lock_transient.png)

![Band tuning curves](doc/img/tuning_curves.png)

### 2.3 Block figures

The ILFD and oscillator figures that the plan review asked for are listed
below.

| Figure | Plan | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|
| ILFD lock edges, ring input (GHz) | | 5.45 to 7.27 | 5.78 to 7.05 | 5.30 to 7.48 |
| trim span, code 255 over code 0 | at least 2.6 | 3.12 | 2.36 | 3.69 |
| largest trim step (%) | at most 0.8 | 0.63 | 0.41 | 0.80 |
| tracking ratio against the ring | 0.7 to 1.3 | 1.02 | 0.82 | 1.15 |
| tracking pole (MHz) | at least 150 | 885 | 587 | 1472 |
| centre shift of the injector (%) | under 1.5 | -0.35 | 0.18 | -0.10 |
| ILFD and converter power (mW) | 1.5 | 0.18 | 0.14 | 0.22 |
| `clk_out` rise and fall into 100 fF (ps) | under 20 | 9.2, 7.9 | 15.5, 12.3 | 6.1, 5.7 |
| ring, bias and buffer power (mW) | 3.7 | 0.82 | 0.73 | 0.99 |

The trim span at `ss_0v665_125c` is short of the plan, although the trim
still covers 2.85 to 3.6 GHz there. With the codes kept from a calibration at
25 C, the ILFD at 125 C is 39.8 % away from half the ring frequency, so a
wake after a large temperature change cannot relock without a new
calibration. Both stay open in `signoff/pending`, with the other open cases
of the plan review (`doc/design_review.rst`).

### 2.4 Bench time

Each bench was timed once at `tt_0v70_25c` with `signoff sim` on this
machine (8 cores). The CPU minutes are listed below against the aim of 30
minutes for a whole CI run.

| Bench | CPU minutes at tt | Wall minutes | Note |
|---|---|---|---|
| `pump` | 1.1 | 1.0 | |
| `divider` | 1.9 | 1.5 | |
| `osc` | 11.9 | 6.0 | 99 runs on two workers |
| `ilfd` | 35.4 | 18.0 | the corner and its doubled-wire variant, one worker |
| `loop` | about 32 | about 32 | 24.3 of them in the 300 ns loop run, one thread |

A whole CI run holds eighteen bench runs (five benches at three corners, and
`ilfd` again at each corner with doubled wires), about 250 CPU minutes in all. signoff runs them
side by side, so the run took 45 minutes of wall time, over the 30-minute
aim and within the 120-minute limit. The loop run alone stays under 30 minutes
a corner, so the two-run scheme of behavioural oscillator and transistor
cycles is not needed.

## 3. Running

The tools below must be on the machine. `.ci/run` installs pytest and checks
that the others are present.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each figure against the locked limits in `signoff/kabloc.limits.toml` |
| ngspice 45 | every simulation, one thread a run |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models through OSDI |
| Python 3 with numpy | benches and measurement code in `tools/kabloc/` |
| pytest | tests of the measurement code |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only items listed in `signoff/pending`, which CI
prints. Nothing in this release is signed off yet.

The transistor loop at the typical corner is run by

```
make loop
```

which is `signoff sim signoff/kabloc.toml loop --corner tt_0v70_25c`. Any bench
runs the same way at any corner, for example
`make osc CORNER=ss_0v665_125c`.

The tests of CI are run by

```
make test
```

which runs the pytest cases of `tests/` and then `signoff run
signoff/kabloc.toml` whole, at the three corners. `.ci/run` calls it.

`make plots` draws the tuning curves and lock transient of `doc/img/` from the
last whole run. `make behavioural` closes the loop on the behavioural
stand-ins of `benches/behavioural/`, which were used to develop the loop bench
and never take part in a signed-off run.

## 4. Repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `pll_core.sp` |
| `benches/` | command benches run by `signoff`, one a block group and one for the loop |
| `benches/behavioural/` | stand-ins for developing the loop bench |
| `tools/kabloc/` | ngspice runner and measurement code |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `signoff/` | configuration, the locked limits and the list of open items |
| `doc/` | plan review, design notes of each block, plots |
