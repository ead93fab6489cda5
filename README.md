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

RESULTS_TABLE

## Use

Two commands cover the usual work:

```
make accept-plot    # acceptance ramp at typical, plots f against VCT into doc/accept_tt.png
make check          # builds from source, runs signoff on every configuration, runs the tests
```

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
