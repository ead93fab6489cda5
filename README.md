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
The booster's transfer and refresh pairs sit in wells switched to their pump nodes, so no
junction is forward-biased as VBST fills or empties, and the stop comparator powers up in its
halted state, so EN rising with the source dark gives no RUN pulse and no clock edge.

The stop comparator senses VCT against the threshold pin VREF. VREF is 0.225 V, applied
through up to 100 kohm. The stop and restart thresholds follow it, and the figures of lot_stop
and lot_restart hold for that value.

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
Every whole-macro bench simulates its extracted netlist with the other blocks as transistors;
signoff's table calls those rows "met on the schematic" because the blocks outside the core
are schematics. The drawn core runs the clock at about 0.86 times the schematic's frequency,
mostly through the wiring of the ring's stage nodes.

The figures below come from the CI run of commit b62a0aa on 2026-12-24 (`.ci/run` on a clean
clone with an empty HOME), which ran every locked row except the model's and the sequencer's,
which are not built yet. core_f05 comes from its `signoff run signoff/core.toml`, which also
gave zero DRC errors in the kit's KLayout deck and an LVS match. Rows marked blocks take the
blocks alone (vtoi, ring, stopcmp) on their schematics. loop_margin comes from
`signoff sim signoff/wasvco.toml loop` at each corner on commit 0448816, whose bench breaks the
loop at XMIB's gate and takes the loop gain by double injection, worst over VCT 0.3 to 1.0 V.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| f_vct05 | 0.5 to 1.6 MHz | 0.701 MHz | 0.837 MHz | 0.728 MHz |
| f_linearity | at most 8% | 1.15% | 1.91% | 1.15% |
| vout_vct06 | at least 0.95 V | 1.032 V | 1.037 V | 1.014 V |
| wake | at most 40 us | 20.90 us | 24.68 us | 19.64 us |
| wake_cycles (own) | at least 8 | 8 | 8 | 8 |
| wake_rail (own) | at most 50 mV | 14.8 mV | 8.8 mV | 30.3 mV |
| wake_vout03 (own) | at least 0.3 V | 0.350 V | 0.386 V | 0.334 V |
| wake_junction (own) | at most 0.4 V | 0.309 V | 0.323 V | 0.339 V |
| ring_start | at most 10 us | 1.32 us | 6.37 us | 0.91 us |
| loop_margin (blocks) | at least 45 deg | 53.6 deg | 59.2 deg | 46.5 deg |
| power | at most 10 uW | 6.85 uW | | |
| accept_tracking, accept_runts | at most 8%, none | 1.59%, 0 | | |
| idd_off | at most 100 nA | | | 0.48 nA |
| dark_run (own), VCT 0 / 0.21 V | at most 0.4 V | 0.244 / 0.247 V | 0.200 / 0.203 V | 0.240 / 0.240 V |
| dark_charge (own), VCT 0 / 0.21 V | at most 5 pC | 1.59 / 1.59 pC | 1.08 / 1.07 pC | 2.21 / 2.23 pC |
| dark_clk (own), VCT 0 / 0.21 V | no edge | 0 / 0 | 0 / 0 | 0 / 0 |
| lot_frequency (blocks, 30 samples) | at most 40% | | 30.3% (sample 20) | |
| lot_linearity (own, blocks, 30 samples) | at most 8% | | 8.97% (sample 20), missed | |
| lot_stop, lot_restart (blocks, 30 samples) | at least 0.200 V, at most 0.250 V | | 0.2068 V, 0.2419 V | |
| core_f05 (drawn core alone) | 0.5 to 1.6 MHz | 0.713 MHz | 0.848 MHz | 0.744 MHz |

Every row in the table is met except lot_linearity, an own row of the design review (R24): one
of the 30 samples (sample 20) runs 30% above the mismatch-free frequency, and the ring's own
mismatch draw bends its f/VCT to 8.97% (doc/failures.rst). It stands in `signoff/pending`. The
power row is taken at tt alone. The dark rows raise EN with VCT at 0 and at 0.21 V, inside the
hysteresis, and show that the stop comparator powers up halted (R28).

lot_stop and lot_restart are taken with VCT ramped at 0.05 mV/us falling and 0.1 mV/us rising.
The comparator lags a falling VCT by about 11 us, so a faster collapse halts below the stop
threshold.

CI took 136.1 core-minutes of its budget of 180 and 1215 s of wall time on eight cores in the
run of b62a0aa. The runs of 2ab062d and 6e9ac31 took 181.1 and 188.4 core-minutes, over the
budget, with each ngspice run 3 to 80% longer on the same decks in the first (doc/review_runs.rst
gives each run's time). The benches of `make review` (wake from VDD and
from the worst power-up state, restart, collapse, stress, halt, the booster and the blocks
alone) would take about twice that budget and are not run in CI. Their rows stand in
`signoff/pending`, and doc/review_runs.rst gives their last figures, the copies with a
deliberate fault on which their rows fail, and the runs at the crossings of supply, process
and temperature.

doc/accept_tt.png plots f and f/VCT against the pin voltage from the accept run at tt of that
CI run (made by `python3 -m wasvco.plot_accept RUN doc/accept_tt.png`; `make accept-plot` reruns
it).

![f against VCT, acceptance ramp at tt](doc/accept_tt.png)

The drawn core, 41030 um2 in the CI run named above, from the GDS that `make layout` builds (picture by `make layout-plot`):

![the drawn core](doc/core_layout.png)

## Use

Two commands cover the usual work:

```
make accept-plot    # acceptance ramp at typical, plots f against VCT into doc/accept_tt.png
make check          # builds from source, runs signoff on every configuration, runs the tests
```

The acceptance bench takes about 14 minutes of one core. `make review` runs the benches that CI
leaves out (benches/review.toml), `make crossings` runs clock05, pump06 and wake at the four
crossings of benches/crossings.toml. `make s4-held` runs restart, doubler_back and collapse on
a copy whose S4 comparator is held closing, `make s4-limit-held` runs collapse_high on a copy
whose output limit is held too, and `make dark-undone` runs the dark bench on a copy whose stop
comparator has lost its power-up devices (doc/review_runs.rst). Each but the last takes over
half an hour of wall time.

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
| wasvco/ | measurements on simulation output, the lot and loop-gain runners and the sequencer's SPICE writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the failure notes, the review runs and plots |
| tests/ | tests of the measurement code, planted faults and the review copies' patches (tests/cases/) |
