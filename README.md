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
figure comes from the model yet, and none from a layout. Each figure names the
run that made it.

The locked rows that have a bench are listed in the following table.

| Row | Figure | Limit | tt_0v70_25c | Run |
|---|---|---|---|---|
| band_low | `osc.fmin_ghz` | at most 6.0 GHz | 3.60 GHz | `signoff sim osc`, tt |
| band_high | `osc.fmax_ghz` | at least 6.8 GHz | 9.96 GHz | `signoff sim osc`, tt |
| band_overlap | `osc.overlap_pct` | at least 3 % | 10.78 % | `signoff sim osc`, tt |
| ilfd_lock_range | `ilfd.lock_range_pct` | at least 8 % | 28.6 % | `signoff sim ilfd`, tt |
| lock_typical | `loop.locked` | 1 | 1 | `signoff sim loop`, tt |

The whole sign-off run of CI gives every row at every corner.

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
