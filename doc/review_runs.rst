Review runs outside CI
======================

CI has a budget of 120 core-minutes, and the benches of the locked rows take
most of it. The benches below answer findings of the design review
(doc/design_review.rst), check one block alone, or were moved out of CI for its
budget (halt, clkgen, accept and linearity). They are run by ``make review``, each through
``signoff sim benches/review.toml BENCH`` at every corner that its rows name.
Their rows stay in ``signoff/wasvco.toml``; CI does not run their benches, so
it lists them in ``signoff/pending`` with the figures below, met or not.

The figures come from runs of 2026-12-23. In every whole-macro bench the core
(vtoi, ring and stopcmp) was its extracted layout (build/core.gds), and the
other blocks were schematics. Each bench was one ``signoff sim`` call over its
corners, two runs at a time, with the commit named in the table; e4f31f5 has
CFLY and COUT at 25 pF, and cdb2e56 adds the stop comparator's repair
(doc/failures.rst). Time is the wall time of each run while five to eight
runs shared the machine's eight cores.

Review benches
--------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 38 20 10 12

   * - bench
     - finding
     - figures (tt / slow / fast)
     - rows
     - commit
     - time, s
   * - linearity
     - locked row
     - f/VCT within 1.26 / 1.96 / 1.17% of its mean over the eight steps
       from 0.3 to 1.0 V
     - f_linearity: met
     - df0e1e1, in CI
     - 328 / 337 / 335
   * - accept
     - locked row
     - tt only: f/VCT within 2.15% of its mean over 23 cycles from VCT 0.308
       to 0.989 V; no runt after the first phase
     - accept_tracking, accept_runts: met
     - 0ddf214
     - 793
   * - wakevdd
     - R14
     - VDD at 90% to the first phase 19.46 / 23.02 / 14.60 us; 8 / 8 / 8 ring
       cycles before it
     - wakevdd_time, wakevdd_cycles: met
     - 63bfdca
     - 721 / 716 / 825
   * - wakeworst
     - R14
     - EN to the first phase 20.99 / 24.38 / 19.45 us; 8 / 8 / 8 ring cycles;
       VOUT 0.350 / 0.388 / 0.336 V over the fourth cycle after the phase
     - wakeworst_time, wakeworst_cycles: met
     - e4f31f5, slow 63bfdca
     - 312 / 36 / 345
   * - restart
     - R16
     - slow only: 1.9e-4 nC pushed back into VCT over 6 to 56 us; first phase
       at 38.7 us, VCT 0.292 V and VOUT 0.691 V at the end
     - restart_back: met
     - e4f31f5
     - 495
   * - collapse
     - R4
     - 0.0099 / 0.0111 / 0.0147 nC pushed back; RUN fell at every corner, the
       run ending at 40.2 / 53.8 / 36.5 us
     - collapse_back, collapse_run: met
     - cdb2e56, fast 0ddf214
     - tt 900 or less / 1033 / 726
   * - collapse_high
     - R15
     - slow only: 0.0258 nC pushed back; RUN fell, the run ending at 55.8 us
       with VCT at 0.181 V
     - collapse_high_back, collapse_high_run: met
     - cdb2e56
     - 1429
   * - stress_run
     - R12, R18
     - worst hv device 3.06 / 3.18 / 2.98 V; worst LV device 1.53 / 1.62 /
       1.46 V
     - stress_run_hv, stress_run_lv: met
     - e4f31f5
     - 579 / 528 / 621
   * - stress_vdd
     - R17, R18
     - worst hv device 3.06 / 3.18 / 2.97 V; worst LV device 1.53 / 1.62 /
       1.46 V
     - stress_vdd_hv, stress_vdd_lv: met
     - e4f31f5
     - 545 / 481 / 370
   * - halt
     - own row
     - fast only: 53.3 nA from VDD with EN high and VCT at 0
     - halt_idd: met
     - cdb2e56
     - about 200
   * - clkgen
     - own row
     - slow only: VBST at least 1.722 V under the switches' load
     - vbst_slow: met
     - e4f31f5
     - 173
   * - ring
     - block
     - f/IRING deviation 0.04 / 1.84 / 0.34%; start 4.01 / 3.47 / 4.13 us
     - ring_tracking, ring_start_block: met
     - 22cd06e
     - 114 / 130 / 102
   * - doubler
     - block
     - VOUT minimum 1.047 / 1.012 / 1.062 V; highest gate 2.56 / 2.37 /
       2.66 V
     - doubler_vout, doubler_gate: met
     - e4f31f5
     - 237 / 173 / 285
   * - doubler_back
     - block
     - 0.016 / 0.017 / 0.038 nC from 0.6 V; 0.026 / 0.028 / 0.044 nC from
       1.0 V
     - doubler_back, doubler_back_high: met
     - cdb2e56
     - 91 / 65 / 111

wakeworst's uic start stopped at slow with "Timestep too small" under steps of
at most 8 ns, and ran to the end with 2 ns (doc/failures.rst); its tt and fast
figures come from the 8 ns run, which the deck no longer uses. doubler_back at
tt stopped the same way with 10 ns steps once CFLY was 25 pF, and now steps at
most 5 ns.

The operating point of the whole macro does not converge with the extracted
core in collapse and restart at tt and slow, and the transient fallback fails
as well. Both decks start from ``uic`` with VCT and VOUT set by ``.ic``. The
tt figures come from one run of the repaired comparator, whose time was not
recorded. The fast figures come from ``signoff sim benches/review.toml
collapse --corner fast`` on the tree of commit 0ddf214, which also ran the
collapse_high point at fast, outside its row's corners: 0.0254 nC pushed back,
RUN falling and the run ending at 38.2 us (1001 s).

At slow the fade starts at 28 us, so RUN falls near 50 us even on the
schematic, and collapse and collapse_high there take 17 and 24 minutes.
benches/review.toml lets collapse take 30 minutes, since the 15-minute limit
of one run is CI's. Before the comparator's repair, RUN fell 15 to 26 us later
on the drawn core than on the schematic, and neither slow run finished within
15 minutes.

The benches ring, doubler, doubler_back and clkgen take the blocks alone, so
they run on schematics.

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
