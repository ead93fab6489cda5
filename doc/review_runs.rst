Review runs outside CI
======================

CI has a budget of 120 core-minutes, and the benches of the locked rows with
clkgen and halt take most of it. The benches below answer findings of the
design review (doc/design_review.rst) or check one block alone, and are run by
``make review``: each through ``signoff sim benches/review.toml BENCH`` at every
corner that its rows name. Their rows stay in ``signoff/wasvco.toml``; CI does
not run their benches, so it lists them in ``signoff/pending`` with the figures
below, met or not.

The figures below come from the schematic, in runs of 2026-12-23, one
``signoff sim`` call for each bench, with the decks of commit f10b746; collapse
and collapse_high with the decks of the commit that adds this sentence, which
end the run once RUN has fallen. Time is the wall time of each corner's run
while four to ten runs shared the machine's eight cores, so about one core's
time or more.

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
     - 0.0089 / 0.0094 / 0.0152 nC pushed back; RUN fell at every corner, the
       run ending at 25.9 / 32.2 / 23.2 us; VCT 0.605 / 0.577 / 0.679 V before
       the fade
     - collapse_back, collapse_run: met
     - 427 / 481 / 629
   * - collapse_high
     - R15
     - slow only: 0.0180 nC pushed back; RUN fell, the run ending at 37.5 us;
       VCT 0.973 V and VOUT 1.996 V before the fade
     - collapse_high_back, collapse_high_run: met
     - 744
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
twice: with ten runs and then with five sharing the eight cores. A copy of its
deck cut at 20 us, before VDD has fallen far, took 939 s with six runs sharing
the cores. The whole macro took 30 to 47 s per simulated us at fast with VCT
1.0 V in these runs (stress_run: 651 s for 22 us), so the 32 us of this deck do
not fit; its rows at fast are not measured.
