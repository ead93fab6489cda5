Design failures
===============

Each entry gives what was seen, its cause and the fix. Entries marked open are
not fixed yet and stand on the pending list.

V-to-I converter and reference
------------------------------

- BIASOK rose to 0.4 V while VDDA ramped. The hv inverters of the BIASOK chain
  are undefined below their threshold. Fixed with LV devices in the chain.
- The reference overshot, collapsed and took about 10 us to recover. RREF's
  capacitance to VSS made its low end lag VDDA, and PBIAS carried a large load.
  A START detector that sensed only a ratio was fooled by the lagging PBIAS.
  Fixed with RREF's bulk on VDDA (drawn over an n-well), a smaller unit device
  and a level-sensing detector running from the resistor node.
- A wide, long LV NMOS conducts 70 to 146 nA at zero gate voltage at fast. The
  reference mirrors moved to hv NMOS, and the comparator and OTA loads to
  narrow, long LV NMOS.
- In one of 30 mismatch samples at slow the reference did not start (START
  hung near 0.27 V, so BIASOK and RUN never rose). The start-up detector used
  0.5 um2 hv NMOS with only a 2:1 margin. Fixed with a 3:1 LV PMOS ratio, a
  2 um2 LV NMOS mirror and a small capacitor that holds START low while VDDA
  rises.
- The reference current spread from 4.6 to 54 nA across mismatch samples,
  because RREF dropped only 36 mV against the hv NMOS mismatch. Fixed with a
  density ratio of 8 (about 54 mV across RREF) and a 4 um2 LV NMOS mirror. The
  halt current of reference and comparator now spreads from 9.7 to 17.6 nA.
- A first try of that mirror (LV NMOS of 2/2 um) gave 1.1 nA at tt and 0.13 nA
  at slow, because the mirror sat at 40 mV of gate voltage and was not
  saturated. Narrow, long devices (0.5/8 um) fixed it.
- A 24 Mohm RREF overshot, dipped to about 1 nA and took 10 us to recover. The
  rhigh's distributed capacitance to its well makes the delay grow with R
  squared, and the model's l is per segment. RREF is about 16 Mohm now.
- Open: BIASOK can rise while the reference current is still off its final
  value (up to 15 times at tt during the overshoot, 0.77 times at slow). With
  the start capacitors below, BIASOK rises 0.2 us after EN at tt while the
  reference settles for about 15 us.
- Cancelling rhigh's -2300 ppm/K by a series resistor of positive coefficient
  is out of reach: about 630 kohm of rsil (90,000 squares), or 13.5 times RSET
  in rppd. RSET is now rppd alone, which spreads 1.21 times from the slow to
  the fast corner against 1.94 times for rhigh.
- With the rppd RSET and the first ring, f/VCT rose to 8.84% at slow. The
  starving copies lost headroom behind the 0.5 um switches at 0.9 V, and the
  OTA bias PBI settled slowly. Fixed with 2 um ring switches and 30 fF on PBI
  (XCPBI), which holds it low as VDDI rises so the tail starts fully on.
- Once the 10 fF wire load on PBIAS had gone, START settled near 0.3 V at slow
  and RUN came 11.3 us after EN. PBIAS rose with VDDA and kept every unit off.
  Fixed with a 10 fF MIM (XCPB) that holds PBIAS low as VDDA rises.
- Four units in the OTA bias copy fixed PBI's start but loaded NBIAS and
  delayed RUN by 3.4 us at slow, so that was dropped.
- On the drawn core, RUN came 16 to 20 us after EN at slow. On the schematic
  START rises quickly only during the reference's overshoot; with the layout's
  wiring the reference settles first, and START then charges from XMSA less
  XMSM, under one unit, at about 35 mV/us. The second layout pass cut START
  from about 50 to 10 fF and the other nanoampere nets to 7 to 20 fF (RUN at
  8.6 us), and XMSA went from one unit to two (RUN at 5.4 us).
- The loop bench read the loop's phase margin 3.7 to 10.6 degrees high, most
  at fast. It took VR/VDIV of the closed loop as T/(1+T), which holds only
  when VDIV reaches OTAO through the same transfer as VR does. Near the
  unity-gain frequency it does not: the XMIA side passes through the XMLA/XMLB
  mirror and the pair's gates load the shared tail. The bench gave 60.3 / 62.9
  / 57.1 degrees at tt / slow / fast in the CI run of b62a0aa. It now breaks
  the loop at XMIB's gate and combines a series voltage injection with a shunt
  current injection (Middlebrook's double injection), which gave 53.6 / 59.2 /
  46.5 degrees in ``signoff sim signoff/wasvco.toml loop`` on commit 0448816.
  ``python3 -m wasvco.loopgain`` on that run's fast folder gave the same
  46.47 degrees with the break between OTAO and XMF's gate (``--device XMF
  --net OTAO``), and 14.6 degrees on a scratch copy of its netlist with 0.5 pF
  added on VR, so the row can fail. The circuit is unchanged.

Stop comparator
---------------

- A first comparator with cross-coupled loads had 0.1 mV of hysteresis at fast,
  30 mV at slow and a delay of 8 to 24 us. It was replaced by a mirror-loaded
  stage whose output steers a sixth of the tail into one side, which gives 22 to
  26 mV of static hysteresis at every corner.
- That comparator showed -25 mV of offset at fast, because the diode and output
  drain voltages differed. Fixed by sizing the gain-stage NMOS to the diode's
  current density.
- With the source dark, EN rising pulsed RUN and gave one CLK edge (R28).
  STOP started at 0 and charged on 6.6 nA, so GO was still high when BIASOK
  came 0.06 to 0.2 us after EN. The copy with the fix undone shows it on the
  dark bench (extracted core): 48 to 92 pC from VDD and one or two CLK edges
  at tt and fast.
- An hv PMOS holding STOP at VDDA until BIASOK, with XMCN's source opened, was
  not enough with VCT at 0.21 V (dark, fast, extracted core). DA carries the
  mirror's 16 um2 of gate and lags OUT at power-up, so OUT stood at 0.68 V when
  BIASOK came, and RUN went high for 0.4 us (76 pC, one CLK edge). At tt STOP
  dipped to 0.78 V. With STOP held for good, OUT fell below 0.2 V about
  0.15 us after EN at fast (extracted core), 0.35 us at tt and 3 us at slow
  (schematic), while BIASOK came at 0.06, 0.17 and 2.3 us.
- Lifting DA until BIASOK kept OUT low, but the first stage then settled from
  the lift after BIASOK, and ring_start rose to 9.20 us at slow and 1.77 us at
  tt (start, extracted core). A lift through an hv PMOS on PBIAS, switched off
  by BIASOK, never acted, since PBIAS follows VDDA within 10 ns (dark, tt and
  fast, 0.21 V, schematic: RUN high, one CLK edge, 51 and 53 pC).
- A lift timed by one reference unit charging KICK lasted microseconds at slow,
  where the reference crawls, and its subthreshold tail held DA up, so OUT rose
  late and ring_start at slow was 6.68 us (extracted core). KICK is now charged
  by a long PMOS with its gate at VSS, which ends the lift 20 to 50 ns after
  VDDA steps up, so the lift is strong at fast, where BIASOK is early, and
  small at slow.
- Open: ring_start at slow is 6.37 us on the extracted core, over the 6 us
  budget (5.91 us before the fix). The decision after BIASOK takes 0.15 us,
  and BIASOK comes 0.3 us later. Before the fix STOP fell as the comparator
  decided for VCT 0.3 V; held at VDDA, it leaves PBIAS about 12 mV higher
  through the reference's start, and START climbs more slowly (stop, slow,
  schematic: BIASOK at 2.85 us without XMPU and XMFT, 3.11 us with them).

Ring oscillator
---------------

- f/IRING fell 4.4% from 70 to 235 nA. LV NMOS copies carried 1.3 to 1.8 times
  the diode current, and the ratio fell with current even at L = 10 um. Fixed
  with an hv NMOS diode and hv starving devices.
- With the mirror fixed, f/IRING rose 7.6% over the range. With equal pull-up
  and pull-down currents both trip points move with log(I) the same way. Fixed
  with pull-ups at 2.5 times the pull-downs (0.39% at tt). The cancellation
  depends on VDD, so slow still shows 4.9% (open, inside the 8% of the
  specification for the whole macro but with little margin left).
- A switch at the rail with the starving device at the output gave 2.6% at tt
  and 8.5% at slow, so that arrangement was dropped.
- The drawn ring's nodes first carried 20 to 23 fF of wiring on top of their
  21 fF MIM, and the extracted core ran at 0.64 times the schematic's
  frequency. The stages were folded into columns with each node's trunk on its
  MIM, which brought the wiring to 9 to 11 fF (0.83 times the schematic).
- In the first drawn core, VR swung 66 to 130 mV at the ring's rate and f fell
  to 0.4 MHz: the shaper coupled 18 fF onto the PMOS bias line and CLKB 5 fF
  onto PBIAS. Fixed by spreading the trunks and keeping empty tracks beside
  the bias and high-impedance nets.
- Open: the lot's linearity row missed in the CI runs of commits a4c73ef and b62a0aa, with
  8.97% in sample 20 at slow against 8% (the other 29 samples 0.30 to
  6.13%). The stop comparator's five new power-up devices changed every
  sample's mismatch draw, and the draw before them gave at most 4.79%. Sample
  20 runs 30% above the mismatch-free frequency at VCT 0.5 V, and its f/VCT
  falls from 2.79 to 2.58 and 2.34 MHz/V at 0.3, 0.5 and 1.0 V. A rerun of
  that sample's deck with VDIV and VR saved put VR only 1.8 mV above VDIV, so
  the spread lies past the OTA. A rerun of the same deck with mm_ok=0 on the
  stop comparator's XMPD alone, whose instance comes before the ring's, gave
  0.950 MHz at 0.5 V: the ring's devices then took other draws, and the
  comparator does not set the frequency, so the ring's own draw carries the
  spread, where a threshold mismatch weighs more in weak inversion than at
  the higher currents. Which ring device carries it was not found.
  Two trials on a scratch copy of the tree, with the ring's schematic changed
  and the lot run at slow by ``signoff sim signoff/wasvco.toml lot --corner
  slow --samples 30``, point at the repair. The starving NMOS diode and
  copies at 4/4 um (four times the area) brought sample 20 to 16.5% off the
  mismatch-free frequency and still 8.14%. With the PMOS diode and pull-ups
  at four times the area as well (4/2 and 10/2 um), sample 20 gave 15.3% and
  7.60%, the worst of the 30, and the mismatch-free frequency rose from 0.988
  to 1.067 MHz. Neither change is in the product, since the ring is drawn in
  the core and the whole-macro rows were not rerun with it.

Clock generator
---------------

- A 0.75 ns runt PH1 appeared at RDY. The rising-edge flip-flop that took RDY
  raced through on the slow edge at the falling clock. Fixed with a latch that
  is open only in the non-overlap gap, opened one inverter later than the first
  try, which still left a 1.2 ns runt.
- The non-overlap gap was 17.5 ns at tt. The delay capacitor went from 37.5 to
  54 fF, giving 22.7 ns.
- VBST reached only 1.646 V at slow with 7.3 pF pump capacitors and a 3 pF
  reservoir. Raised to 12 pF and 6 pF, giving 1.704 V.
- The booster forward-biased its junctions at every start: wake at tt on
  9bc3159 read 0.96 V. The plate that rises with VDDP lifted its pump node
  above the transfer PMOS wells, still on an empty VBST, and the other pump
  node sat below the refresh pair's p-well on VDDP. The refresh pair now sits
  in one p-well held at the low pump node, and both transfer PMOS in one n-well
  held at the high pump node.
- The first transfer wells were one for each device, switched between its pump
  node and VBST and coupled to VDDP by 96 fF. The capacitor slowed the
  switches, and the pump node led its well by 0.69 V while VBST filled (clkgen
  bench at slow with the junctions probed). Without it, and with a third
  switch gated by the other pump node, 0.65 V remained, because the falling
  gate of the transfer PMOS pulled its floating well 0.45 V down just before
  its drain rose. Plates driven from the non-overlap gates left that well
  floating for the whole gap, and weaker plate pull-ups did not slow the pump
  node's edge. The shared well couples equally to both pump nodes and gave
  0.30 V.
- A p-well for each refresh device, switched between its pump node and VDDP,
  was left 0.3 V under VDDP by a pump node's undershoot, so the refresh gate
  sat 1.61 V above its body in stress_run at tt. A weak third switch that
  brought it back to VDDP fought the others at the first clock edge, and the
  other pump node's rise kicked the p-well 0.41 V over its drain (wake at tt).
  The shared p-well, like the shared n-well, couples equally to both pump
  nodes, and two series switches tie it to VDDP only while both pump nodes
  are high, as VDDP collapses.
- With the wells no longer forward-biased, VBST fills more slowly at slow: the
  clkgen bench reached 1.54 V at 6 us against 1.77 V before, since the
  junctions had carried part of the charge.
- Open: the clock generator draws 3.75 uA at tt against the 1.6 uA of the plan,
  because the doubler's gate drive alone needs about 2.8 uA from VDDP.
- Open: the clkgen bench at tt, now loaded by the doubler on a real VDDP,
  stops with "Timestep too small" at 4.1 us (trtol 0.3: 19.7 us; with 2 ns
  steps: 15.5 us; trtol 1 with 1 ns steps: 12.4 us). Its row vbst_slow runs at
  slow only, where it finishes.
- Open: when VDDI collapses with HALT still low, VBST falls only to about the
  old VDDI and waits for HALT to clear it.

Doubler
-------

- The S4 comparator was slow. The CT step kicked the common gate through the
  input device's capacitance, and the 30 nA bias took hundreds of ns to
  recover. Fixed with 96 fF from the common gate to VOUT and a smaller pair.
- The floating bootstrap plate of S4 went negative, because S4's start device
  was gated by the slowly rising comparator output and the driver's keeper
  dragged the capacitor top down. Fixed with a weaker keeper, a wider start
  device and S4's start delayed 10 to 30 ns after PH2.
- S4's gate reached 3.86 V at fast and 4.05 V at ss, 0 C, 1.32 V with VCT
  1.0 V and VOUT unloaded (3.75 / 3.99 / 3.70 V in stress_run). The bootstrap
  capacitor was precharged to VBST, and the gate settles near VOUT plus about
  0.9 of the precharge; a two-diode clamp cannot absorb that charge. Fixed with
  a limited precharge rail VPRE (a current feed from VBST and a shunt stack,
  about 1.75 V at ss, 0 C, 1.32 V, 1.46 V at tt, 1.21 V at fast, following
  VBST at 0.9 V), an output limit that stops S4 switching, and S4's
  bootstrap capacitor down from 0.29 to 0.18 pF (0.29 pF still reached
  3.36 V at ss, 0 C).
- Each bootstrap capacitor lost its whole charge at every turn-off. For S1 and
  S3 the driver's pull started one inverter before the clamp let go; for S4
  the clamp acted before ON4 fell and the driver's gate floated at -0.65 V.
  Fixed with a series NMOS (XNE) on a late copy of the phase, a PMOS (XPY)
  that lifts the driver's gate as the phase ends, and S4's clamps waiting for
  P2D.
- XPC's well sat on T and was forward-biased by up to 0.92 V while T refilled.
  Fixed with a well held at the higher of T and PRE by two cross-coupled PMOS;
  at most 0.35 V remains during T's fast moves.
- A PMOS meant to let VPRE fall with VBST had its well on VPRE; its drain
  junction drew 9.7 uA from VBST at fast. Removed.
- At every halt XNDIS emptied VBST while VPRE still held 1.5 to 1.8 V, which
  drained through XFF's drain junction. XFX, on HALT, now empties VPRE well
  before VBST.
- XPC's well was left behind as the booster filled VBST: T and PRE rose
  together through XPC, so neither well switch turned on, and W stayed near
  1.1 V under a VBST of 1.78 V (clkgen bench at slow). At slow with VCT at
  0.6 V the boost itself is under one threshold, so XWT never turned on and T
  sat 0.58 V over W. XWP now takes its gate from G, holding W at PRE while
  the switch is open. A switch gated by OFF that held W at T for the whole
  boost failed at tt with VCT at 0.3 V, where the charge shared with the gate
  leaves T 0.34 V under PRE (0.38 V forward, wake at tt). Capacitors from W
  to T and to PRE now carry W along while T and PRE are within a threshold of
  each other. With 10 fF to each, W took half of T's move and stress_run at
  slow read 0.396 V on S4's boost. 20 fF to T and 10 fF to PRE share the
  margin between the two cases.
- A three-diode output limit pulled a stored 2.0 V VOUT to 1.67 V in 45 us.
  Fixed with a current sink at the foot of the stack, about 27 nA from VOUT.
- The limit detector's output rested at mid-rail near the limit, so the series
  switch half-conducted and VPRE drained from 1.78 to 1.06 V. Fixed by
  squaring it with a long-channel inverter.
- With 1.2 pF and a feed of eight reference copies, VPRE filled at 0.11 V/us
  and sat at 1.2 to 1.3 V at slow, so pump06 gave 0.366 V. Fixed with sixteen
  copies and 0.5 pF.
- Open: the output limit rests on thresholds, so VOUT stops at about 1.85 V at
  ss, 0 C, 1.60 V at tt and 1.32 V at fast, under the 1.8 V of the port table
  at tt and fast. A limit that falls as VPRE rises would fix it.
- Open: the shunt of VPRE burns most of its feed at tt and fast, so the supply
  power at tt rose from 6.57 to 7.15 uW.
- Open: the S4 comparator is an hv common-gate pair that needs 0.6 to 0.7 V of
  supply to decide, so between about 0.35 and 0.7 V it rests open.
- doubler_back, with VOUT on the node's 10 nF, stopped at slow with "Timestep
  too small" on VBST at 14.9 and 16.4 us (both points) on the copy with the
  S4 comparator held closing, under steps of at most 5 ns. It now runs with
  trtol 0.3, as the doubler bench does. The held copy then ran at slow, and
  the product's figures at tt moved from 0.0159 / 0.0218 to 0.0160 /
  0.0219 nC.

Whole macro
-----------

- Every whole-macro transient stopped with "Timestep too small" within a few
  microseconds of EN rising. The trouble node that ngspice names is the first
  node of the deck whatever is connected to it. Tracing the model calls (a
  shim around the PSP103 OSDI evaluation that logs the largest node voltage of
  each Newton iteration) showed the cause. At a clock edge, where a chain of
  regenerative stages (flip-flops, the non-overlap latch, level shifters, the
  stop comparator's latch, the power-on inverter) switches inside one time
  step, the Newton iterates overshoot by volts, and with nothing limiting the
  step per iteration for the PSP103 devices they run away to 10^4 to 10^7 V;
  the model then returns NaN. ngspice starts the retry with a shorter step from
  the last iterate, not from the last accepted point, so every retry is NaN
  and the step shrinks to nothing.
- The smallest case found: the synthesised wake_seq alone, clocked by a 1 MHz
  source without breakpoints (a sine, or a tanh-shaped square), stops the same
  way in most runs with the project's options and steps of up to 10 ns. With a
  pulse source it runs, because the breakpoints at its corners shorten the step
  at each edge. rshunt, gmin, pivrel and KLU did not make a failing case (0.7
  MHz, 2 ns edges) run; cshunt and trap integration helped only some runs. With
  ``.option trtol=0.3`` and steps of at most 2 ns, 9 of 9 runs (three edge
  shapes at 0.7, 1.3 and 2.1 MHz) ran the 60 us; with trtol=1 and 1 or 0.5 ns,
  18 of 18. Without trtol, 1 ns steps ran 3 of 9.
- Fix: every bench that simulates the ring with logic behind it (ring, start,
  linearity, clock05, accept) sets ``.option trtol=0.3`` and a largest step of
  2 ns. The whole macro then runs, at about 9 s of one core per simulated
  microsecond at VCT 0.3 V and up to about 25 s at fast or near VCT 1.0 V, where
  the clock has more edges; the core with the clock generator at about 4 to
  10 s. With trtol=1 and 2 ns the whole macro stopped again at 8 us (clock05,
  fast). Every whole-macro bench now runs with these settings (wakevdd with
  trtol 0.1, below), shortened to fit one simulation's 15 minutes; those that
  together do not fit the CI budget run by ``make review``
  (doc/review_runs.rst).
- With the whole macro running, CLK showed up to four rising edges about 10 ns
  apart at every cycle while VCT was below about 0.43 V. The booster's plate
  edges pulled VDDI from 1.03 to 0.75 V; the ring's slow shaper node s1 is fed
  from VDDI and fell back with it, so the next inverter switched back and
  forth. A Schmitt trigger in that place was tried first, but its regeneration
  made the whole-macro runs stop again within 4 us, so it was dropped. Fixed
  with 29 pF of VDDI decoupling in place of 2.4 pF: VDDI then stays between
  1.08 and 1.20 V at VCT 0.3 V and CLK has one edge a cycle (16 us run at tt).
- In the acceptance run at tt, CLK gave three rising edges within 0.12 us at
  7.4 us, as the doubler started and VCT dipped to 0.27 V, and the wake run at
  tt showed the same (R20). With CLKI saved, VDDI sagged from 1.20 to 0.88 V
  while the booster filled VBST, CLKI gave a 25 ns pulse at 2.596 us and another
  edge at 2.641 us, and the sequencer released PH1 after six full periods and
  that runt. The wake bench counted every crossing from t = 0, so it printed 9.
  The clock generator, the booster and the doubler now run from their own rail
  VDDP, and VDDI and VDDP each have an hv header from VDD (circuits/rails.spice)
  with 14.6 pF of decoupling. The wake bench counts only qualified cycles after
  the sequencer's release (wasvco/qualified.py) and prints VDDI's peak-to-peak
  swing from the release to the end of the run, and the acceptance bench
  counts runt cycles after the first phase.
- With VDDP in place, wake at tt still counted one unqualified cycle. CLKI rose
  with VDDI at 1.26 us and fell for 41 ns at 2.13 us while the ring started,
  and the power-on reset had already released the sequencer at 1.34 us. The
  single 0.15/8 um pull-up of POR carried about 0.45 uA, not the 40 nA
  planned, so the release came 0.1 us after VDDI instead of about 1 us. Eight
  such devices in series on 216 fF released it about 1.6 us after VDDI at tt
  and 3.3 us at slow, but the nodes between them floated and swung below VSS
  as VDDI rose. A single PMOS on 1.5 pF released it only 1.1 us after VDDI at
  ss, 0 C and 1.32 V, and several times later at 0.9 V, because its current
  follows VDD. POR now charges through 10 Mohm of rhigh (XRR, 6.8 to 13 Mohm
  over the corners) onto 294 fF (XRC), about 2 us to VDDI/2 at tt and 2.7 us
  at wcs (circuits/wasvco.spice).
- The acceptance ramp was 300 us long; at the speed above that is over an hour,
  against the 15 minutes allowed for one simulation. The source now holds 0.31 V
  to 5 us, ramps to 1.25 V at 28 us and holds to 36 us; the 10 kohm and 1 nF source lags
  by about 0.3 V, so the pin covers 0.3 to 1.0 V, and the measurement divides
  each cycle's frequency by the pin voltage averaged over that cycle.
- The .ic lines of the wake benches (flip-flops in their worst state, RDY high
  and count 7) had no effect: the DC operating point of the whole macro fails,
  ngspice falls back to a transient operating point, and that one does not
  apply .ic. RDY read 0 at t = 0 in every wake run. A VOUT stored by .ic
  (collapse, restart) can't be had the same way, so a stored VOUT now comes
  from a bench switch that holds it at its value and opens before EN rises.
  For the flip-flops, the wake bench with worst = 1 runs tran with uic. Their
  storage nodes start 0.15 V towards RDY high and count 7 while VDDI is off,
  which leaks away only slowly and steers each latch as VDDI rises. A copy
  with the sequencer's reset input tied to VDDI reached its first phase 2.0 us
  after EN with no qualified cycle, so the lean does set the worst state and
  the rows wakeworst_cycles and wakeworst_time can fail.
- With EN high from t = 0 the transient operating point of the whole macro took
  about 230 s of one core; with EN low it takes about 8 s. Every whole-macro
  bench now raises EN after 0.5 to 1 us.
- The rectifier diode of the restart and collapse benches, the kit's dpantenna,
  stopped the transient operating point at slow ("trouble with
  dparea-instance"). It is an antenna diode, characterised for the reverse
  direction. The benches now use the kit's Schottky diode (schottky_nbl1,
  nx = ny = 10), whose forward drop of about 0.15 V at a few uA and slow is
  made up by the source: 0.45 V gives VCT 0.293 V in the restart run at slow.
- clock05 at slow timed its four cycles from 12 us, before the first doubler
  phase (VOUT read -0.02 V). It now times them from the second CLK edge after
  the first phase, so the doubler runs at every corner.
- linearity at slow found fewer than three CLK edges in its 4.5 us window at
  VCT 0.4 V. The windows now last about 2.6 us divided by VCT in volts, three
  periods of the slow clock.
- wakevdd at slow stopped with "Timestep too small" at 14.6 us, while VDD rose
  with EN high, under trtol 0.3 and 2 ns steps. Three variants of the same deck
  at slow each ran to the end with the same figures (24.59 us, 9 cycles):
  trtol 0.1 (227 s), steps of at most 1 ns (290 s), trtol 1 with 1 ns
  (261 s). The bench now uses trtol 0.1.
- The restart bench now fades its source after the first phase, with a
  180 kohm load on VCT, so RUN falls at 105 us at slow. Where RUN never falls
  the run goes on to 125 us, and on the copy with the S4 comparator held
  closing it took 28.5 minutes at slow and 33 minutes at tt, over the
  30 minutes then allowed. benches/review.toml lets restart take 40 minutes.
- The collapse benches waited for the macro alone to drain the 1 nF reservoir,
  at about 5 mV/us in an earlier run, so the fade from 0.6 V to the stop
  threshold needed some 80 to 100 us of simulation, over the 15 minutes allowed
  for one run. A 10 kohm load on VCT, the node's other
  load, is now switched in as the source fades; it would also sink charge
  pumped back by the doubler, so the charge is taken at the macro's pin. The
  run ends once RUN has fallen. Before that, collapse at fast timed out at
  15 minutes in a CI run, with eight runs sharing the cores; after it, it took
  629 s with four runs sharing them, too close to the limit for CI, so it runs
  by ``make review`` (doc/review_runs.rst).
- The stop bench at slow lost sample 26 of 30 to "Timestep too small" at
  1.39 us, and the lot bench stopped at 10.7 us in sample 1. The lot now runs
  with trtol 0.3 (all 30 samples ran). The stop bench keeps VDDI, and so the
  ring, off through its slow ramps, and still lost 5 of 30 samples with trtol
  0.3 (sample 10 at 779 us, with VCT near 0.238 V on the rising ramp, about
  where RUN rises again); with trtol
  0.1 all 30 run, in about 4 s each.

Layout of the core
------------------

- LVS saw no resistor: Magic writes rhigh and rppd without EXTBlock and rhigh
  without nSD. layout/fix_layers.py copies each resistor's pSD box onto
  EXTBlock, and onto nSD for rhigh.
- TGO.f (4 errors): Magic grows the thick-oxide marker around each hv
  diffusion on its own, leaving 0.84 um slivers inside a guard ring. The same
  step fills the holes of the merged marker.
- M1.d, V1.b and M2.b (about 240 errors): the generator's vias on narrow or
  short devices broke metal rules. Devices are drawn without the generator's
  vias, and each pin leaves on a 0.16 um Metal1 stub with its via outside the
  device.
- EXTB.b (132 errors): resistor pieces at a 1 um pitch left their EXTBlock
  0.14 um apart. A 0.3 um gap lets the implants overlap.
- Sal.d: divider and RSET pieces of different lengths shared one ring. Each
  resistor has its own ring.
- The reference hung at first: RS sat on about 200 fF of trunk behind
  16 Mohm and could not follow VDDA. XRREF's row sits directly below its PMOS
  with a short trunk down the west edge.
- Straps of the quiet nets crossed whole channels, because slots were counted
  from the channel's top; they are counted outward from the row now.
- The extracted coupling capacitors made ngspice's default solver spend 136 of
  155 s factoring a 4 us run. core05 runs with KLU (9 s).


Whole macro on the drawn core
-----------------------------

- pump06 at slow ran 36 us, a length set before the power-on reset and the
  recentred clock moved its first phase. Its last measured edge came at
  23.4 us, and the run took 13.9 minutes with four runs sharing the machine, so
  it passed in one CI run and timed out at 15 minutes in another. The window is
  now cycles 8 to 10 after the first phase, whose minimum is the same as that
  over 8 to 12 because VOUT is still rising, and each deck's run length ends
  about two microseconds after its last edge at its corner. A corner whose
  clock is slower or faster than its supply suggests scales the length
  (runscale, benches/crossings.toml).
- Lowering reltol from 1e-4 to 1e-3 to speed pump06 up stopped the run at
  slow with "Timestep too small" at 6.5 us, so reltol stays at 1e-4.
- On the drawn core, the linearity bench at fast found only two CLK edges in
  its 9 to 15 us window at VCT 0.3 V: the drawn core runs at 0.45 MHz there.
  The first step now holds 0.3 V to 18 us and is measured from 9 to 18 us, and
  the later steps follow 3 us later.
- On the drawn core, wake_vout03 read 0.296 V at fast, under its 0.3 V, and
  0.296 V and 0.280 V at the crossings ss_cold_hv and ff_hot_wcs. The clock at
  VCT 0.3 V runs at 0.44 MHz at fast, so the doubler's output resistance
  1/(f CF) is near 110 kohm with 20 pF and the 2 uA load holds VOUT about
  0.23 V under 2 VCT. CFLY and COUT were raised from 20 to 25 pF, the mend that
  the VOUT budget names for the slow crossing. wake then gave 0.334 V at fast
  (``signoff sim signoff/wasvco.toml wake --corner fast``, drawn core), and
  0.336 V and 0.319 V at ss_cold_hv and ff_hot_wcs
  (``signoff sim benches/crossings.toml wake``).
- With every whole-macro bench on the drawn core, CI's estimate rose to about
  126 core-minutes against its budget of 120. The halt and clkgen benches,
  which serve only the project's own rows halt_idd and vbst_slow, moved to
  ``make review``.
- The operating point of the whole macro with the drawn core failed in the
  collapse and restart benches (gmin and source stepping and the transient
  fallback, and a run with VDD ramped from 0). Both decks now start with tran
  uic and .ic on VCT and VOUT.
- In the collapse runs on the drawn core, RUN falls 15 to 26 us later than on
  the schematic, with VCT at 0.165 to 0.184 V by then, so collapse_high at slow
  does not finish inside 15 minutes. The comparator's part of the delay is
  fixed below, and the slow runs remain open.
- The crossing runs at ff_hot_wcs ended before their last measured edges with
  runscale 1.2 (first phases at 18.0, 16.1 and 29.2 us in clock05, pump06 and
  wake). With 1.4 all three ran to their last edges (doc/review_runs.rst).
- To see why RUN falls late on the drawn core, the core05 run deck was copied
  with VCT ramped down through the stop threshold, at tt, once with the
  extracted core and once with its schematic (scratch runs, not committed).
  RUN fell at 0.1990 V against 0.2051 V with a ramp of 1 mV/us, and at
  0.2078 V against 0.2103 V at 0.25 mV/us. The drawn stop comparator is
  therefore slower, by about 5 us at 1 mV/us, and its static threshold sits
  about 2 mV lower. lot_stop (at least 0.200 V) still runs on the blocks'
  schematics, where its worst sample gave 0.2063 V, so the drawn comparator
  has little margin left. The cause and the fix are in the next entries.
- The lag came from wiring on the comparator's two high-impedance nets, OUT
  and STOP, which slew on nanoamperes: the extracted core gave OUT 15.4 fF and
  STOP 10.1 fF. With the extracted capacitors on the comparator's own nets
  (s.*) deleted from the netlist, the ramp of 1 mV/us put RUN's fall at
  0.2048 V against 0.2051 V on the schematic, so the static threshold was
  never lower and the whole gap was delay. Deleted one net at a time, OUT's
  capacitors gave 3.6 us back, STOP's 2.1 us and DA's 0.8 us. These were
  scratch runs of the ramp deck at tt on signoff's extracted netlist, edited.
- Shorter wires alone gave little. XMCN moved from row 3, left of the load
  array, into row 2 between the two halves of the inverter it drives, under
  XMB and above XMLB. XMCP moved beside XMSB, and OUT and STOP now take their
  trunks before the other nets, at the middle of their pins. OUT went from 122
  to 80 um of wire (15.4 to 11.0 fF) and STOP from 80 to 61 um (10.1 to
  7.9 fF), and RUN fell only 1.3 us earlier on the ramp (33.7 against
  35.0 us). Marking both as slow and quiet nets without moving anything gave
  0.4 us.
- Fix: that layout, and a gain stage with twice the current. STOP is pulled up
  by two units (XMCP, XMCP2), and XMCN is half as long (l from 8 to 4 um),
  which keeps the diode's current density and so the trip point of OUT. STOP's
  wiring now charges at 6.6 nA, and XMCN's gate load on OUT is halved. While
  halted XMCN is off, so the second unit draws next to nothing then.

The scratch decks are core05.sp with VCT ramped from 0.225 V (ramp) or
falling from 0.6 V to 0.3 V and then with a 47 us time constant, as in the
collapse bench (fall). They were run with ``signoff sim`` on a scratch
configuration that includes signoff/core.toml, drawn and with
``--schematic``. Before is the tree without the fix, after is with it.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - run
     - before, drawn / schematic
     - after, drawn / schematic
   * - ramp 1 mV/us, tt: VCT at RUN's fall
     - 0.1990 / 0.2051 V
     - 0.2037 / 0.2081 V
   * - ramp 0.25 mV/us, tt
     - 0.2078 / 0.2103 V
     - 0.2099 / 0.2119 V
   * - fall, tt: RUN's fall
     - 34.2 / 30.2 us
     - 31.1 / 28.6 us
   * - fall, slow
     - 37.6 / 31.1 us
     - 33.0 / 29.1 us
   * - ``signoff sim benches/review.toml collapse --corner tt``: run's end
     - 43.3 / 39.4 us
     - 40.2 us, drawn only

A square-root fit of the two ramps puts the static stop threshold at about
0.216 V, drawn and schematic alike. After the fix, ``signoff sim
signoff/wasvco.toml stop --corner slow`` (blocks' schematics, 30 samples)
gave lot_stop 0.2068 V and lot_restart 0.2419 V at their worst samples,
``signoff sim benches/review.toml halt --corner fast`` on the drawn core gave
halt_idd 53.3 nA, and ``signoff run signoff/core.toml`` passed (DRC clean,
LVS match, core_f05 0.710 / 0.849 / 0.743 MHz at tt / slow / fast). The
collapse run at tt on the drawn core pushed back 0.0099 nC and ended with VCT
at 0.187 V.

- After the fix, neither the collapse run nor collapse_high at slow
  finished inside 15 minutes on the drawn core, and collapse_high at slow did
  not finish on the schematic either. The collapse run at slow on the
  schematic took 14.3 minutes and ended at 49.9 us, with VCT at 0.196 V and
  0.0087 nC pushed back. At slow the fade starts at 28 us, and the 47 kohm
  bleed takes VCT from 0.3 V to the threshold in about 15 us, so RUN falls
  near 50 us even on the schematic, and the drawn comparator adds about 4 us
  (fall deck at slow). A copy of the drawn collapse_high deck cut at 34 us had
  not finished after 14 minutes either. Five to eight simulations shared the
  machine's eight cores during these runs. The bench's length at slow, more
  than the comparator, kept these rows unmeasured.
- benches/review.toml now lets collapse take 30 minutes, since the 15-minute
  limit of one run is CI's. At slow on the drawn core with the repaired
  comparator (commit cdb2e56), collapse took 1033 s and collapse_high 1429 s.
  They pushed back 0.0111 and 0.0258 nC, and RUN fell at 53.8 and 55.8 us.
- CI took 136.3 core-minutes against its budget of 120 in the run of 1c9b5aa.
  Two causes were measured. First, the decks held every step to 2 ns. With the
  same deck of each bench at tt on the drawn core, run side by side through
  ngspice, 8 ns steps took 434 s against 494 s for clock05 (f 0.7011 against
  0.7018 MHz) and 586 s against 608 s for pump06 (VOUT 1.0313 V in both), and
  wake at fast took 238 s against 313 s (18.749 against 18.740 us, VOUT
  0.3339 V in both). Steps of 4 ns gained nothing and 16 ns no more than 8 ns.
  The whole-macro and core decks of CI now step at most 8 ns; the lot sample,
  whose steps are set by its own error control, took 31, 37 and 32 s with 10,
  20 and 40 ns and keeps 10 ns. Second, processor time grows with the
  machine's load: wake at fast, with 8 ns steps, took 238 s beside three other
  runs and 346 s among eight runs on the eight cores. ``make signoff`` then
  ran signoff with four jobs, but in the CI run of commit 542ddbc
  signoff/wasvco.toml took 2056 s of wall time, and its ngspice runs took as long
  as under heavier load (pump06 615 to 647 s and clock05 476 to 532 s, against
  586 and 434 s at tt with six to eight runs on the machine), so it runs on
  every core again.
- wakeworst at slow, the wake deck started from uic in the worst state of the
  flip-flops, stopped with "Timestep too small" at 6.77 us with steps of at
  most 8 ns (``signoff sim benches/review.toml wakeworst``). Its uic start
  kept 2 ns steps. The CI run of commit 542ddbc then lost wake at tt the same
  way, at 4.22 us on VCT, with the repaired stop comparator in the drawn core,
  although wake at tt with 8 ns steps had run to the end on the core before
  that repair. The wake deck steps at most 2 ns again; clock05, pump06,
  accept, linearity and start keep 8 ns, having run at every corner in both
  runs.
- doubler_back at tt stopped with "Timestep too small" on VBST at 4.0 us once
  CFLY was 25 pF, under steps of at most 10 ns. A copy of the deck with 5 ns
  steps ran to the end (0.0163 and 0.0262 nC), as did one with trtol 0.3 for
  its first part. The deck now steps at most 5 ns.
- The CI run of commit ce2fd90 lost accept at tt to signoff's 15-minute
  time-out, while a ninth run, the held-limit copy of ``make s4-limit-held``,
  shared the eight cores. accept had taken 804 s in the CI run of 542ddbc and
  about 830 s in that of 1c9b5aa. Its time-out was raised to 20 minutes, and
  the bench later moved to ``make review`` (next entry).
- CI took 137.3 core-minutes in the run of b65a3d8, still over its budget of
  120. The acceptance ramp, 686 to 830 s of one core in CI runs and the one
  run whose time-out had been raised above the 15 minutes allowed for one run
  in CI, moved to ``make review``, where it gave 2.15% and no runt at tt (doc/review_runs.rst).
  core05 ran 36 us with steps of 2 ns, 15 us past its last edge at slow; it
  now runs 26 us with steps of at most 8 ns, in 53 s a corner against 95 s,
  and gave 0.70905 / 0.84843 / 0.74197 MHz at tt / slow / fast against
  0.70982 / 0.84906 / 0.74252 MHz. start now runs 14 us instead of 20, and the
  lot's mismatch-free run 13 us instead of 14.5, with the same figures.
  Three ways to shorten the whole-macro decks failed and were dropped. The
  wake deck with steps of at most 4 ns stopped with "Timestep too small" at
  4.22 us at tt, as with 8 ns. clock05 at tt with trtol 0.5 and with trtol 1
  stopped at the same instant. An iteration limit of 30 (itl4) left clock05's
  111513 iterations and 9961 rejected steps unchanged. At that instant the
  power-on reset's output falls through 0.7 V at about 3 mV/ns while SEQEN
  regenerates from 0.01 to 0.33 V within 35 ns, and only short steps follow
  it. KLU made a lot sample slower (42 s against 35 s). In a quiet machine
  clock05 at tt took 399 s of processor time against 435 s in CI's run of
  b65a3d8, so CI's load adds about 9%. The CI run of df0e1e1 then took
  121.3 core-minutes and 1013 s of wall time, still over the budget, so the
  linearity bench (1000 s of the three corners there) moved to ``make
  review`` as well. CI still sees the clock's tracking in part, through
  clock05 at every corner and the lot's three points in each sample. The CI
  run of 3665d1d then took 105.4 core-minutes and 900 s of wall time.
- wakeworst at tt on the tree of commit a4c73ef voided its run: the uic start
  from the worst state reached its first phase at 23.4 us, 1.4 us later than
  before the comparator's halted power-up, and the run ended at 32.5 us before
  the fourth clock edge after the phase that closes the VOUT window. The worst
  state's run now goes on 3 us longer (commit b62a0aa), and gave 22.37 us and
  8 cycles. In the same set of review runs wakevddworst at fast did not finish
  within the 15 minutes that the review benches allowed, with eight to ten runs
  on the eight cores; whole-macro review runs may now take 25 minutes, as in
  CI, and the second run took 978 s.
- With the stop comparator powering up halted, accept at tt read 13.1%
  (``signoff sim signoff/wasvco.toml accept --corner tt`` on the tree of
  commit 1c91b71). The operating point of the whole macro fails, and the
  transient one left the 1 nF reservoir at 0.196 V behind its 10 kohm, under
  the restart threshold. The comparator then restarted only at 7.4 us while VCT
  crawled through the threshold, so the ring's first, slow cycle (f/VCT 1.196
  against about 1.37) fell at VCT 0.308 V inside the measured range. A bench
  switch now charges the reservoir to the source's 0.31 V through 100 ohm and
  opens before EN rises, and cycles are taken from the start of the ramp at
  5 us. The deck with 8 ns steps then stopped with "Timestep too small" at
  5.05 us, where the power-on reset releases the sequencer (the entry above),
  so accept steps at most 2 ns, as wake does. It took 803 s at tt beside five
  other runs and gave 1.59% over 25 cycles from VCT 0.315 to 0.992 V, and no
  runt.
