Design review
=============

The plan was read before any circuit was drawn, by readers who had no part in
it, each looking for faults that a worked case can show. Every finding below was
fixed in the plan without easing a requirement, and each has a bench or a run in
this project. R20 to R24 came from a reading of the first cut's netlists,
benches and figures once it ran at every corner. R25 to R27 came from a reading
of the netlists and benches once the core was drawn, and R28 from a whole-macro
run with the source dark as EN rose. A finding whose bench does not exist yet is on the pending list
(``signoff/pending``) and says so here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 14 30 21

   * - id
     - failing case
     - severity
     - fix
     - bench or run
   * - R1
     - An LV header of 10 um leaks about 60 nA at ff, 1.32 V and 70 C, so EN-low
       current nears the 100 nA limit.
     - eats the margin of idd_off
     - hv PMOS headers and an hv EN buffer.
     - ``off`` at fast
   * - R2
     - At ff, 70 C, 0.9 V with rhigh at its low end, f(0.5 V) reaches about
       1.64 MHz, because resistor and supply spread no longer cancel.
     - misses f_vct05 at a crossing
     - Centre at 0.8 MHz at tt. A ring whose swing does not follow VDDI if the
       crossing still misses.
     - clock05, pump06 and wake at the four crossings by ``make crossings``,
       outside CI: every row met, f(0.5 V) 0.534 to 1.141 MHz
       (doc/review_runs.rst)
   * - R3
     - Start and wake budgets added up to their limits with no margin.
     - blocks ring_start and wake
     - f(0.3 V) of at least 0.4 MHz at every corner, start-up budget 6 us.
     - ``wake`` and ``start`` at every corner
   * - R4
     - A running doubler with VOUT stored at 1.1 V pumps about 10 uA back into a
       fading VCT, so VCT never falls below the stop threshold.
     - defeats the stop
     - S4 closes only while CT is above VOUT.
     - ``collapse`` (whole macro, VCT through the kit's Schottky diode) at
       every corner, by ``make review`` (doc/review_runs.rst); ``doubler_back``
       (doubler alone, by ``make review``)
   * - R5
     - A cross-coupled max(VBST, VOUT) selector loses a threshold of gate drive
       at slow.
     - blocks vout_vct06 at slow
     - No selector. Every switch is an NMOS held off at VSS.
     - ``pump06`` at slow
   * - R6
     - Near VCT = 0 nothing biases the comparator and the halted ring floats.
     - loses energy, counts stray edges
     - Comparator tail from the VCT-independent reference. RUN holds every ring
       node.
     - ``stop`` down to VCT = 0
   * - R7
     - An hv PMOS S4 cannot turn on near the restart threshold.
     - loses energy
     - S4 is a bootstrapped hv NMOS.
     - ``wake`` prints VOUT at VCT 0.3 V (row wake_vout03)
   * - R8
     - An hv PMOS S4 forward-biases its well into the substrate at the first
       start.
     - latch-up risk
     - S4 is an NMOS, so no p+ junction faces CT.
     - ``pump06`` from an empty VOUT
   * - R9
     - S1 and S3 driven to VBST lose their overdrive as VCT rises at slow.
     - stops the doubler above 0.8 V at slow
     - S1 and S3 are bootstrapped, about 1.5 V of drive at any VCT.
     - ``pump06`` at slow, ``accept``
   * - R10
     - An hv refresh pair in the booster sits below threshold at slow.
     - can block vout_vct06
     - LV refresh pair, level-shifter inputs sized for 0.1 V overdrive.
     - ``clkgen`` at slow (row vbst_slow)
   * - R11
     - The VOUT budget counted half the switch loss of a 2:1 stage.
     - degrades vout_vct06
     - Ron at most 2.5 kohm at slow, budget minimum near 1.03 V.
     - ``pump06`` prints the minimum and the mean of VOUT
   * - R12
     - With VCT 1.0 V and VOUT unloaded, a gate bootstrapped 1.5 V above CT sits
       at 3.5 V (4.2 V at VDD 1.32 V), above the 3.3 V hv rating.
     - wears the part out
     - Boost limited near 1.5 to 1.8 V, S4's gate held at 3.3 V, hv gate
       devices at least 0.6 um long.
     - ``stress_run`` and ``stress_vdd`` at every corner, by ``make review``
       (doc/review_runs.rst): at most 3.18 V across two terminals of an hv
       device, with S4's precharge limited (R21)
   * - R13
     - EN high with the source dark still draws about 1 uA from VDD.
     - defeats the halt
     - Two rails. VDDA keeps only the reference, the comparator and the clamp
       drivers. VDDI feeds the rest and is off while halted.
     - ``halt`` at fast (row halt_idd), by ``make review``
   * - R14
     - EN rising removes the sequencer reset before its flip-flops have a supply,
       so RDY can come up high.
     - breaks the eight-cycle rule
     - BIASOK holds RUN low until the reference is valid, and a power-on delay
       on VDDI holds the sequencer reset until VDDI is valid.
     - ``wake`` (in CI) and ``wakevdd`` (by ``make review``) count qualified
       ring cycles before the first phase (rows wake_cycles, wakevdd_cycles).
       ``wakeworst`` (by ``make review``) starts the flip-flops leaning to RDY
       high and count 7 from tran with uic (rows wakeworst_cycles,
       wakeworst_time), and ``wakevddworst`` does the same as VDD rises with
       EN high (rows wakevddworst_cycles, wakevddworst_time)
   * - R15
     - At 0.9 V with VOUT near 2.0 V, both S4 comparator inputs are above every
       internal rail.
     - defeats R4's fix
     - The comparator runs from CT and VOUT themselves.
     - ``collapse_high`` at slow, by ``make review`` (doc/review_runs.rst).
       ``doubler_back`` from VCT 1.0 V and VOUT 2.0 V at every corner
   * - R16
     - A comparator fed from CT and VOUT cannot decide on a stored VOUT of 0.7 V
       at slow and lets S4 close.
     - undoes R4's fix
     - Decides over 0 to 2.0 V, keeps S4 open where it cannot decide unless
       VOUT is below 0.3 V.
     - ``restart`` at slow, by ``make review`` (doc/review_runs.rst)
   * - R17
     - EN falling leaves VBST charged over a collapsed VDDI, across an LV device.
     - breaks the 1.65 V LV limit
     - An hv NMOS discharges VBST while HALT is high.
     - ``clkgen`` prints the discharge time (0.94 us at tt, 1.66 us at slow).
       ``stress_vdd`` at every corner, by ``make review``
   * - R18
     - S4's gate limit checked only at fast misses the slow, cold, 1.32 V case.
     - breaks the hv gate limit
     - Stress rows at every corner at VDD 1.32 V.
     - ``stress_run`` and ``stress_vdd`` at every corner at 1.32 V, by
       ``make review``
   * - R19
     - At the slow crossing VOUT and the wake have no margin.
     - misses vout_vct06 at a crossing
     - Budget at 0.66 MHz. CFLY and COUT raised from 20 to 25 pF once the
       drawn core's slower clock left wake_vout03 at 0.296 V at fast.
     - ``make crossings``, recorded in doc/review_runs.rst: VOUT at VCT 0.6 V
       1.020 V at ss, 0 C, 1.32 V and 1.004 V at ff, 70 C, 1.32 V, both with
       wcs passives, on the drawn core
   * - R20
     - The booster filling VBST from the ring's own rail pulled VDDI from 1.20 to
       0.88 V at wake, CLKI gave a runt, and the sequencer counted it, while the
       wake bench counted every crossing from t = 0 and printed 9.
     - breaks the eight qualified cycles while wake_cycles passes
     - clkgen, the booster and the doubler on their own header VDDP. The wake
       benches count only qualified cycles (high and low times each at least a
       quarter of the steady period) after the sequencer's release, and the
       power-on reset holds the sequencer until the ring's first cycle has
       passed.
     - ``wake`` (rows wake_cycles and wake_rail, VDDI within 50 mV) and
       ``wakevdd``; ``accept`` counts runts after the first phase (row
       accept_runts)
   * - R21
     - S4's gate sits near 0.88 (Vpre + VOUT), so a precharge that follows VDD
       puts it at 3.75 to 3.99 V at 1.32 V, while 0.9 V needs the whole VBST.
     - breaks the stress rows or vout_vct06 at slow
     - S4's precharge limited to about 1.7 V above VSS whatever VDD, and S4
       stops switching while VOUT is above about 1.8 V.
     - ``stress_run`` and ``stress_vdd`` at every corner at 1.32 V, by
       ``make review``; ``pump06`` and ``wake`` at slow
   * - R22
     - The ring's frequency falls with VDDI, so the crossings (ss, 0 C, 1.32 V
       and ff, 70 C, 0.9 V) spread f(0.5 V) over 0.500 to 1.624 MHz, wider than
       the window.
     - misses f_vct05 at a crossing
     - RSET in rppd, whose spread over the corners with temperature is about
       1.2 times against rhigh's 1.9 times, and the ring recentred.
     - ``make crossings`` (clock05, pump06 and wake at the crossings and with
       the passives against the transistors), recorded in doc/review_runs.rst
   * - R23
     - The 10 kohm bleed switched in as the source fades sinks more than an
       ungated S4 returns, so the collapse rows pass with or without the S4
       comparator.
     - the evidence for R4 and R15 is blind
     - Below 0.3 V the bleed drops to 47 kohm, under what an ungated S4
       returns. The macro's own draw alone would need about 300 us of
       simulation to take the reservoir to the stop.
     - ``collapse`` by ``make review``, and once a copy with the S4
       comparator held in its closing state (doc/review_runs.rst): the
       collapse rows failed there at tt and slow, but collapse_high_back did
       not, since above the output limit S4 does not switch; a second copy
       with the output limit held too failed collapse_high_back and
       collapse_high_run at slow (``make s4-limit-held``)
   * - R24
     - The OTA's 0.5/8 um load mirror gives about 2.8 mV of offset sigma, which
       moves f/VCT at 0.3 V by 2.3%, on top of 6.41% at slow.
     - f_linearity fails on a share of parts
     - Load mirror of 16.8 um2 (0.6/28 um), about 1.4 mV sigma, and the lot
       measures f at 0.3, 0.5 and 1.0 V in each sample.
     - ``lot`` (row lot_linearity, 30 samples at slow)
   * - R25
     - Once the store switch opens, restart and doubler_back keep VOUT on
       about 30 pF, so an S4 closing in every PH2 returns at most 0.004 to
       0.05 nC, under the 0.1 nC limit. On a copy with the S4 comparator held
       closing, doubler_back at tt read 0.069 and 0.026 nC and restart at slow
       0.0065 nC.
     - the back-charge rows of restart and doubler_back pass with the fault in
     - Both benches hold VOUT on the node's 10 nF storage. restart fades its
       source after the first phase, so the macro must halt (rows restart_run
       and restart_vct), and doubler_back stores its high point 40 mV under
       each corner's output limit.
     - ``restart`` and ``doubler_back`` by ``make review``, and on the copy
       with the S4 comparator held closing by ``make s4-held`` at tt and slow,
       where their rows fail (doc/review_runs.rst)
   * - R26
     - VDDP switching on with a plate high lifts a pump node 0.82 to 0.96 V
       above a VBST still at 0 V, and leaves VDDP 0.66 to 0.89 V above the
       other pump node, so the transfer PMOS drains and the refresh pair's
       drains are forward-biased for about 600 ns at every start. At every
       halt VPRE drains through XFF's drain junction.
     - substrate injection beside the LV logic at every wake and restart
     - The transfer PMOS share an n-well switched to the higher pump node, or
       to VBST while the booster is stopped. The refresh pair shares a p-well
       switched to the lower pump node, or to VDDP while both pump nodes are
       high. HALT empties VPRE ahead of VBST, and XPC's well is switched to T or
       PRE and carried between them by two small capacitors.
     - ``wake`` (row wake_junction, in CI) and ``stress_run`` (row
       stress_run_junction, by ``make review``) at every corner
   * - R27
     - collapse_high stored VOUT at 2.0 V, above the output limit at every
       corner, so S4 never switched and the held comparator returned only
       0.026 nC.
     - R15's evidence covered the output limit, not the comparator
     - collapse_high stores VOUT at 1.67 V, just under the slow corner's limit
       of 1.709 V, where both comparator inputs sit above VDD and VDDI while
       S4 still switches. That limit lies below VBST (at least 1.72 V at
       slow), so no stored VOUT is both above VBST and under the limit.
     - ``collapse`` at slow by ``make review``, and on the copy with the S4
       comparator held closing by ``make s4-held``, where both collapse_high
       rows fail (doc/review_runs.rst)
   * - R28
     - With VCT at 0, BIASOK rose about 0.2 us after EN at tt while the stop
       comparator's STOP node still sat low, so RUN pulsed for 0.1 us, the
       VDDI and VDDP headers drew 43 pC and the CLK pin gave one edge.
     - a spurious clock edge and an inrush at every EN rising in the dark
     - The comparator powers up halted. XMPU holds STOP at VDDA and XMFT opens
       XMCN's source until BIASOK, and XMPD lifts DA for 20 to 50 ns while
       VDDA steps up, so the first stage settles from the halted side.
     - ``dark`` at every corner with VCT at 0 and 0.21 V (rows dark_run,
       dark_clk and dark_charge, in CI), and on the copy with the fix undone
       by ``make dark-undone``, where they fail (doc/review_runs.rst)
   * - R29
     - The loop bench took the closed loop's VR/VDIV as T/(1+T), which reads
       the margin 4 to 11 degrees high, most at fast.
     - loop_margin passes below 45 degrees
     - Double injection at XMIB's gate.
     - ``loop`` at every corner, in CI
