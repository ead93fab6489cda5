Review runs outside CI
======================

CI has a budget of 120 core-minutes, and the benches of the locked rows with
clkgen, halt and collapse at fast take most of it. The benches below answer
findings of the design review (doc/design_review.rst) or check one block alone,
and are run by ``make review``: each through ``signoff sim benches/review.toml
BENCH`` at every corner that its rows name, and collapse also at tt and slow.
Their rows stay in ``signoff/wasvco.toml``; CI does not run their benches, so it
lists them in ``signoff/pending`` with the figures below, met or not.

The figures below come from the schematic, in the runs of 2026-12-23 made with
the decks of commit f10b746, one ``signoff sim benches/review.toml BENCH`` call
for each bench (collapse at tt and slow from ``signoff sim signoff/wasvco.toml
collapse``, the same deck). Time is the wall time of each corner's run while
eight to ten runs shared the machine's eight cores, so about one core's time.

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 22 14

   * - bench
     - finding
     - figures (tt / slow / fast)
     - rows
     - time, s
   * - wakevdd
     - R14
     - VDD at 90% to the first phase 11.51 / 24.59 / 4.63 us; 9 / 9 / 9 ring
       cycles before it
     - wakevdd_time, wakevdd_cycles: met
     - 372 / 225 / 531
   * - restart
     - R16
     - slow only: 5.7e-5 nC pushed back into VCT over 6 to 56 us; first phase
       at 39.7 us, VCT 0.293 V and VOUT 0.689 V at the end
     - restart_back: met
     - 378
   * - collapse
     - R4
     - 0.0087 / 0.0094 / 0.0147 nC pushed back (fast from the same deck, in
       CI); RUN fell at every corner; VCT 0.601 / 0.577 / 0.643 V before the
       fade
     - collapse_back, collapse_run: met
     - 532 / 348 / 700
   * - collapse_high
     - R15
     - slow only: 0.0180 nC pushed back; RUN fell; VCT 0.973 V and VOUT
       1.996 V before the fade
     - collapse_high_back, collapse_high_run: met
     - 566
   * - stress_run
     - R12, R18
     - worst hv device 3.75 / 3.99 / 3.70 V (S4's gate hold clamp at tt, S4
       at slow and fast); worst LV device 1.53 / 1.62 / 1.50 V
     - stress_run_hv: missed; stress_run_lv: met
     - 426 / 347 / 651
   * - stress_vdd
     - R17, R18
     - worst hv device 3.75 / 3.99 V at tt and slow; worst LV device 1.53 /
       1.62 V; fast: see below
     - stress_vdd_hv: missed; stress_vdd_lv: met at tt and slow
     - 623 / 473 / over 900
   * - ring
     - block
     - f/IRING deviation 0.44 / 5.00 / 0.43%; start 4.01 / 3.74 / 3.96 us
     - ring_tracking, ring_start_block: met
     - 133 / 130 / 127
   * - doubler
     - block
     - VOUT minimum 1.017 / 0.967 / 1.049 V; highest gate 2.95 / 2.56 / 3.04 V
     - doubler_vout, doubler_gate: met
     - under 100 each
   * - doubler_back
     - block
     - 0.021 / 0.013 / 0.064 nC from 0.6 V; 0.028 / 0.022 / 0.064 nC from 1.0 V
     - doubler_back, doubler_back_high: met
     - under 80 each

stress_vdd at fast did not finish within the 15 minutes that a run may take,
while ten runs shared the eight cores; it is run again alone below.
