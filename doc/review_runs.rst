Review runs outside CI
======================

Every locked row runs in CI, whose budget is 180 core-minutes. The benches
below answer findings of the design review (doc/design_review.rst) or check one
block alone, and together they would take about twice that budget, so they are
run by ``make review``, each through ``signoff sim benches/review.toml BENCH``
at every corner that its rows name. Their rows stay in ``signoff/wasvco.toml``;
CI does not run their benches, so it lists them in ``signoff/pending`` with
the figures below, met or not.

The figures come from runs of 2026-12-24 on the tree of commit a4c73ef, which
holds the booster's well switches (R26) and the stop comparator's power-up
devices (R28). wakeworst at tt failed there, since its run ended before the
VOUT window, and ran again with the deck of commit b62a0aa, which goes on 3 us
longer from the worst state. Each (bench, corner) was one ``signoff sim
benches/review.toml BENCH --corner CORNER`` call with its own run folder, seven
to ten at a time on the machine's eight cores, so the times below, the wall
time of each ngspice run, run long. In every whole-macro bench the core (vtoi,
ring and stopcmp) is its extracted layout and the other blocks are
schematics. The benches ring, doubler, doubler_back and clkgen take blocks
alone, so they run on schematics.

CI
--

The CI run of commit b62a0aa (``.ci/run`` on a clean clone with an empty HOME,
on the eight cores of this machine, with up to five review runs of the table
below finishing beside it for its first ten minutes) took 136.1 core-minutes
of processor time against the budget of 180, and 1215 s of wall time. Every
locked row that is built ran in it. The wall time of each ngspice run, from its
command to its last output:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - bench
     - runs
     - time, s (tt / slow / fast)
   * - accept
     - tt
     - 801
   * - clock05
     - every corner
     - 471 / 487 / 470
   * - pump06
     - every corner
     - 594 / 625 / 541
   * - linearity
     - every corner
     - 376 / 419 / 373
   * - wake
     - every corner
     - 389 / 377 / 365
   * - dark
     - every corner, VCT 0 and 0.21 V
     - 55 to 58 each, 340 in all
   * - start
     - every corner
     - 38 / 27 / 41
   * - off
     - fast
     - 23
   * - lot
     - slow, 30 samples and their mismatch-free runs
     - 1474 in all, 65 at most
   * - stop
     - slow, 30 samples
     - 125 in all
   * - core05 (signoff/core.toml)
     - every corner
     - 86 / 72 / 60

The fault runs (stop_hysteresis_short on the lot's stop bench, mirror_pattern
on core05) and the builds, extraction, DRC and LVS take the rest. signoff
starts the runs in the order of the locked rows, so the acceptance ramp, the
longest, starts only once the first of clock05, linearity and pump06 ends,
about eight minutes in, and sets the wall time. The model's block runs and its
one whole-macro run per corner, and the sequencer's flow, must fit in the
44 core-minutes left.

The CI run of commit 2ab062d (``.ci/run`` on a clean clone with an empty HOME,
on the same eight cores with nothing beside it) took 181.1 core-minutes and
1630 s of wall time, so it missed the budget by 1.1 core-minutes. Its decks are
those of b62a0aa but for the loop bench, whose three corners took 4 s in all,
and every other row gave the figure of the table in the README. Each ngspice
run took 3 to 80% longer than above: accept 1142 s, clock05 550 to 568 s,
pump06 710 to 758 s, linearity 410 to 437 s, wake 522 to 547 s, dark 77 to
100 s a run, start 43 to 63 s, the lot 1833 s and the stop bench 182 s in all.
The same decks thus cost about a third more processor time in that run. The
CI run of commit 6e9ac31, whose lot runner writes the same decks through a
shared deck writer, took 188.4 core-minutes and 1642 s, with
the same figures in every row. The budget stays on the pending list until a
CI run fits it again.

Review benches
--------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 40 20 16

   * - bench
     - finding
     - figures (tt / slow / fast)
     - rows
     - time, s
   * - wakevdd
     - R14
     - VDD at 90% to the first phase 19.66 / 23.51 / 14.85 us; 8 / 8 / 8 ring
       cycles before it
     - wakevdd_time, wakevdd_cycles: met
     - 798 / 795 / 858
   * - wakevddworst
     - R14
     - the same from the flip-flops' worst power-up state: 19.68 / 23.44 /
       14.78 us; 8 / 8 / 8 cycles
     - wakevddworst_time, wakevddworst_cycles: met
     - 828 / 829 / 978
   * - wakeworst
     - R14
     - EN to the first phase from the worst state 22.37 / 24.83 / 20.87 us; 8 / 8 / 8 ring
       cycles; largest junction forward bias 0.312 / 0.323 / 0.344 V
     - wakeworst_time, wakeworst_cycles: met
     - 465 / 467 / 406
   * - restart
     - R16, R25
     - slow only: 0.0024 nC pushed back into VCT; first phase at 38.1 us,
       fade from 44 us, RUN falling at 106.2 us; VCT 0.286 V at the phase and
       0.199 V at the end, so no rise; VOUT 0.699 V at the end
     - restart_back, restart_run, restart_vct: met
     - 1442
   * - collapse
     - R4, R23
     - 0.0116 / 0.0115 / 0.0139 nC pushed back; RUN fell at every corner, the
       run ending at 40.7 / 54.4 / 37.0 us
     - collapse_back, collapse_run: met
     - 1832 / 1143 / 759
   * - collapse_high
     - R15, R27
     - VOUT stored at 1.67 V, VCT from 1.0 V: 0.0227 nC at slow, RUN falling
       at 56.6 us; the same point gave 0.0234 nC at tt and 0.0256 nC at fast,
       outside its rows' corners
     - collapse_high_back, collapse_high_run: met
     - 1669 at slow
   * - stress_run
     - R12, R18, R26
     - worst hv device 3.036 / 3.179 / 2.970 V; worst LV device 1.524 /
       1.613 / 1.484 V; largest junction forward bias 0.310 / 0.351 /
       0.333 V
     - stress_run_hv, stress_run_lv, stress_run_junction: met
     - 575 / 537 / 709
   * - stress_vdd
     - R17, R18, R26
     - worst hv device 3.036 / 3.179 / 2.970 V; worst LV device 1.524 /
       1.608 / 1.484 V; largest junction forward bias 0.310 / 0.350 /
       0.225 V
     - stress_vdd_hv, stress_vdd_lv, stress_vdd_junction: met
     - 709 / 592 / 511
   * - halt
     - own row
     - fast only: 54.5 nA from VDD with EN high and VCT at 0
     - halt_idd: met
     - 282
   * - clkgen
     - own row
     - slow only: VBST at least 1.7185 V under the switches' load
     - vbst_slow: met
     - 219
   * - doubler_back
     - R25
     - VOUT on 10 nF: 0.0164 / 0.0163 / 0.0377 nC from 0.6 V with VOUT at
       1.1 V; 0.0220 / 0.0256 / 0.0381 nC from 1.0 V with VOUT 40 mV under
       the corner's output limit (1.49 / 1.67 / 1.22 V)
     - doubler_back, doubler_back_high: met
     - 219 / 153 / 245
   * - ring
     - block
     - f/IRING deviation 0.04 / 1.84 / 0.34%; start 4.01 / 3.47 / 4.13 us
     - ring_tracking, ring_start_block: met
     - 114 / 130 / 102, commit 22cd06e
   * - doubler
     - block
     - VOUT minimum 1.047 / 1.012 / 1.059 V; highest gate 2.55 / 2.34 /
       2.66 V
     - doubler_vout, doubler_gate: met
     - 271 / 206 / 314, commit c1f6b39

ring and doubler were not rerun on a4c73ef. The ring is unchanged since commit
22cd06e, and the doubler's circuit of commit c1f6b39 is the one merged into
a4c73ef.

The worst LV device of stress_run at slow is XN5 of the sequencer's RDY
flip-flop (xseq.xff_rdy, sg13g2_dfrbp_1) at 1.613 V, and that of stress_vdd at
slow XN0 of the sequencer's three-input NAND (xseq.xu1, sg13g2_nand3_1) at
1.608 V. The earlier figure of 1.62 V at slow, from commit e4f31f5, did not
keep its device. The worst hv device at slow is XPT of S4's bootstrapped gate
(xdbl.xb4.xpt).

Whole-macro runs step at most 2 ns. The operating point of the whole macro
does not converge with the extracted core in collapse and restart, and the
transient fallback fails as well, so both decks start from ``uic`` with VCT
and VOUT set by ``.ic``. At slow the fade starts at 28 us, so RUN falls near
50 us even on the schematic, and collapse may take 30 minutes, restart 40.
wakevddworst at fast did not finish within the 15 minutes that the review
benches then allowed with eight runs on the machine; they now allow 25, as CI
does, and the figure above comes from a second run. The lean of the worst power-up state was not checked to survive until
VDDI rises in wakevddworst, whose figures lie close to wakevdd's.

Held comparator
---------------

``make s4-held`` builds a copy of the tree whose S4 comparator is held closing
(tests/cases/review/s4_comparator_held.patch) and runs restart, doubler_back
and collapse there at tt and slow. Every back-charge bench holds VOUT on the
node's 10 nF storage, so a held S4 has charge to return, and each of its rows
must fail on the copy. The whole target takes about 95 minutes, and it was not
run from start to finish. Each of its steps was run with the target's own
command in a copy built by the same steps as ``patched_copy``, on the tree of
the commit named. These trees hold neither the booster's well switches nor
the stop comparator's power-up devices.

.. list-table::
   :header-rows: 1
   :widths: 16 10 44 16 14

   * - bench
     - corner
     - figures on the held copy
     - rows
     - commit, time
   * - doubler_back
     - tt
     - 1.341 nC from 0.6 V with VOUT at 1.1 V, 1.717 nC from 1.0 V with VOUT
       40 mV under the output limit
     - doubler_back, doubler_back_high: fail
     - ddb4f03, 222 s
   * - doubler_back
     - slow
     - 1.045 and 1.544 nC
     - both fail
     - 92f95e9, 132 s
   * - restart
     - tt
     - 0.150 nC pushed back; RUN never fell; VCT from 0.325 V at the first
       phase to 0.306 V at the end
     - restart_back, restart_run: fail; restart_vct: met
     - ddb4f03, 2003 s
   * - restart
     - slow
     - 0.180 nC; RUN never fell; VCT rose 28.8 mV (0.2859 to 0.3147 V)
     - restart_back, restart_run, restart_vct: fail
     - 43cb06c, 1707 s
   * - collapse_high
     - slow
     - VOUT stored at 1.67 V: 0.957 nC; RUN never fell; VCT 0.292 V at 60 us
     - collapse_high_back, collapse_high_run: fail
     - 89d9391, 1590 s

On the held copy at tt, doubler_back's high point showed S4 closing in every
cycle and VOUT draining from 1.4966 to 1.419 V; on the product S4 closed only
while VCT was above about 0.75 V and VOUT stayed at 1.4966 V. Collapse at tt
and the collapse point from 0.6 V at slow were not rerun on the copy. Before
the 10 nF storage, the copy had failed both collapse rows at tt (copy of
commit 1c9b5aa, 0.377 nC, RUN not falling in 60 us) and at slow (copy of
63bfdca, 0.447 nC), while doubler_back at tt read 0.069 and 0.026 nC and
restart at slow 0.0065 nC, all under the limit (R25).

collapse_high once stored VOUT at 2.0 V, above the output limit of every
corner, where the doubler stops switching S4, and the held copy returned only
0.026 nC there (R27). It now stores 1.67 V, 40 mV under the slow corner's
limit of 1.709 V, measured as the DC trip of LIMOK on the doubler's schematic
(1.535 V at tt and 1.259 V at fast). Both comparator inputs then sit above VDD
and VDDI while S4 still switches. The limit lies below VBST, which is at least
1.72 V at slow, so no stored VOUT is both above VBST and under the limit.

``make s4-limit-held`` runs collapse_high at slow on a second copy whose
output limit is held as well (tests/cases/review/s4_and_limit_held.patch), so
that S4 closes in every PH2 with VOUT at 2.0 V. The copy was made from the
tree of commit 0ddf214 as that target does. It pushed 1.285 nC back into VCT
over the fade, thirteen times the 0.1 nC of collapse_high_back, and RUN did
not fall, with VCT held at 0.306 V at 60 us, so collapse_high_back and
collapse_high_run failed as they must. The run took 1772 s of the 30 minutes
that collapse may take, with three to six other runs on the machine; an
earlier attempt beside a CI run did not finish within them.

Power-up in the dark
--------------------

``make dark-undone`` builds a copy whose stop comparator has lost its power-up
devices (XMPU, XMFT, XCK, XMPK and XMPD) in the schematic and the drawn core
(tests/cases/review/dark_fix_undone.patch), and runs dark there at tt and
fast. On the tree of commit 1c91b71 it took 165 s.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - case
     - RUN peak
     - CLK edges
     - charge from VDD
   * - tt, VCT 0
     - 0.22 V
     - 0
     - 1.48 pC
   * - tt, VCT 0.21 V
     - 1.22 V
     - 2
     - 91.7 pC
   * - fast, VCT 0
     - 1.34 V
     - 1
     - 48.1 pC
   * - fast, VCT 0.21 V
     - 1.33 V
     - 1
     - 76.7 pC

The dark rows fail in three of the four cases. At tt with VCT at 0 the copy
stayed quiet in this bench, because STOP had reached 0.92 V when BIASOK came,
with little margin. The product gave RUN peaks of 0.244 / 0.200 / 0.240 V,
no CLK edge and 1.59 / 1.08 / 2.21 pC with VCT at 0 at tt / slow / fast
(commit 7d58328), and CI runs the bench at every corner.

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
