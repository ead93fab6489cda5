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

Every figure below comes from the schematic (no layout is drawn yet). Rows marked
`signoff run` come from the CI run of commit 6c8ec5d on 2026-12-23 (`.ci/run` on a clean clone:
798 s of wall time, 90.5 core-minutes of processor time, verdict SIGNOFF OPEN), which gave the
same figures as the single-bench runs (`signoff sim signoff/wasvco.toml BENCH`) made while
designing. The whole macro simulates with the bench settings of doc/failures.rst (whole macro).
Rows marked `make review` are not run in CI, whose budget is 120 core-minutes: they come from
the runs of 2026-12-23 recorded in doc/review_runs.rst, and stand in `signoff/pending` with
those figures.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| accept_tracking | at most 8% | 3.12% (26 cycles, VCT 0.33 to 1.00 V) | | | `signoff run`, bench accept |
| f_vct05 | 0.5 to 1.6 MHz | 0.774 MHz | 0.676 MHz | 1.107 MHz | `signoff run`, bench clock05 (doubler running) |
| f_linearity | at most 8% | 0.64% | 6.41% | 1.16% | `signoff run`, bench linearity (core and clock generator) |
| vout_vct06 | at least 0.95 V | 1.016 V | 0.992 V | 1.046 V | `signoff run`, bench pump06 (minimum over cycles 8 to 12 after the first phase) |
| power | at most 10 uW | 6.57 uW | | | `signoff run`, bench pump06 |
| idd_off, EN low | at most 100 nA | | | 0.33 nA | `signoff run`, bench off |
| wake | at most 40 us | 13.83 us | 24.79 us | 10.85 us | `signoff run`, bench wake |
| lot_frequency (30 samples) | at most 40% | | 32.9% (sample 14), f 0.538 to 0.912 MHz | | `signoff run`, bench lot |
| lot_stop, lot_restart (30 samples) | at least 0.200 V, at most 0.250 V | | stop 0.2069 V or above, restart 0.2422 V or below | | `signoff run`, bench stop |
| loop_margin | at least 45 deg | 53.6 deg | 56.6 deg | 49.9 deg | `signoff run`, bench loop |
| ring_start | at most 10 us | 0.54 us | 4.17 us | 0.30 us | `signoff run`, bench start (core) |
| model_agreement, sequencer rows | specification | open | open | open | not built yet |
| wake_cycles (own) | at least 8 | 9 | 9 | 9 | `signoff run`, bench wake |
| wake_vout03 (own) | at least 0.3 V | 0.389 V | 0.353 V | 0.429 V | `signoff run`, bench wake |
| halt_idd (own) | at most 100 nA | | | 53.1 nA | `signoff run`, bench halt |
| vbst_slow (own) | at least 1.7 V | | 1.704 V | | `signoff run`, bench clkgen |
| wakevdd_time, wakevdd_cycles (own) | at most 40 us, at least 8 | 11.51 us, 9 | 24.59 us, 9 | 4.63 us, 9 | `make review`, bench wakevdd |
| collapse_back, collapse_run (own) | at most 0.1 nC, RUN falls | 0.0089 nC, fell | 0.0094 nC, fell | 0.0152 nC, fell | `make review`, bench collapse |
| collapse_high_back, collapse_high_run (own) | at most 0.1 nC, RUN falls | | 0.0180 nC, fell | | `make review`, bench collapse_high |
| restart_back (own) | at most 0.1 nC | | 0.00006 nC | | `make review`, bench restart |
| stress_run_hv, stress_vdd_hv (own) | at most 3.3 V | 3.75 V, missed | 3.99 V, missed | 3.70 V, missed (stress_vdd: not finished in 15 minutes) | `make review`, benches stress_run, stress_vdd |
| stress_run_lv, stress_vdd_lv (own) | at most 1.65 V | 1.53 V | 1.62 V | 1.50 V (stress_vdd: not finished) | `make review`, benches stress_run, stress_vdd |
| ring_tracking, ring_start_block (own, ring alone) | at most 8%, at most 6 us | 0.44%, 4.01 us | 5.00%, 3.74 us | 0.43%, 3.96 us | `make review`, bench ring |
| doubler_vout, doubler_gate (own, doubler alone) | at least 0.95 V, at most 3.3 V | 1.017 V, 2.95 V | 0.967 V, 2.56 V | 1.049 V, 3.04 V | `make review`, bench doubler |
| doubler_back, doubler_back_high (own, doubler alone) | at most 0.1 nC | 0.021, 0.028 nC | 0.013, 0.022 nC | 0.064, 0.064 nC | `make review`, bench doubler_back |

doc/accept_tt.png plots f and f/VCT against the pin voltage from the `signoff sim` accept run
at tt of 2026-12-23 (made by `make accept-plot`). Two cycles at 0.27 V, as the doubler starts,
read about 17 MHz: CLK gave a double edge there, which is open (doc/failures.rst, whole macro).

![f against VCT, acceptance ramp at tt](doc/accept_tt.png)

## Use

Two commands cover the usual work:

```
make accept-plot    # acceptance ramp at typical, plots f against VCT into doc/accept_tt.png
make check          # builds from source, runs signoff on every configuration, runs the tests
```

The acceptance bench takes about 10 to 13 minutes of one core. `make review` runs the benches
that CI leaves out (benches/review.toml, doc/review_runs.rst); it takes over an hour of wall
time.

`make check` is the test command that CI runs (`.ci/run`). It needs ngspice, Yosys, the IHP
SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) and `signoff`, the project's sign-off tool.
signoff runs every bench of `signoff/wasvco.toml` at the typical, slow and fast corners and holds
each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which
CI prints with its reasons.

## Files

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, with core.spice and wasvco.spice as the levels above |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | ngspice testbenches, one per row of the specification or of our own review, and review.toml for those run outside CI |
| wasvco/ | measurements on simulation output, the lot runner and the sequencer's SPICE writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the failure notes, the review runs and plots |
| tests/ | tests of the measurement code |
