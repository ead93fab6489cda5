Review runs outside CI
======================

CI has a budget of 120 core-minutes, and the benches of the locked rows take
most of it. The benches below answer findings of the design review
(doc/design_review.rst), check one block alone, or were moved out of CI for its
budget (halt and clkgen). They are run by ``make review``, each through
``signoff sim benches/review.toml BENCH`` at every corner that its rows name.
Their rows stay in ``signoff/wasvco.toml``; CI does not run their benches, so
it lists them in ``signoff/pending`` with the figures below, met or not.

The figures come from runs of 2026-12-23 with the decks of commit 22cd06e, and
with collapse.sp and restart.sp as in the commit that adds this text. In every
whole-macro bench the core (vtoi, ring and stopcmp) was its extracted layout
(build/core.gds), and the other blocks were schematics. Each bench and corner
was one ``signoff sim`` call. Time is the wall time of the call while up to
six of these runs and two runs of another job shared the machine's eight
cores, so about one core's time.

Review benches
--------------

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
     - VDD at 90% to the first phase 19.46 / 23.02 / 14.60 us; 8 / 8 / 8 ring
       cycles before it
     - wakevdd_time, wakevdd_cycles: met
     - 588 / 603 / 648
   * - wakeworst
     - R14
     - EN to the first phase 20.98 / 24.38 / 19.44 us; 8 / 8 / 8 ring cycles;
       VOUT 0.313 / 0.357 / 0.297 V over the fourth cycle after the phase
     - wakeworst_time, wakeworst_cycles: met
     - 283 / 309 / 300
   * - restart
     - R16
     - slow only: 1.9e-4 nC pushed back into VCT over 6 to 56 us; first phase
       at 38.7 us, VCT 0.293 V and VOUT 0.689 V at the end
     - restart_back: met
     - 448
   * - collapse
     - R4
     - 0.0103 / 0.0096 / 0.0129 nC pushed back; RUN fell at every corner, the
       run ending at 43.3 / 58.1 / 38.9 us; first phase at 11.1 / 15.8 /
       8.8 us; VCT 0.679 / 0.608 / 0.693 V before the fade
     - collapse_back, collapse_run: met
     - 631 / 845 / 552
   * - collapse_high
     - R15
     - slow only: not finished within 15 minutes
     - collapse_high_back, collapse_high_run: not measured
     - over 900
   * - stress_run
     - R12, R18
     - worst hv device 3.06 / 3.18 / 2.98 V; worst LV device 1.53 / 1.62 /
       1.46 V
     - stress_run_hv, stress_run_lv: met
     - 427 / 376 / 449
   * - stress_vdd
     - R17, R18
     - worst hv device 3.07 / 3.18 / 2.97 V; worst LV device 1.53 / 1.62 /
       1.46 V
     - stress_vdd_hv, stress_vdd_lv: met
     - 478 / 431 / 351
   * - halt
     - own row
     - fast only: 52.7 nA from VDD with EN high and VCT at 0
     - halt_idd: met
     - 206
   * - clkgen
     - own row
     - slow only: VBST at least 1.722 V under the switches' load
     - vbst_slow: met
     - 148
   * - ring
     - block
     - f/IRING deviation 0.04 / 1.84 / 0.34%; start 4.01 / 3.47 / 4.13 us
     - ring_tracking, ring_start_block: met
     - 114 / 130 / 102
   * - doubler
     - block
     - VOUT minimum 1.014 / 0.967 / 1.034 V; highest gate 2.56 / 2.35 /
       2.67 V
     - doubler_vout, doubler_gate: met
     - 185 / 148 / 246
   * - doubler_back
     - block
     - 0.013 / 0.013 / 0.035 nC from 0.6 V; 0.021 / 0.022 / 0.039 nC from
       1.0 V
     - doubler_back, doubler_back_high: met
     - 68 / 50 / 88

The operating point of the whole macro does not converge with the extracted
core in collapse and restart at tt and slow, and the transient fallback fails
as well. Both decks now start from ``uic`` with VCT and VOUT set by ``.ic``.
The collapse run at fast had converged and was not repeated, so its figures
come from the deck before that change.

RUN falls 15 to 26 us later than on the schematic, with VCT at 0.165 to
0.184 V by then, so the collapse run at slow ended at 58.1 us against 32.2 us
and took 845 s of its 900. collapse_high at slow (VCT from 1.0 V, VOUT at
2.0 V), where the macro runs more slowly, did not finish within the 15 minutes
that a run may take, so its rows are not measured.

The benches ring, doubler, doubler_back and clkgen take the blocks alone, so
they run on schematics.

Held comparator
---------------

``make s4-held`` runs collapse on a copy of the tree whose S4 comparator is held closing
(tests/cases/review/s4_comparator_held.patch), at tt and slow. The copy was
made and run by hand as that target does, with the uic deck. At tt the copy
pushed 0.377 nC back into VCT, and RUN did not fall within the 60 us run, so
collapse_back and collapse_run failed as they must. VCT stayed at 0.296 V at
the end, where the fast bleed cuts in. The run took about 910 s. At slow the
run did not finish within 15 minutes, since RUN never falls and the run goes on
to 60 us, so its rows are not measured. The collapse_high runs of the copy were
stopped to free their cores, because the same runs on the design itself do not
finish in time.

Crossings
---------

``make -k -j2 crossings`` runs clock05, pump06 and wake at the four crossings
of benches/crossings.toml, where supply, process and temperature sit at
opposite extremes, or the passives at the other extreme from the transistors.
The figures below come from one call, ``signoff sim benches/crossings.toml
clock05 pump06 wake --corner ss_cold_hv,ff_hot_lv,ss_cold_bcs,ff_hot_wcs -j 3``,
with the decks and circuits of commit e4f31f5 (CFLY and COUT at 25 pF, steps
of at most 8 ns) and the drawn core, and with the run lengths scaled by
runscale as that file gives it (1.35 at ss_cold_hv, 0.85 at ff_hot_lv, 1.4 at
ff_hot_wcs). Every row of the three benches was met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 12 14 16

   * - crossing
     - f_vct05, MHz
     - vout_vct06, V
     - wake, us
     - cycles
     - wake_vout03, V
     - power, uW
   * - ss_cold_hv
     - 0.571
     - 1.020
     - 27.27
     - 8
     - 0.336
     - 6.39
   * - ss_cold_bcs
     - 1.141
     - 1.053
     - 17.62
     - 8
     - 0.394
     - 4.16
   * - ff_hot_lv
     - 1.018
     - 1.036
     - 14.16
     - 8
     - 0.377
     - 5.38
   * - ff_hot_wcs
     - 0.534
     - 1.004
     - 28.18
     - 8
     - 0.319
     - 8.70

f(0.5 V) at ff_hot_wcs, 0.534 MHz, sits just inside the 0.53 to 1.5 MHz that
the crossings aim at. With CFLY and COUT at 20 pF (decks of commit 1c9b5aa),
wake_vout03 had read 0.296 V at ss_cold_hv and 0.280 V at ff_hot_wcs, and
vout_vct06 0.983 V and 0.964 V there. At ff_hot_wcs the runs with runscale 1.2
had ended before the last clock edge that each one measures (first phases at
18.0, 16.1 and 29.2 us), so that crossing runs with 1.4.
