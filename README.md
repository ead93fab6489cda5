# wasvco

wasvco is an energy-aware clock and boost macro for a self-powered sensor node on IHP SG13G2.
A V-to-I converter turns the rectified harvester voltage VCT into a current that starves a
five-stage ring oscillator, so the clock frequency is proportional to VCT. The clock runs a
series-parallel 2:1 switched-capacitor doubler from VCT, whose input current therefore tracks
what the source can give. A hysteretic stop comparator halts the macro, which then draws only
leakage, once the source collapses. The technique follows the energy-aware VCO of
"An Energy-Aware Multiple-Input Power Supply with Charge Recovery for Energy Harvesting
Applications" (Guilar, Amirtharajah, Hurst, Lewis, ISSCC 2009, paper 17.7, Figure 17.7.1).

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
          └─────────┘  headers VDDA, VDDI     │  │     │               │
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
`signoff run` come from the CI run of commit e5f2ed1 on 2026-12-23 (`.ci/run` on a clean clone,
711 s of wall time), which gave the same figures as the single-bench runs
(`signoff sim signoff/wasvco.toml BENCH --corner C`) made while designing. The whole macro
simulates only with the bench settings of doc/failures.rst (whole macro), and the benches not
moved to them yet (pump06, wake, wakevdd, halt, collapse, collapse_high, restart, stress, lot)
still stop with "Timestep too small", so their rows are open and listed in `signoff/pending`.

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| accept_tracking | at most 8% | 3.12% (26 cycles, VCT 0.33 to 1.00 V) | | | `signoff run`, bench accept |
| f_vct05 | 0.5 to 1.6 MHz | 0.776 MHz | 0.683 MHz | 1.120 MHz | `signoff run`, bench clock05 |
| f_linearity | at most 8% | 0.55% | 6.02% | 0.84% | `signoff run`, bench linearity (core and clock generator) |
| ring_start | at most 10 us | 0.54 us | 4.17 us | 0.30 us | `signoff run`, bench start (core) |
| vout_vct06, wake, power, lot_frequency | specification | open | open | open | benches not moved to the whole-macro settings yet |
| idd_off, EN low | at most 100 nA | | | 0.33 nA | `signoff run`, bench off |
| loop_margin | at least 45 deg | 53.6 deg | 56.6 deg | 49.9 deg | `signoff run` (fast), bench loop |
| lot_stop, lot_restart (30 samples) | 0.200 V, 0.250 V | | 29 of 30 samples stop at 0.204 V or above and restart at 0.243 V or below, sample 26 stops with "Timestep too small" | | `signoff run`, bench stop |
| vbst_slow (own) | at least 1.7 V | 2.29 V | 1.704 V | 2.52 V | `signoff run`, bench clkgen |
| ring_tracking (own, ring alone) | at most 8% | 0.44% | 5.00% | 0.43% | `signoff run`, bench ring |
| ring_start_block (own, ring alone) | at most 6 us | 4.01 us | 3.74 us | 3.96 us | `signoff run`, bench ring |
| doubler_vout (own, doubler alone, Vct 0.6 V) | at least 0.95 V | 1.017 V | 0.967 V | 1.048 V | `signoff run`, bench doubler |
| doubler_gate (own, doubler alone, Vct 0.6 V) | at most 3.3 V | 2.95 V | 2.56 V | 3.04 V | `signoff run`, bench doubler |
| doubler_back (own, doubler alone) | at most 0.1 nC | 0.021 nC | 0.013 nC | 0.064 nC | `signoff run`, bench doubler_back |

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

The acceptance bench takes about 10 to 13 minutes of one core.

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
| benches/ | ngspice testbenches, one per row of the specification or of our own review |
| wasvco/ | measurements on simulation output, the lot runner and the sequencer's SPICE writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review, the failure notes and plots |
| tests/ | tests of the measurement code |
