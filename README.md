# wasvco

wasvco is an energy-aware clock and boost macro for a self-powered sensor node on IHP SG13G2.
A V-to-I converter turns the rectified harvester voltage VCT into a current that starves a
five-stage ring oscillator, so the clock frequency is proportional to VCT. The clock runs a
series-parallel 2:1 switched-capacitor doubler from VCT, whose input current therefore tracks
what the source can give. A hysteretic stop comparator halts the macro, which then draws only
leakage, once the source collapses. The technique follows the energy-aware VCO of
"An Energy-Aware Multiple-Input Power Supply with Charge Recovery for Energy Harvesting
Applications" (Guilar, Amirtharajah, Hurst, Lewis, ISSCC 2009, paper 17.7, Figure 17.7.1).

Three rails come from VDD through hv PMOS headers (circuits/rails.spice). VDDA is on with EN
and feeds the reference and the stop comparator. VDDI and VDDP are on only while EN and RUN are
high: VDDI feeds the V-to-I converter, the ring and the sequencer, and VDDP the clock generator,
the gate-drive booster and the doubler, so the booster's charge steps stay off the ring's rail.
RSET is rppd, whose spread over the corners is about 1.2 times against 1.9 times for rhigh, so
the clock holds its window at the crossings of supply, process and temperature.

```
 VCT ──┬──────────────────────────────────────────────┬───────────────┐
       │                         core                  │               │
       │  ┌─────────┐ IRING ┌──────────┐ CLK           │               │
       ├──┤ vtoi    ├──────►│ ring     ├──────┬────────┼──► CLK        │
       │  │ divider │       │ 5 stages │      │        │               │
       │  │ OTA, R  │       └────▲─────┘      │        │               │
       │  └─────────┘            │ RUN        │        │               │
       │  ┌─────────┐            │            │        │               │
       └──┤ stopcmp ├────────────┴──── RUN ───┼──┐     │               │
 VREF ────┤ hyster. │                         │  │     │               │
          └─────────┘  VDDA, VDDI, VDDP       │  │     │               │
 EN ──────────────────────────────────────────┼──┼──┐  │               │
                                              ▼  ▼  ▼  │               ▼
                                         ┌──────────┐  │  ┌──────────┐  ┌─────────┐
                                         │ wake_seq │  └─►│ clkgen   ├─►│ doubler ├──► VOUT
                                         │ 8 cycles ├─RDY►│ booster  │  │ 4 hv sw │
                                         └──────────┘     │ lvl shift│  │ CFLY    │
                                                          └──────────┘  └─────────┘
```

## Results

The core (V-to-I converter, reference, ring and stop comparator) is drawn by `layout/core.tcl`.
Every whole-macro bench simulates its extracted netlist with the other blocks as transistors,
and the table gives those figures beside the ones of the core's schematic. The drawn core runs
the clock at about 0.86 times the schematic's frequency, mostly through the wiring of the ring's
stage nodes.

Runs named in the table:

- **drawn**: the CI run of commit df0e1e1 on 2026-12-24 (`.ci/run` on a clean clone), with
  the drawn core, CFLY and COUT at 25 pF and the repaired stop comparator. core_f05 comes from
  its `signoff run signoff/core.toml`. That run still held the linearity bench, which has since
  moved to `make review`. accept_tracking and accept_runts come from `signoff sim
  benches/review.toml accept --corner tt` on the tree of commit 0ddf214, halt_idd from
  `signoff sim benches/review.toml halt --corner fast` on commit cdb2e56 (doc/review_runs.rst).
  signoff's table calls the whole-macro rows "met on the schematic" because the blocks outside
  the core are schematics.
- **schematic**: the CI run of commit fe51a4a (`.ci/run` on a clean clone), where the core was
  still simulated from its schematic and CFLY and COUT were 20 pF. pump06 at slow timed out
  there, so its figure comes from a `signoff sim` run of the same deck on commit e0559f5.
- **blocks**: rows whose benches take the blocks alone (vtoi, ring, stopcmp, clkgen) have one
  figure. loop_margin and the lot rows come from the CI run of df0e1e1, vbst_slow from
  `signoff sim benches/review.toml clkgen` on commit e4f31f5.

| row | limit | tt (drawn / schematic) | slow (drawn / schematic) | fast (drawn / schematic) |
|---|---|---|---|---|
| f_vct05 | 0.5 to 1.6 MHz | 0.700 / 0.814 MHz | 0.836 / 0.962 MHz | 0.726 / 0.846 MHz |
| f_linearity | at most 8% | 1.26 / 0.72% | 1.96 / 4.18% | 1.17 / 1.84% |
| vout_vct06 | at least 0.95 V | 1.032 / 1.019 V | 1.021 / 1.007 V | 1.014 / 1.002 V |
| power | at most 10 uW | 6.74 / 7.16 uW | | |
| accept_tracking, accept_runts | at most 8%, none | 2.15%, 0 / 7.63%, 0 | | |
| idd_off | at most 100 nA | | | 0.48 / 0.48 nA |
| wake | at most 40 us | 19.87 / 17.09 us | 24.29 / 18.05 us | 18.75 / 16.37 us |
| wake_cycles (own) | at least 8 | 8 / 8 | 8 / 8 | 8 / 8 |
| wake_rail (own) | at most 50 mV | 14.4 / 14.4 mV | 8.4 / 7.8 mV | 24.0 / 29.4 mV |
| wake_vout03 (own) | at least 0.3 V | 0.349 / 0.332 V | 0.386 / 0.372 V | 0.334 / 0.321 V |
| ring_start | at most 10 us | 0.29 / 0.22 us | 5.91 / 2.28 us | 0.10 / 0.10 us |
| halt_idd (own) | at most 100 nA | | | 53.3 / 52.7 nA |
| core_f05 (drawn core alone) | 0.5 to 1.6 MHz | 0.709 MHz | 0.848 MHz | 0.742 MHz |
| loop_margin (blocks) | at least 45 deg | 60.3 deg | 62.9 deg | 57.1 deg |
| lot_frequency (blocks, 30 samples) | at most 40% | | 19.5% (sample 2) | |
| lot_linearity (blocks, 30 samples) | at most 8% | | 4.79% (sample 15) | |
| lot_stop, lot_restart (blocks, 30 samples) | at least 0.200 V, at most 0.250 V | | 0.2068 V, 0.2419 V | |
| vbst_slow (own, blocks) | at least 1.7 V | | 1.722 V | |

Every row in the table is met. The power row is taken at tt alone. core_f05 comes from
`signoff run signoff/core.toml`, which also gave zero DRC errors in the kit's KLayout deck and
an LVS match. The rows of `make review` (linearity, the acceptance ramp, stress, collapse,
restart, wake from VDD and from the worst power-up state, the blocks alone, halt and the
booster) are not run in CI, whose budget is 120 core-minutes. They stand in `signoff/pending`,
and doc/review_runs.rst gives their last figures, with the runs at the crossings of supply,
process and temperature. The CI run of df0e1e1 took 121.3 core-minutes with the linearity
bench still in it, and that of 3665d1d, without it, 105.4 core-minutes and 900 s of wall time
(doc/failures.rst).

doc/accept_tt.png plots f and f/VCT against the pin voltage from the accept run at tt of
`signoff sim benches/review.toml accept --corner tt` on the tree of commit 0ddf214, on the drawn
core (made by `python3 -m wasvco.plot_accept RUN doc/accept_tt.png`; `make accept-plot` reruns it).

![f against VCT, acceptance ramp at tt](doc/accept_tt.png)

The drawn core, 40301 um2, from the GDS that `make layout` builds (picture by `make layout-plot`):

![the drawn core](doc/core_layout.png)

## Use

Two commands cover the usual work:

```
make accept-plot    # acceptance ramp at typical, plots f against VCT into doc/accept_tt.png
make check          # builds from source, runs signoff on every configuration, runs the tests
```

The acceptance bench takes about 12 minutes of one core. `make review` runs the benches that CI
leaves out (benches/review.toml), `make crossings` runs clock05, pump06 and wake at the four
crossings of benches/crossings.toml. `make s4-held` runs the collapse bench on a copy whose
S4 comparator is held closing, and `make s4-limit-held` runs collapse_high on a copy whose output
limit is held too (doc/review_runs.rst). Each takes over half an hour of wall time.

`make check` is the test command that CI runs (`.ci/run`). It needs ngspice, Yosys, Magic,
KLayout, the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool.
signoff runs every bench of `signoff/wasvco.toml` at the typical, slow and fast corners and holds
each figure to the specification, and `signoff/core.toml` checks the drawn core alone (DRC,
LVS, core_f05 on the extracted netlist). Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which
CI prints with its reasons.

## Files

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, with core.spice and wasvco.spice as the levels above |
| rtl/ | the wake-up sequencer in SystemVerilog |
| layout/ | the Magic script that draws the core, its GDS layer fix-up and its picture |
| benches/ | ngspice testbenches, one per row of the specification or of our own review, and review.toml for those run outside CI |
| wasvco/ | measurements on simulation output, the lot runner and the sequencer's SPICE writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the failure notes, the review runs and plots |
| tests/ | tests of the measurement code, planted faults and the review copies' patches (tests/cases/) |
