# KABLOC

KABLOC is a 6.4 GHz forwarded-clock PLL for the die-to-die link of a compute
chiplet. It multiplies a 375 to 425 MHz reference by 16 and drives a 6.0 to
6.8 GHz clock into a 100 fF clock spine. It is designed at transistor level on
the ASAP7 0.7 V predictive FinFET models and stays a schematic: every analog
block is a hand-written ngspice subcircuit in `analog/`. The start-up,
calibration and standby logic is synthesisable SystemVerilog in `rtl/`, and a
real-number SystemVerilog model of the core in `model/` closes its loops.

The feedback divider is what sets KABLOC apart. A ring of three differential
stages, injection locked at the tail of its first stage, divides the 6.4 GHz
ring output by 2 at a fraction of the power of a flip-flop divider. Its tail
current follows the oscillator's own bias, so the divider tracks the ring over
the control range, and an 8-bit trim centres it at calibration. A TSPC
divide-by-8 returns the reference rate. A second divide-by-8 behind the
calibration divide-by-2 counts the ring on a path that does not pass through
the ILFD, so the logic never claims lock on a slipping ILFD.

## 1. Block diagram

The signal path is shown below. The logic drives every code and enable as a
static level and counts `fb_clk` and `chk_clk`.

```
ref_clk ──► PFD ──up/dn──► CHARGE PUMP ──► LOOP FILTER ──vctrl──► VCO BIAS ──vbn, vbp──► RING VCO ──► CLOCK BUFFER ──► clk_out
             ▲               icp[3:0]       hold, preset            │ vtail                band[4:0]     (100 fF spine)
             │                                                      ▼                      │ inj    │ cal
           fb_clk ◄── TSPC DIV-8 ◄── DIV SELECT ◄── CML TO CMOS ◄── ILFD ÷2 (trim[7:0]) ◄──┘        │
                                        ▲                                                          │
                                        └──────────── TSPC DIV-2 (div2_en) ◄───────────────────────┘
                                                           │
          chk_clk ◄── TSPC DIV-8 (chk_run) ◄───────────────┘
```

The blocks are listed in the next table, one file each.

| Block | File | Function |
|---|---|---|
| `pfd` | `analog/pfd.sp` | reset PFD of dynamic flip-flops, reset delay 30 to 60 ps |
| `charge_pump` | `analog/charge_pump.sp` | source-switched pump, 4-bit DAC of 5 uA units referred to a resistor of R1's kind |
| `loop_filter` | `analog/loop_filter.sp` | R1 8.2 kOhm, C1 8.8 pF, C2 0.28 pF, C1 hold switch guarded at V(C1), vdd/2 preset |
| `vco_bias` | `analog/vco_bias.sp` | replica bias of the ring with floor current, and the ILFD tail reference |
| `ring_vco` | `analog/ring_vco.sp` | three current-starved inverters, 5-bit capacitor bank, three tap buffers |
| `clock_buffer` | `analog/clock_buffer.sp` | six-inverter chain into the spine |
| `ilfd` | `analog/ilfd.sp` | injection-locked divide-by-2 ring, 8-bit tail trim |
| `cml_to_cmos` | `analog/cml_to_cmos.sp` | AC-coupled self-biased inverters and a latch, restore the ILFD output to CMOS levels |
| `tspc_div2` | `analog/tspc_div2.sp` | divide-by-2 of calibration and of the lock check, stopped otherwise |
| `div_select` | `analog/div_select.sp` | 2:1 selector ahead of the divide-by-8 |
| `tspc_div8` | `analog/tspc_div8.sp` | three TSPC stages, held in reset until released (two instances) |
| `kabloc_ctrl` | `rtl/kabloc_ctrl.sv` | sequencer, counters, reference monitor, lock detector, ILFD check, code registers, pump table |

`analog/pll_core.sp` wires the analog blocks into the core, with the wire
loads between them. The IP's ports are listed below.

| Port | Direction | Description |
|---|---|---|
| `vdd`, `vss` | supply | 0.7 V |
| `ref_clk` | in | reference clock, 375 to 425 MHz |
| `rst_n` | in | asynchronous reset, cold start on release; held low for at least 1 us once vdd is within range |
| `standby` | in | standby request |
| `clk_out` | out | 6.0 to 6.8 GHz into the spine |
| `lock`, `lol` | out | lock, and loss of lock (held until the next calibration) |
| `cal_fault` | out | calibration found no code that meets its count, or the reference was lost before lock; it flags a reference beyond the calibration's reach (section 2.3), and one outside 375 to 425 MHz but within the reach locks at 16 times its rate with `cal_fault` low |
| `band_code[4:0]`, `trim_code[7:0]` | out | retained codes (the trim's width is the logic's `TRIM_BITS`, 8 for the present ILFD) |
| `codes_valid` | out | the codes come from a completed calibration |

The sequences are described in `doc/notes/logic.rst`. A cold start trims the
free-running ILFD with the ring stopped, searches the band through the
divide-by-2 at mid control voltage, retrims towards the band's own count by
a binary search over 32 codes either side, closes the loop, and raises
`lock` only after four consecutive windows within one count with their total
within one count, and three windows of the ILFD check. A cold start that
misses its fourth lock window calibrates again. The check runs on through
lock, its total is never cleared there, and a slip or an ILFD beat raises
`lol` within the time of `doc/notes/logic.rst`, section 3. A lost reference
sets `lol` and clears `codes_valid` before any standby is taken. The
reference monitor that sees the loss counts `fb_clk`, which the transistor
chain keeps running with vctrl pulled down to 0.05 V (section 2.5). Standby
stops the pump, holds C1, stops the ring and ILFD and keeps both codes. A
wake with valid codes relocks without a search. Every output into the
analog core and every flag is a register of the reference domain, which the
reference monitor and the wake request set or clear asynchronously.

After power-up `rst_n` must stay low for at least 1 us once vdd is within
range. Reset applies the preset, which charges C1 through R1 and the
10 kOhm of the preset divider with a time constant of 160 ns (212 ns with
the slow corner's passives). The first trim decides its top three bits
within about 0.25 us of release, while the ILFD's tail follows vctrl, and a
first trim more than 32 codes off cannot be mended by the retrim. After
1 us, more than four time constants at every corner, vctrl lies within a
few millivolts of the preset. This time is computed from the filter's values
in the netlist. No run of the project starts the filter from an unpowered
C1, so no run shows it yet (`rst_n_hold` in `signoff/pending`).

## 2. Results

The figures below come from one whole sign-off run, `make test` through
`.ci/run` in a clean clone of commit 9e9d16d on 2026-12-25 with an empty HOME
and a read-only copy of `shared/` beside it, on all eight cores of this
machine as CI runs it (section 2.7). It ended `SIGNOFF OPEN` with exit 0:
the spec check was open with every failing item on `signoff/pending`, and
the lock and fault checks passed (six faults of six caught). This release
mends the ILFD chain, so that the divide-by-8 counts the ILFD at every trim
code that 375 to 425 MHz needs at every corner and at 125 C, and with vctrl
near 0 V after a lost reference. The converter is AC coupled into
self-biased inverters, the ILFD's loads are lvt and its trim reaches lower
and wider. The `ilfd` bench counts `fb_clk` at those codes, and the model
stops `fb_clk` below the lowest code that the transistor chain counts. The
`osc`, `divider`, `filter` and `flow` benches printed the same figures as in
the run of commit 6376870 of the previous release. The cold start at
`tt_0v70_25c` now takes band 10 (band 9 before), so the model's and the
loop's figures there moved (section 2.3). Rows marked (model) come from the
real-number model fitted to block simulations of the same run, and rows
marked (layout of the logic) from the routed logic. Every other figure is
schematic, from the hand-written transistor netlists in ngspice, and no
figure of the analog core comes from a layout. Sections 2.6, 2.10 and 2.11
name the runs of their own figures. The run missed the CPU budget of CI
(section 2.7). The commits after 9e9d16d change documents, one comment and
two block-deck helpers that now share code without changing a deck, and
clean-clone runs of commits 7e80331 and be8329f in the same way printed the
same figures.

### 2.1 Locked rows

The rows of the locked limits that have a bench are listed below, each at the
three corners.

| Row | Figure | Limit | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|---|
| band_low | `osc.fmin_ghz` | at most 6.0 GHz | 3.55 | 2.40 | 5.26 |
| band_high | `osc.fmax_ghz` | at least 6.8 GHz | 9.92 | 7.67 | 12.48 |
| band_overlap | `osc.overlap_pct`, worst pair | at least 3 % | 10.8 | 12.1 | 10.1 |
| ilfd_lock_range | `ilfd.lock_range_pct` | at least 8 % | 26.9 | 20.4 | 31.0 |
| loop_bandwidth (model) | `model.bw_mhz` | 5 to 20 MHz | 11.11 | 9.95 | 11.15 |
| phase_margin (model) | `model.pm_deg` | at least 50 deg | 63.5 | 63.8 | 62.0 |
| relock_time (model) | `model.relock_us` | at most 0.4 us | 0.238 | 0.315 | 0.180 |
| cold_start_time (model) | `model.coldstart_us` | at most 10 us | 6.90 | 6.95 | 6.78 |
| random_jitter (model, estimated) | `model.jitter_ps` | at most 5 ps | 3.67 | 4.87 | 2.96 |
| lock_typical | `loop.locked` | 1 | 1 | | |
| lock_every_corner | `loop.locked` | 1 | 1 | 1 | 1 |
| reference_spur | `loop.spur_dbc` | at most -32 dBc | -62.9 | -56.9 | -64.4 |
| reference_spur_mismatch | `mismatch.spur_dbc`, worst of 8 seeds | at most -32 dBc | -77.6 | | |
| model_agreement | `loop.model_error_pct` | at most 20 % | 6.55 | 13.75 | 9.63 |
| power | `loop.power_mw` | at most 14 mW | 1.25 | | |
| logic_bench | `logic.failures` | 0 | 0 | | |
| logic_cases | `logic.cases` | at least 6 | 85 | | |
| reset_unknowns | `reset.unknown_outputs` | 0 | 0 | | |
| route_violations (layout of the logic) | `flow.route_violations` | 0 | 0 | | |
| setup_slack_slow (layout of the logic) | `flow.setup_slack_slow_ns` | at least 0 ns | 0.061 | | |
| hold_slack_slow (layout of the logic) | `flow.hold_slack_slow_ns` | at least 0 ns | 0.051 | | |
| setup_slack_fast (layout of the logic) | `flow.setup_slack_fast_ns` | at least 0 ns | 0.387 | | |
| hold_slack_fast (layout of the logic) | `flow.hold_slack_fast_ns` | at least 0 ns | 0.023 | | |

The project's own rows are met: `logic_coldstart_count`
(`logic.coldstart_count_us`, 7.72 against at most 10 us), the flow's
`flow_unregistered_outputs`, `flow_slew_violations`,
`flow_capacitance_violations`, `flow_fanout_violations`,
`flow_unrepaired_setup` and `flow_unrepaired_hold` (each 0), and the rate
coverage of the flow's clocks at `ff_0v735_m40c`, `ring_rate_coverage`
(1.100) and `ilfd_rate_coverage` (1.033, at least 1 each). The chain rows
of this release are met at every corner: `ilfd_chain_trim_codes` and
`ilfd_chain_trim_codes_125c` (codes at which `fb_clk` does not count the
ILFD, 0 each) and `ilfd_chain_low_vctrl` (1, section 2.5). The stretch rows
are printed and gate nothing. `relock_time_stretch` asks for 0.2 us, which
the model meets only at `ff_0v735_m40c`, and `random_jitter_stretch` asks
for 4 ps, which the budget meets at tt and ff and misses at ss (4.87 ps).
`random_jitter` is estimated by the jitter budget of the `model` bench
(section 2.8). The `mismatch` bench (section 2.9) gives its worst spur, but
four of its eight seeds have no ILFD lock range after trim, so
`ilfd_lock_range_mismatch` has no figure. The flow's rows run once and time
the layout at the libraries' own slow and fast corners, so their figures
stand in the first column (section 2.11). Of the plan-review rows,
`ilfd_trim_span` is met (4.56, 3.20 and 5.77 against 2.6), and
`ilfd_temperature_drift` and `ilfd_swing_ratio` (2.46 at ss against 4,
with 4.35 at tt and 6.06 at ff) wait for the ILFD tail redesign, whose four
attempts are recorded in `doc/notes/ilfd.rst` and are not merged. The
missed rows are listed in `signoff/pending`.

### 2.2 Doubled wire loads

Every wire load doubled (`wire_scale` = 2) moves the divider's lock range
and the loop's margins as listed below. With doubled wires the `ilfd` bench
measures the lock range alone, without the tracking, window-end and
temperature runs of single wires.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| ILFD lock range (%), wires x1 | 26.9 | 20.4 | 31.0 |
| ILFD lock range (%), wires x2 | 24.3 | 16.2 | 29.6 |
| loop bandwidth (MHz), wires x1 | 11.11 | 9.95 | 11.15 |
| loop bandwidth (MHz), wires x2 | 9.80 | 7.87 | 11.00 |
| phase margin (deg), wires x1 | 63.5 | 63.8 | 62.0 |
| phase margin (deg), wires x2 | 63.7 | 64.5 | 61.9 |
| random jitter (ps, model, estimated), wires x1 | 3.67 | 4.87 | 2.96 |
| random jitter (ps, model, estimated), wires x2 | 3.88 | 5.56 | 2.95 |

With doubled wires the cold start takes band 9 at `tt_0v70_25c`, where
single wires take band 10, band 0 at `ss_0v665_125c` (band 2) and band 24 at
`ff_0v735_m40c`, as with single wires, so the bandwidth with doubled wires
reads 12 % lower than with single ones at tt and 21 % lower at ss. The
cause of those choices of band was not isolated. At `ss_0v665_125c` random
jitter with doubled wires reads 5.56 ps, past the 5 ps row, which no row
judges with doubled wires (`review_rv08_jitter_margin`).

### 2.3 Model and logic

The `model` bench measures every block at its corner, writes the model's
parameter file, runs the model's cold start at 400 MHz with the real logic,
a 20 us standby and wake, and evaluates the loop equation. Its codes and
block figures are listed below.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| band, trim and pump codes of the cold start | 10/135/8 | 2/184/7 | 24/78/8 |
| Kvco at the lock point (GHz/V) | 3.47 | 3.78 | 3.19 |
| pump current at the table's code (uA) | 40.2 | 29.1 | 50.6 |
| ILFD tracking pole in the loop gain (MHz) | 431 | 323 | 498 |
| PFD reset pulse (ps) | 41.8 | 54.8 | 34.1 |
| C1 droop over 20 us of standby, vctrl floating (mV) | -0.100 | 0.072 | -0.161 |
| lowest trim code that the chain counts, ring stopped (`ilfd_chain_code`) | 0 | 0 | 0 |

The model's ILFD lock width and shift come from its own beat runs at the
code of its own staircase nearest 3.2 GHz, aimed from its own ring table and
sized to read the width within 3 % and the centre within 0.3 %
(`doc/notes/model.rst`, section 2). At `tt_0v70_25c` in the run of
section 2 they read 26.96 % and 0.57 % at code 138 against the `ilfd`
bench's 26.88 % and 0.49 % at the same code. The model gives `fb_clk` no
edge while the ring is stopped and the trim lies below `ilfd_chain_code`,
the lowest code at which the transistor converter and divide-by-8 count the
free-running ILFD, which the bench finds with its own chain runs.
With doubled wires the model reads the ring table at the middle voltage
between fully read bands and leaves out the droop and the relock, which no
row reads there. At `ff_0v735_m40c` the low edge lies beyond the ring's
reach and reads the last locked rate, which understates the range.

The logic bench runs `kabloc_ctrl` around the model in Verilator and in
Icarus, 85 cases at the three parameter sets (the 9-bit cold starts in
Icarus alone), and 0 of them failed. Every total of the logic comes from
free-running Gray-coded counters sampled at the window boundaries, the lock
detector needs four consecutive good windows with their total within one
count, and the ILFD check runs on through lock without clearing its total.
Nine cases drive the lock detector and the ILFD check with exact count
sequences at each bound and one count past it, before and in lock, and a
counted slow beat at 0.29 MHz raises `lol` 55.0 us after lock, against the
83.2 us of `t_lol = 24 / f_beat + 256 / f_ref` (`doc/notes/logic.rst`,
section 3). With the loop locked and the ILFD held just past its lower and
its upper lock edge, at beats of 0.93 to 1.85 MHz (under f_ref/43,
9.3 MHz), `lol` rose 6.96 to 12.72 us after the move, within that time
(13.60 to 26.52 us). A ring cut 0.5 % below its kept band's reach raised
`lol` in 0.240 us, 200 us of lock with the static offset set in turn to
+18, -18, +1 and -1 ps never raised it, a wake with the kept band 0.42 or
0.86 % short of 6.4 GHz never raised `lock` on the kept codes, and a standby
requested in the cycle of a reference loss leaves `lol` set and the codes
invalid. Every cold start locked within 10 us with the trim within one code
of the best code that the chain counts in the model's own tables at 375,
400 and 425 MHz. On the parameter sets of this release the chain counts
from code 0 at every corner. On the transistor chain the `ilfd` bench
counts `fb_clk` at the trim codes of 375, 400 and 425 MHz and two codes
below each at the three corners, and at 125 C at typical process and at
fast process with 0.735 V (section 2.5), so the trim reads a count at its
target code and the two codes below it there. The logic bench's cold starts
run on the three corners' parameter sets alone, not at 125 C at tt or ff.

`cal_fault` flags a reference beyond the calibration's reach, not a
reference outside 375 to 425 MHz. The logic has no range check of its own,
so a reference outside that range but within the reach calibrates and locks
at 16 times its rate with `cal_fault` low. The reach printed by the bench
runs from 238.9 to 575.6 MHz at `tt_0v70_25c`, 164.9 to 437.6 MHz at
`ss_0v665_125c` and 353.7 to 735.3 MHz at `ff_0v735_m40c` (model). The
`range_*` cases drive 148.4 and 808.8 MHz, 10 % beyond the widest reach of
the three sets, and require `cal_fault` at each set. No case runs a
reference outside 375 to 425 MHz within the reach.

The worst cold start by count, from the RTL's own states from reset release
to `lock` at 375 MHz with every short window run on, both candidates of
each count taken anew and lock accepted only in the fourth lock window, is
listed below by phase. The logic bench prints it and fails any traced cold
start whose phases differ from it. The slowest traced cold start at the
9-bit width took 2895 cycles, 7.72 us (`logic.coldstart_count_us`, row
`logic_coldstart_count`, at most 10 us).

| Phase | boot | trim | band | band count | retrim | align | lock | total | at 375 MHz |
|---|---|---|---|---|---|---|---|---|---|
| 8-bit trim (cycles) | 7 | 499 | 430 | 263 | 1845 | 8 | 520 | 3572 | 9.525 us |
| 9-bit trim (cycles) | 7 | 570 | 430 | 263 | 1845 | 8 | 520 | 3643 | 9.715 us |

Ten cases wake the part after a change of temperature across standby, with
the ring's and the ILFD's frequencies scaled by factors measured by the
`ilfd` bench (run of a628c12) and, for the fast set's kept band, by the
ring's measured top at 125 C. Those factors were measured on the ILFD before
its loads became lvt and were not read again on the present one
(`relock_after_temperature`). A 20 K change relocks on the kept codes in
0.130 to 0.387 us, and a kept band that cannot reach 6.4 GHz, or an ILFD
moved out of its range, raises `lol` 0.39 to 1.35 us after the wake and
calibrates into new codes without claiming `lock`. The cases are listed in
`doc/notes/logic.rst`. Its parameter sets in `tests/cases/` were written by
`make logic-cases` from the `model` bench's fits of `signoff sim` runs on
the netlists of commit a04aaa3 (2026-12-25), the same netlists as the run of
section 2. The reset bench finds 0 outputs unknown after reset.

The six planted faults of this release are listed below. `signoff run`
applies each to a copy and requires its row to fail.

| Fault | Slip | Row it must fail |
|---|---|---|
| `logic_lock_before_check` | the lock state claims `lock` before the ILFD check has passed | `logic_bench` |
| `logic_check_miss_kept` | the locked state's exit on an ILFD check miss written as a constant false, so `lock` stays high over a beating ILFD | `logic_bench` |
| `logic_lock_total_bound` | the lock detector's total bounded at two counts for one, so a loop that has slipped two counts over its lock windows keeps or reaches `lock` | `logic_bench` |
| `model_c2_decade` | the ripple capacitor C2 written 2.8 pF for 0.28 pF, which sets C1 over C2 to 3.1 | `filter_capacitor_ratio` |
| `divider_select_phase` | the select device of the selector's div2 gate driven by `sel_b` in place of `div2_sel`, so calibration passes no clock to the divide-by-8 | `calibration_divide_by_8` |
| `flow_counter_period` | `chk_clk` created with the reference period in the flow's constraints, so they no longer cover the check path's fastest rate | `flow_clock_coverage` |

In the whole run of section 2 all six faults were caught: each failed its
row on the patched copy, and each row passes without the patch. In runs of
the logic bench on patched copies, `logic_lock_total_bound` failed three
cases (`count_total_past_before`, `count_total_past_locked` and
`loss_at_standby`), `logic_lock_before_check` twelve and
`logic_check_miss_kept` eight (`doc/notes/logic.rst`). The
`filter` bench fits R1, C1 and C2 from the loop filter's AC admittance, and
reads C1 over C2 at 31.39 at every corner (`doc/notes/pump.rst`, section 4).

### 2.4 Transistor loop

The loop bench runs its own model pass, sized to what it reads, takes its codes, finds the lock
point of that band with its own ring sweep, holds the pump bias at its
operating point until it is enabled, sets the phase error from the pump-off
lead-in of its own loop run, and runs the whole transistor core for 200 ns
after pump enable at
a 3 ps step, with the ILFD check path running as the logic runs it in lock. It fails if the loop settles after the spur and power windows
(the last 40 reference cycles) start. Its figures are listed below.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| band, trim and pump codes | 10/135/8 | 2/184/7 | 24/78/8 |
| preset vctrl (V) | 0.377 | 0.361 | 0.373 |
| Kvco at the lock point (GHz/V) | 3.50 | 3.93 | 3.16 |
| pump bias settled at enable | 1 | 1 | 1 |
| vctrl step at pump enable (mV) | -0.07 | 0.00 | -0.04 |
| phase error at pump enable (ps) | 99.9 | 99.7 | 100.0 |
| rise of the error above it (ps) | 0.0 | 0.0 | 0.0 |
| locked | 1 | 1 | 1 |
| `clk_out` edges over the last 40 cycles | 640 | 640 | 640 |
| settling to within 10 ps of the final error (ns) | 26 | 86 | 89 |
| model error on the phase step (%) | 6.55 | 13.75 | 9.63 |
| reference spur (dBc) | -62.9 | -56.9 | -64.4 |
| analog power (mW) | 1.25 | 1.05 | 1.55 |
| output frequency (GHz) | 6.3997 | 6.3996 | 6.3998 |

The spur is computed from the phase of the rising edges of `clk_out` over the
last 40 reference cycles. It is the deterministic spur of a noiseless
simulation, and no random jitter is given here. The phase error still creeps
to its static offset in that window, with the 72 ns time constant of R1 and
C1, and the DFT reads part of the creep as a sideband, so the figure errs
high: the 250 ns runs of commit 11a10b5 read -69.3, -59.9 and -75.0 dBc. The phase error of the three
runs is plotted below, drawn from the run of f56e9e6 by `tools/plots.py`
(`make plots`); the plot was not redrawn for this run. It falls from the
first comparison, undershoots by cycle 23 or 24 (to -11.2, -31.2 and
-10.7 ps at tt, ss and ff), and settles to a static offset of -1.2, -18.8
and +3.4 ps, the largest at the slow corner, where the pump's 44 nA leakage
sets it. The loop bench's ring and ILFD probes start from a ramped supply,
as its core run does, since at `ff_0v735_m40c` a probe with the ILFD stopped
on its lvt loads found no operating point at full supply.

![Lock transient](doc/img/lock_transient.png)

![Band tuning curves](doc/img/tuning_curves.png)

### 2.5 Block figures

The ILFD and oscillator figures of the same run are listed below. The lock
edges come from the beat just outside the range, read at two held drive
rates a side, as in the `model` and `mismatch` benches. No sweep rate enters
them. In the run of commit fa373dd they lay within 0.06 % of the static
edges that sweeps at two rates extrapolate to at `tt_0v70_25c`, where one
sweep at 0.05 %/ns read the range 0.6 points wider (`doc/notes/ilfd.rst`).
The largest trim step is taken over the 23 codes that CI measures.

| Figure | Plan | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|---|
| ILFD lock edges, ring input (GHz) | | 5.56 to 7.28 | 5.76 to 7.06 | 5.47 to 7.47 |
| trim codes 0 and 255 (GHz) | | 1.26, 5.75 | 1.32, 4.21 | 1.60, 9.24 |
| trim span, code 255 over code 0 | at least 2.6 | 4.56 | 3.20 | 5.77 |
| largest trim step (%) | at most 0.8 | 0.73 | 0.51 | 0.90 |
| trim codes of 375, 400 and 425 MHz | | 127, 138, 149 | 172, 187, 201 | 71, 79, 87 |
| the same at 125 C | | 88, 101, 113 | | 24, 35, 46 |
| held codes at which `fb_clk` does not count, and at 125 C | 0 | 0, 0 | 0 | 0, 0 |
| ILFD and `fb_clk` with the ring in its band and both vctrl at 0.05 V (GHz, MHz) | | 2.899, 362.4 | 2.850, 356.2 | 2.958, 369.7 |
| tracking ratio against the ring | 0.7 to 1.3 | 1.01 | 0.81 | 1.10 |
| tracking ratio at the codes bracketing 2.85 and 3.6 GHz | 0.7 to 1.3 | 1.11, 0.96 | 0.86, 0.74 | 1.15, 1.06 |
| tracking pole (MHz) | at least 150 | 897 | 694 | 1383 |
| tracking pole, codes kept, both vctrl at 0.20 and 0.50 V (MHz) | at least 150 | 719, 881 | 509, 662 | 1059, 1332 |
| centre shift of the injector (%) | under 1.5 | 0.49 | 0.14 | 1.09 |
| injection efficiency | | 0.330 | 0.249 | 0.394 |
| swing ratio | at least 4 | 4.35 | 2.46 | 6.06 |
| range of the describing-function expression (%) | | 65.2 | 50.0 | 76.8 |
| margin to the lock edge after a move to -40, 25 and 125 C, codes kept (%) | positive | 10.1, 11.8, band misses | band misses, -9.6, 8.7 | 20.9, band misses, band misses |
| ILFD and converter power (mW) | 1.5 | 0.23 | 0.18 | 0.28 |
| ring, bias and buffer power (mW) | 3.7 | 0.97 | 0.82 | 1.23 |
| ring and bias current with the ring stopped (uA) | | 22.6 | 20.2 | 27.4 |

The chain rows hold the converter, the selector and the divide-by-8 behind
the free-running ILFD at the trim code of each reference rate and the two
codes below it, with the ring stopped and vctrl at the preset, at the
corner and, at tt and ff, at 125 C on the corner's supply. At the fast
corner heated to 125 C code 0 runs at 2.62 GHz, under the 3.0 GHz of a
375 MHz reference, and at slow process, 0.665 V and -40 C with passives
15 % high code 255 runs at 3.87 GHz (`make crossings` on commit aaa6e7a,
`doc/notes/crossings.rst`), over the 3.4 GHz of 425 MHz, so the trim
reaches 3.0 to 3.4 GHz at those extremes. The low-vctrl row stands for a
lost reference, whose DN pulls vctrl towards 0 V. With the ring on its band
at the kept trim and both vctrl at 0.05 V, `fb_clk` ran at the three
corners and at the four crossings (360.9 to 378.5 MHz there), so the
reference monitor counts its 16 cycles and `lol` rises. That row was not run
at 125 C at tt, or at ff with 0.735 V. With the ring stopped, the ILFD
tail reference keeps following vctrl so that the cold-start trim sees the
tail current of the loop, and it draws the current of the last row.

With the codes kept from a calibration at 25 C the band no longer reaches
6.4 GHz at 125 C at `tt_0v70_25c`, so a wake after a large temperature
change cannot relock without a new calibration, and at `ss_0v665_125c` the
kept band cannot reach 6.4 GHz at -40 C. The describing-function
expression, fed the measured injection efficiency, predicts 2.4 to 2.5
times the measured range at every corner, a little above the ratio of
about 2 that the reference reports between its theory and its own
simulation (`doc/notes/ilfd.rst`).

### 2.6 Pump table, standby droop and pump bias

The pump code follows the band code by a table in the logic. It was chosen
from the window-average gain of each band in the `osc` bench at the three
corners so that Icp times Kvco stays at 120 uA GHz/V within 20 % over the
bands that each corner selects for 6.0 to 6.8 GHz.

| Band | 0-1 | 2-4 | 5 | 6-9 | 10-13 | 14-16 | 17-24 | 25-30 | 31 |
|---|---|---|---|---|---|---|---|---|---|
| Pump code (5 uA units at tt) | 6 | 7 | 8 | 7 | 8 | 9 | 8 | 9 | 10 |

The pump bench is not run by `signoff run`, because no row uses its figures.
Its standby and bias figures below come from `make pump CORNER=...` runs
(`signoff sim`) at each corner on 2026-12-22, on the netlists and pump bench
of commit 9a9e710, with every static logic pin behind 500 Ohm. The
droop is the change of V(C1) over 20 us of standby with `vctrl` floating, and
the bias settling runs from a 0.2 ns supply ramp.

| Figure | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| C1 droop over 20 us (mV) | -0.100 | 0.071 | -0.161 |
| vctrl minus V(C1) at its end (mV) | 4.09 | 12.85 | 3.32 |
| pump leakage into vctrl, pump off (nA) | 0.42 | 43.80 | -0.13 |
| pump bias `vbp` (V) | 0.3748 | 0.3751 | 0.3876 |
| `vbp` settled within 1 mV after (ns) | 96.8 | 118.7 | 70.3 |


### 2.7 Bench time

CI may land on a machine with only 2 cores, up to 1.6 times slower a core,
and must finish there within 120 minutes, so a whole `.ci/run` must stay
within 120 CPU minutes as measured in a clean clone. The run of section 2
took 22.4 minutes of wall time and 139.6 CPU minutes on all eight cores
(8287.9 s of user and 88.6 s of system time of `.ci/run` and every process
under it, from `/usr/bin/time`), 131.0 of them in the ngspice decks and the
flow. The runs of commits 7e80331 and be8329f took 22.3 and 25.1 minutes
and 138.8 and 156.4 CPU minutes (8237.5 and 9285.8 s user, 88.9 and 97.1 s
system) on the same 422 decks, so one machine's charge for the same work
moves by 13 % from run to run. The budget is missed, and `ci_time` stands
in `signoff/pending`. The chain runs of this release took 18.6 of those minutes, 8.7 of them at
`ff_0v735_m40c`, where the ring-stopped chain deck stopped at 2 ps and ran
again at 1.5 ps.

Benches share no results: each bench runs its own decks, the `loop` bench
its own model pass, and the `model` bench its own ILFD lock runs and chain
search. Every ngspice run writes its own CPU time beside its log, the `flow`
bench writes one record for every tool, and `tools/ledger.py
build/signoff/kabloc` sums them. The ledger of the run of section 2, the
budget and one entry for every cut in force are in `doc/notes/ci_time.rst`.
The logic bench runs its 85 cases four times in a whole run, alone and under
its three faults.

### 2.8 Jitter budget

Random jitter is estimated by a short budget in `tools/kabloc/jitter.py`,
which the `model` bench runs at its lock point, because ngspice's devices are
silent in transient. The impulse sensitivity of the ring comes from 30 small
charge kicks of alternating sign in one transient, each phase step read
against a local period. The noise sources come from `.noise` at eight bias
points through the cycle (the ring stages, and the bias devices through the
ring's gain from `vbn` and `vbp`), from the pump at its lock point and from
R1. The ring's phase noise is shaped by the loop's high-pass and the pump and
R1 noise by its low-pass, with the loop of the model's fit, and the result is
integrated from 1 to 100 MHz at `clk_out`. The figures below come from the
whole run of section 2 (model, estimated). The method and its checks are in
`doc/notes/jitter.rst`.

| Figure (ps rms, 1 to 100 MHz) | tt_0v70_25c | ss_0v665_125c | ff_0v735_m40c |
|---|---|---|---|
| `jitter_ps`, in all | 3.67 | 4.87 | 2.96 |
| ring stages | 2.31 | 3.29 | 1.77 |
| ring bias on `vbn` and `vbp` | 2.75 | 3.49 | 2.30 |
| pump | 0.65 | 0.64 | 0.52 |
| R1 | 0.40 | 0.56 | 0.30 |

The row `random_jitter` (at most 5 ps) is met at every corner, with 0.13 ps
to spare at `ss_0v665_125c`, and the stretch row (4 ps) at tt and ff, since
the cold start at tt takes band 10 and an 11.1 MHz loop. In the
run of 82b2c1c it was missed at `ss_0v665_125c` (6.41 ps), where the bias
devices' noise reached all three stages together through the 64:16 mirror
(5.49 ps of it). The replica bias is now three times wider at the same
density (64:48), which cuts the noise power on `vbn` and `vbp` about
threefold without moving the lines' voltages and without a pole in the loop;
it costs 0.10 to 0.23 mW of bias power, and at `ff_0v735_m40c` the bias draws
0.35 mW against the plan's 0.3 mW (`doc/notes/jitter.rst`, section 5).
Reference, PFD, ILFD, divider and clock-buffer noise are left out of the
budget. The phase noise by source is plotted below (`make plots`, from the
run of f56e9e6; not redrawn for this run).

![Phase noise by source](doc/img/phase_noise.png)

### 2.9 Mismatch

The `mismatch` bench gives every transistor a threshold offset
(`delvtrand`) drawn with 10 mV sigma from eight fixed seeds at
`tt_0v70_25c`, each seed in its own process and run folder. It measures the
ILFD trim staircase, the chosen code for 3.2 GHz (within one count in 128),
both trim ends, the steps within 16 codes of the chosen code and the lock
range at that code (edges from the beat). The reference spur is read from
the seed's PFD, pump and filter settled at their static phase offset, found
from the net charge per cycle at three phases, through the ring's Kvco at the
seed's own band. The spur of each seed's whole transistor loop is `make
mismatch-loop`, outside CI. A seed that has no lock range after trim leaves
the bench without its worst range, while its worst spur is still printed.
Codes 0 and 255 bound every trim code, since each trim bit adds DAC
current, so a seed whose two ends leave 3.2 GHz out of reach stops after its
sparse staircase and prints no chosen code or steps. The figures below come
from the whole run of section 2 (schematic).

| Seed | Code 0 and 255 (GHz) | Chosen code | Step within 16 codes (%) | Lock range (%) | Static offset (ps) | Spur (dBc) |
|---|---|---|---|---|---|---|
| 1 | no figure, codes 0 to 4 held too few periods | none | | | 2.64 | -81.3 |
| 2 | 1.60, 10.07 | 62 | 17.45 | 28.6 | 6.23 | -82.4 |
| 3 | 1.18, 2.05 | none, 3.2 GHz beyond both ends | | | 3.94 | -83.9 |
| 4 | 1.38, 8.62 | 96, 4.7 % off | 16.73 | | -1.57 | -77.6 |
| 5 | 0.77, 9.89 | 77 | 12.01 | 28.6 | -3.58 | -78.0 |
| 6 | 1.25, 10.44 | 67 | 5.72 | none, the two reads of the high edge disagree | 1.26 | -84.2 |
| 7 | 1.40, 5.62 | 152 | 4.40 | 21.3 | 3.88 | -85.4 |
| 8 | 2.43, 4.01 | 171 | 1.15 | 25.8 | 6.31 | -85.7 |

`reference_spur_mismatch` is met: the worst seed, 4, reads -77.6 dBc against
-32 dBc. The seeds' static offsets and spurs are read on the `loop` bench's
core deck at its step, and they are those of the previous release, whose
PFD, pump and filter are unchanged. Four seeds give no lock range after
trim, so `ilfd_lock_range_mismatch` has no figure and stays in
`signoff/pending`. Seed 1's staircase ran so slowly at its lowest codes
that the bench's windows held too few periods even when run longer, and it
stopped there. Seed 6's high edge read 7.77 GHz from two beats against
7.68 GHz from the near one, which the bench refuses as no edge. Every
staircase falls at a carry of the binary DAC (up to 46.1 % at 127 to 128),
as RP-02 predicted. The resistor-ratio trim of the unmerged ILFD redesign
trimmed all eight seeds within 0.19 % of 3.2 GHz with monotonic staircases
(`doc/notes/ilfd.rst`). The method is in `doc/notes/mismatch.rst`.

### 2.10 Corner crossings

`make crossings` runs the `osc`, `ilfd`, `divider` and `pump` benches once at
slow process and -40 C, at fast process, 125 C and 0.665 V, and with the
passives of one corner against the transistors of the other. The `osc`,
`divider` and `pump` benches ran on commit c2c28a9 on 2026-12-23, whose
netlists differ from this release's only in the ILFD and its converter, and
the `ilfd` bench on commit aaa6e7a on 2026-12-25, on the netlists of this
release (schematic). Their records are in `doc/crossings/` and
`doc/notes/crossings.rst`. The `osc` and `divider` benches met their rows at
all four crossings. The `ilfd` bench ran to the end at every crossing, with
a lock range of 26.9, 20.4, 33.6 and 19.6 % and with `fb_clk` counting at
every held code, and it misses only `ilfd_temperature_drift`, as at the CI
corners, and the swing ratio at fast, hot and low supply (1.91) and with
fast passives on slow transistors (2.31). The pump bench finds no operating
point at slow and cold. These are listed in `signoff/pending`
(`crossings`). The `ilfd` bench took 14.6, 9.0, 13.8 and 10.0 CPU minutes
at the four crossings.

### 2.11 Logic layout and area

The `flow` bench takes `kabloc_ctrl` through the stock OpenROAD flow
scripts on the asap7 platform, from Yosys's built-in `read_slang` to a
routed and finished design, and times the result in OpenSTA with one
library corner loaded at a time: the SS library at 0.63 V and 100 C and the
FF library at 0.77 V and 0 C, each with a derate of 0.95 early and 1.05
late on cell and net delays, with the flow's own parasitics. Its clocks are
those of the logic's ports. `ref_clk` runs at the top of the reference
range, and `fb_clk` and `chk_clk` at the fastest rate that any band or trim
code gives them at `ff_0v735_m40c` in the run of a7f6482 (trim 255 on the
free-running ILFD, 9.49 GHz, and band 0 at the top rail, 13.20 GHz), each
with a 10 % margin: 467.5, 1305.0 and 907.5 MHz. The synchronisers'
crossings are declared, and each Gray bus is held to one period of its
counted clock. The constraints and their sources are in
`doc/notes/flow.rst`. The constraints carry sign-off's derate, so the
flow's repair works against the delays that sign-off times, and setup is
timed with a clock uncertainty of 70.0 ps on `ref_clk` and 77.8 ps on
`fb_clk` and `chk_clk` (14 times the rms jitter; the reference's 5 ps is an
assumption, stated in the flow notes). The core is placed at 35 %
utilisation, at which the repair after global routing closes. The figures
below come from the layout of the logic in the run of section 2.

| Figure | Value |
|---|---|
| violations left by the router (`route_violations`) | 0 |
| setup and hold slack, slow corner (ns) | 0.061, 0.051 |
| setup and hold slack, fast corner (ns) | 0.387, 0.023 |
| lowest constrained clock rate over its port's rate with margin (`flow_clock_coverage`) | 1 |
| pins past their slew, capacitance and fanout limits (fanout limit 16) | 0, 0, 0 |
| warnings of unrepaired setup and hold | 0, 0 |
| output ports not driven by a flip-flop (`flow_unregistered_outputs`) | 0 |
| core area, the floorplan's core box (um2) | 1312.9 |
| standard-cell area without fill (um2) | 512.4 |
| power at the fast corner and the constrained clock rates (mW) | 0.621 |

The `ilfd` bench reads the ILFD's top at trim 255 up to vctrl at the rail,
10.11 GHz at `ff_0v735_m40c`, against the 9.49 GHz at vdd/2 of the earlier
ILFD from which the rates file was made, so the constrained `fb_clk` covers
it with 3.3 % to spare (`ilfd_rate_coverage`).

The `model` bench estimates the analog core's area from the devices and
capacitors of the netlists, as `pll_core` places them, with stated pitches
and densities (`doc/notes/model.rst`, section 4): 4904 um2, of which the
loop filter's capacitors take 4559 um2 at an assumed 2 fF/um2. It stands
beside the logic's core area of 1312.9 um2 from the layout. The power of
the logic is the flow's own figure at clock rates above those of normal
operation and with the tool's default activity, so it overstates the
logic's share beside the 1.25 mW of the analog core.

![Routed logic](doc/img/routed_logic.png)

The picture is drawn by the `flow` bench with KLayout from the routed GDS of
the run of section 2, and it carries that run's commit and date.

## 3. Running

The tools below must be on the machine. `.ci/run` installs make, rsync,
patch, Icarus and Verilator from Debian's packages where they are missing,
installs pytest, and fails if any other tool is absent.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs every bench at every corner and judges each figure against the locked limits in `signoff/kabloc.limits.toml` |
| ngspice 45 | every simulation, one thread a run |
| ASAP7 under `$PDK_ROOT` | BSIM-CMG models through OSDI |
| Icarus 13 and Verilator 5.046 | the logic bench, the reset bench and the model runs |
| Python 3 with numpy | benches and measurement code in `tools/kabloc/` |
| pytest | tests of the measurement code |
| Yosys with `read_slang`, OpenROAD and OpenSTA | the logic's flow and its sign-off timing |
| OpenROAD-flow-scripts in `$FLOW_HOME` | the stock flow on the asap7 platform |
| KLayout's Python module in `$PYTHON_EXE` | the picture of the routed logic |

Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends
`SIGNOFF OPEN` has failed only items listed in `signoff/pending`, which CI
prints. Nothing in this release is signed off yet.

One bench runs at one corner by `signoff sim`, for example

```
make loop
make model CORNER=ss_0v665_125c
```

where `make loop` is `signoff sim signoff/kabloc.toml loop --corner
tt_0v70_25c`. A bench that has a doubled-wire variant runs it beside the
corner, so set `KABLOC_WORKERS=1` for `ilfd` and `model` on a small machine.

The tests of CI are run by

```
make test
```

which runs the pytest cases of `tests/` and then `signoff run
signoff/kabloc.toml` whole, at the three corners. `.ci/run` calls it.
The bench time of section 2.7 was taken in a clean clone, as below; the
earlier release's two-core runs put `taskset -c 0,1` in front of `time`.

```
time bash .ci/run
python3 tools/ledger.py build/signoff/kabloc
```

Other targets are listed below. Their results are recorded in `doc/` when
they are run.

| Target | What it does |
|---|---|
| `make logic-cases RUNS=build/signoff/kabloc/spec` | writes the logic bench's corner parameter files in `tests/cases/` from the `model` bench's fit of a whole run |
| `make staircase CORNER=...` | the full 256-code trim staircase of the `ilfd` bench, into `doc/staircase/` |
| `make plots` | the tuning curves, lock transient and phase noise of `doc/img/` from the last whole run |
| `make crossings` | the `osc`, `ilfd`, `divider` and `pump` benches once at each corner crossing, recorded in `doc/crossings/` and `doc/notes/crossings.rst` |
| `make mismatch-loop` | the `mismatch` bench with each seed's whole transistor loop as well, outside CI |
| `make flow` | the `flow` bench alone: the logic through the stock flow, timed at the slow and fast library corners |
| `make flow-image` | copies the routed logic's picture of the last `make flow` into `doc/img/` |
| `make flow-rates RUN=build/signoff/kabloc` | writes the logic's clock rates in `flow/clock_rates.tcl` from the `osc` and `ilfd` maxima of a whole run |
| `make behavioural` | the loop bench on the behavioural stand-ins of `benches/behavioural/`, which never take part in a signed-off run |

## 4. Repository

| Folder | Contents |
|---|---|
| `analog/` | one subcircuit a block, and `pll_core.sp` |
| `rtl/` | the logic, one module a file |
| `model/` | the real-number model of the core and its testbench around the logic |
| `benches/` | command benches run by `signoff` |
| `benches/behavioural/` | stand-ins for developing the loop bench |
| `tools/kabloc/` | ngspice runner, model runner, block decks, loop equation and measurement code |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | configuration, the locked limits and the list of open items |
| `doc/` | plan review, design notes of each block group, plots |
