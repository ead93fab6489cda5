.subckt clkgen CLK RDY HALT VBST PH1 PH2 PH1H PH2H VDDP VSS

* CLOCK INPUT
XPIN0 clkb CLK VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u             $ minimum, small load on the ring
XNIN0 clkb CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u              $ minimum, small load on the ring
XPIN1 clkd clkb VDDP VDDP sg13_lv_pmos w=1u l=0.13u              $ drives the gates and pump drivers
XNIN1 clkd clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u              $ drives the gates and pump drivers
XPIN2 clkn clkd VDDP VDDP sg13_lv_pmos w=1u l=0.13u              $ second copy of clkb, equal load on both sides
XNIN2 clkn clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u              $ second copy of clkb

* RDY LATCH, OPEN ONLY WHILE BOTH PHASES ARE OFF
* A rising-edge flip-flop here raced through on the slow clkb edge and let a
* 0.75 ns PH1 out at the falling edge. Taking RDY only inside the gap means the
* first phase after RDY is always whole. The window opens one inverter after
* x1 and x2, so the phase gates have seen them high before the enable moves.
XPU1 open1 x1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u              $ minimum
XNU1 open1 x1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u               $ minimum
XPU2 open2 x2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u              $ minimum
XNU2 open2 x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u               $ minimum
XPW0 nw0 open1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u             $ series pair, twice minimum
XPW1 window open2 nw0 VDDP sg13_lv_pmos w=0.6u l=0.13u           $ series pair, twice minimum
XNW0 window open1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u           $ minimum
XNW1 window open2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u           $ minimum
XPW2 windown window VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u        $ minimum
XNW2 windown window VSS VSS sg13_lv_nmos w=0.15u l=0.13u         $ minimum
XPL0 la0 RDY VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u               $ latch input
XPL1 latchn windown la0 VDDP sg13_lv_pmos w=0.3u l=0.13u         $ latch clock
XNL1 latchn window la1 VSS sg13_lv_nmos w=0.15u l=0.13u          $ latch clock
XNL0 la1 RDY VSS VSS sg13_lv_nmos w=0.15u l=0.13u                $ latch input
XPL2 latch latchn VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u          $ minimum
XNL2 latch latchn VSS VSS sg13_lv_nmos w=0.15u l=0.13u           $ minimum
XPL3 la2 latch VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u             $ keeper
XPL4 latchn window la2 VDDP sg13_lv_pmos w=0.3u l=0.13u          $ keeper clock
XNL4 latchn windown la3 VSS sg13_lv_nmos w=0.15u l=0.13u         $ keeper clock
XNL3 la3 latch VSS VSS sg13_lv_nmos w=0.15u l=0.13u              $ keeper

* ENABLE, CLEARED AT ONCE BY RDY
XPEN0 enb latch VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u            $ minimum
XPEN1 enb RDY VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u              $ minimum
XNEN0 enb latch en0 VSS sg13_lv_nmos w=0.3u l=0.13u              $ series pair, twice minimum
XNEN1 en0 RDY VSS VSS sg13_lv_nmos w=0.3u l=0.13u                $ series pair, twice minimum

* NON-OVERLAP, PHASE 1 SIDE
XPX10 x1 clkd VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u              $ minimum
XPX11 x1 back2 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u             $ minimum
XNX10 x1 clkd nx1 VSS sg13_lv_nmos w=0.3u l=0.13u                $ series pair, twice minimum
XNX11 nx1 back2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u              $ series pair, twice minimum
XPD10 delay1 x1 VDDP VDDP sg13_lv_pmos w=0.15u l=2u              $ long, ends the other phase early
XND10 delay1 x1 VSS VSS sg13_lv_nmos w=0.15u l=8u                $ long, slow fall sets the gap
XCD1 delay1 VSS cap_cmim w=6u l=6u                               $ 54 fF sets the gap with the long NMOS
XPD11 back1 delay1 VDDP VDDP sg13_lv_pmos w=0.15u l=2u           $ long, limits crowbar on the slow edge
XND11 back1 delay1 VSS VSS sg13_lv_nmos w=0.15u l=2u             $ long, limits crowbar on the slow edge

* NON-OVERLAP, PHASE 2 SIDE
XPX20 x2 clkn VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u              $ minimum
XPX21 x2 back1 VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u             $ minimum
XNX20 x2 clkn nx2 VSS sg13_lv_nmos w=0.3u l=0.13u                $ series pair, twice minimum
XNX21 nx2 back1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u              $ series pair, twice minimum
XPD20 delay2 x2 VDDP VDDP sg13_lv_pmos w=0.15u l=2u              $ long, ends the other phase early
XND20 delay2 x2 VSS VSS sg13_lv_nmos w=0.15u l=8u                $ long, slow fall sets the gap
XCD2 delay2 VSS cap_cmim w=6u l=6u                               $ 54 fF sets the gap with the long NMOS
XPD21 back2 delay2 VDDP VDDP sg13_lv_pmos w=0.15u l=2u           $ long, limits crowbar on the slow edge
XND21 back2 delay2 VSS VSS sg13_lv_nmos w=0.15u l=2u             $ long, limits crowbar on the slow edge

* GATED PHASES
XPG10 pg1 x1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u               $ series pair, twice minimum
XPG11 phase1 enb pg1 VDDP sg13_lv_pmos w=0.6u l=0.13u            $ series pair, twice minimum
XNG10 phase1 x1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u             $ minimum
XNG11 phase1 enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u            $ minimum
XPG12 phase1n phase1 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u       $ drives the output stage and a shifter input
XNG12 phase1n phase1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ drives the output stage and a shifter input
XPG13 PH1 phase1n VDDP VDDP sg13_lv_pmos w=1u l=0.13u            $ 50 fF in a few ns
XNG13 PH1 phase1n VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ 50 fF in a few ns
XPG20 pg2 x2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u               $ series pair, twice minimum
XPG21 phase2 enb pg2 VDDP sg13_lv_pmos w=0.6u l=0.13u            $ series pair, twice minimum
XNG20 phase2 x2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u             $ minimum
XNG21 phase2 enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u            $ minimum
XPG22 phase2n phase2 VDDP VDDP sg13_lv_pmos w=0.6u l=0.13u       $ drives the output stage and a shifter input
XNG22 phase2n phase2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u         $ drives the output stage and a shifter input
XPG23 PH2 phase2n VDDP VDDP sg13_lv_pmos w=1u l=0.13u            $ 50 fF in a few ns
XNG23 PH2 phase2n VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ 50 fF in a few ns

* LEVEL SHIFTER, PHASE 1
XLN10 shift1n phase1 VSS VSS sg13_hv_nmos w=3.5u l=0.6u          $ wide, overpowers the load with 0.1 V of overdrive at slow
XLN11 shift1 phase1n VSS VSS sg13_hv_nmos w=3.5u l=0.6u          $ wide, overpowers the load with 0.1 V of overdrive at slow
XLP10 shift1n shift1 VBST VBST sg13_hv_pmos w=0.3u l=1u          $ weak cross-coupled load, gate sees VBST
XLP11 shift1 shift1n VBST VBST sg13_hv_pmos w=0.3u l=1u          $ weak cross-coupled load, gate sees VBST
XLP12 drive1 shift1 VBST VBST sg13_hv_pmos w=1u l=0.5u           $ predriver, gate sees VBST
XLN12 drive1 shift1 VSS VSS sg13_hv_nmos w=0.5u l=0.6u           $ predriver, gate sees VBST
XLP13 PH1H drive1 VBST VBST sg13_hv_pmos w=4u l=0.5u             $ 200 fF in a few ns, gate sees VBST
XLN13 PH1H drive1 VSS VSS sg13_hv_nmos w=2u l=0.6u               $ 200 fF in a few ns, gate sees VBST

* LEVEL SHIFTER, PHASE 2
XLN20 shift2n phase2 VSS VSS sg13_hv_nmos w=3.5u l=0.6u          $ wide, overpowers the load with 0.1 V of overdrive at slow
XLN21 shift2 phase2n VSS VSS sg13_hv_nmos w=3.5u l=0.6u          $ wide, overpowers the load with 0.1 V of overdrive at slow
XLP20 shift2n shift2 VBST VBST sg13_hv_pmos w=0.3u l=1u          $ weak cross-coupled load, gate sees VBST
XLP21 shift2 shift2n VBST VBST sg13_hv_pmos w=0.3u l=1u          $ weak cross-coupled load, gate sees VBST
XLP22 drive2 shift2 VBST VBST sg13_hv_pmos w=1u l=0.5u           $ predriver, gate sees VBST
XLN22 drive2 shift2 VSS VSS sg13_hv_nmos w=0.5u l=0.6u           $ predriver, gate sees VBST
XLP23 PH2H drive2 VBST VBST sg13_hv_pmos w=4u l=0.5u             $ 200 fF in a few ns, gate sees VBST
XLN23 PH2H drive2 VSS VSS sg13_hv_nmos w=2u l=0.6u               $ 200 fF in a few ns, gate sees VBST

* BOOSTER PLATE DRIVERS
XPB0 platen0 clkd VDDP VDDP sg13_lv_pmos w=1u l=0.13u            $ taper stage
XNB0 platen0 clkd VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ taper stage
XPB1 platea platen0 VDDP VDDP sg13_lv_pmos w=4u l=0.13u          $ moves the pump plate in about 10 ns
XNB1 platea platen0 VSS VSS sg13_lv_nmos w=2u l=0.13u            $ moves the pump plate in about 10 ns
XPB2 platen1 clkn VDDP VDDP sg13_lv_pmos w=1u l=0.13u            $ taper stage
XNB2 platen1 clkn VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ taper stage
XPB3 plateb platen1 VDDP VDDP sg13_lv_pmos w=4u l=0.13u          $ moves the pump plate in about 10 ns
XNB3 plateb platen1 VSS VSS sg13_lv_nmos w=2u l=0.13u            $ moves the pump plate in about 10 ns

* BOOSTER
* The refresh pair sits in an isolated p-well held at the lowest of the pump
* nodes and VDDP, so its gate and drain never see more than VDDP and no drain
* sits below its well while VBST and the pump nodes fill from empty. When VDDP
* collapses the pair turns on and drags both pump nodes down with it; VBST
* follows only to about the old VDDP and is cleared by the HALT device.
XCPA pumpa platea cap_cmim w=90u l=90u                           $ 12 pF, VBST droop near 60 mV at slow
XCPB pumpb plateb cap_cmim w=90u l=90u                           $ 12 pF, VBST droop near 60 mV at slow
XNRA pumpa pumpb VDDP pwell sg13_lv_nmos w=2u l=0.13u           $ LV refresh, VGS of VDDP; an hv pair stays off at slow
XNRB pumpb pumpa VDDP pwell sg13_lv_nmos w=2u l=0.13u           $ LV refresh, VGS of VDDP
XPTA pumpa pumpb VBST wellt sg13_hv_pmos w=10u l=0.5u            $ transfer, 10 uA at 0.9 V of drive at slow
XPTB pumpb pumpa VBST wellt sg13_hv_pmos w=10u l=0.5u            $ transfer, 10 uA at 0.9 V of drive at slow
XCRES VBST VSS cap_cmim w=64u l=64u                              $ 6 pF reservoir, gate-charge dips keep VBST over 1.7 V at slow
XNDIS VBST HALT VSS VSS sg13_hv_nmos w=1.4u l=0.6u               $ discharge, gate at VDD only

* TRANSFER WELL, HIGHEST OF BOTH PUMP NODES AND VBST
* Both transfer PMOS share one n-well, held at the high pump node by the switch
* that the low one turns on. The well couples equally to both pump nodes, so
* their opposite edges cancel; a well of its own was pulled down by the
* falling gate and outrun by the rising drain.
XWA wellt pumpb pumpa wellt sg13_hv_pmos w=1u l=0.5u             $ to pumpa while pumpb is low
XWB wellt pumpa pumpb wellt sg13_hv_pmos w=1u l=0.5u             $ to pumpb while pumpa is low
XWV wellv pumpa VBST wellt sg13_hv_pmos w=0.6u l=0.5u            $ to VBST only while both pump nodes are low
XWW wellt pumpb wellv wellt sg13_hv_pmos w=0.6u l=0.5u           $ and the booster is stopped

* REFRESH P-WELL, LOWEST OF BOTH PUMP NODES AND VDDP
* One p-well for the pair, held at the low pump node by the switch that the
* high one turns on, so the opposite edges cancel here too. A p-well for each
* device was kicked 0.41 V over its drain by the other pump node's rise, or
* was left 0.3 V under VDDP by an undershoot, with the refresh gate 1.61 V
* above it.
XSA pwell pumpb pumpa pwell sg13_lv_nmos w=0.3u l=0.13u          $ to pumpa while pumpb is high
XSB pwell pumpa pumpb pwell sg13_lv_nmos w=0.3u l=0.13u          $ to pumpb while pumpa is high
XSV pwell pumpa pwellv pwell sg13_lv_nmos w=0.3u l=0.13u         $ to VDDP only while both pump nodes are high
XSW pwellv pumpb VDDP pwell sg13_lv_nmos w=0.3u l=0.13u          $ and VDDP is collapsing

.ends clkgen
