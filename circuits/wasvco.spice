* WASVCO MACRO: CORE, CLOCK GENERATOR, DOUBLER AND WAKE-UP SEQUENCER
.include circuits/core.spice
.include circuits/rails.spice
.include build/wake_seq.spice

.subckt wasvco_ctl RDYI RUN HALT ENI SEQEN HOLD RDY VDDA VDDI VDD VSS

* sequencer reset until VDDI is valid
* POR charges through a resistor, so its delay does not follow VDD. A PMOS
* pull-up released the reset 0.1 us after VDDI with 75 fF, before the ring's
* first ragged cycle; a stack of eight PMOS left floating nodes that swung
* below VSS as VDDI rose; a single PMOS on 1.5 pF gave 1.1 us at ss, 0 C and
* 1.32 V, too short, and several times that at 0.9 V.
XRR VDDI POR VSS rhigh w=0.5u l=100u b=33                     $ 10 Mohm, 6.8 to 13 Mohm over the corners
XRC POR VSS cap_cmim w=14u l=14u                              $ 294 fF, about 2 us to VDDI/2 at tt, 2.7 us at wcs
XRN POR HALT VSS VSS sg13_lv_nmos w=0.3u l=0.13u             $ empties POR while halted
XRN1 PORB POR VSS VSS sg13_lv_nmos w=0.3u l=0.5u              $ long, so PORB switches late on the slow ramp
XRP1 PORB POR VDDI VDDI sg13_lv_pmos w=0.3u l=0.13u          $ unit
XRN2 SEQEN PORB VSS VSS sg13_lv_nmos w=0.3u l=0.13u          $ unit
XRP2 SEQEN PORB VDDI VDDI sg13_lv_pmos w=0.6u l=0.13u        $ unit

* RDY clamped low while VDDI is off
XYC RDYI HALT VSS VSS sg13_lv_nmos w=0.3u l=0.13u            $ weaker than the flip-flop output it meets at a halt

* HOLD, high unless EN and RDY are both high
XHN1 HOLD ENI HMID VSS sg13_hv_nmos w=0.6u l=0.45u           $ hv NAND on VDD, valid while VDDI is off
XHN2 HMID RDYI VSS VSS sg13_hv_nmos w=0.6u l=0.45u           $ hv NAND on VDD
XHP1 HOLD ENI VDD VDD sg13_hv_pmos w=0.6u l=0.45u            $ hv NAND on VDD
XHP2 HOLD RDYI VDD VDD sg13_hv_pmos w=0.6u l=0.45u           $ hv NAND on VDD

* RDY pin
XON1 RDYB RDYI VSS VSS sg13_lv_nmos w=0.5u l=0.13u           $ first buffer stage on VDDA
XOP1 RDYB RDYI VDDA VDDA sg13_lv_pmos w=1u l=0.13u           $ first buffer stage on VDDA
XON2 RDY RDYB VSS VSS sg13_lv_nmos w=1u l=0.13u              $ drives 100 fF off the macro
XOP2 RDY RDYB VDDA VDDA sg13_lv_pmos w=2u l=0.13u            $ drives 100 fF off the macro
XOO RDY HALT VSS VSS sg13_lv_nmos w=0.3u l=0.13u             $ pin low while VDDA is off
.ends wasvco_ctl

.subckt wasvco VCT VREF EN VOUT CLK RDY VDD VSS
XCORE VCT VREF EN CLK CLKI RUN HALT ENI ENB VDDA VDDI VDD VSS core
XRAIL ENB HALT VDDA VDDI VDDP VDD VSS rails
XSEQ CLKI SEQEN RUN RDYI VDDI VSS wake_seq
XCTL RDYI RUN HALT ENI SEQEN HOLD RDY VDDA VDDI VDD VSS wasvco_ctl
XCLK CLKI RDYI HALT VBST PH1 PH2 PH1H PH2H VDDP VSS clkgen
XDBL VCT VOUT VBST PH1 PH2 PH1H PH2H HOLD HALT VDDP VSS doubler

* wire loads
XWV VCT VSS cparasitic c=30f                                  $ VCT to the core and the doubler
XWR RUN VSS cparasitic c=10f                                  $ RUN to the sequencer and the headers
XWK CLKI VSS cparasitic c=10f                                 $ CLKI to the sequencer and clkgen
XWP1 PH1H VSS cparasitic c=20f                                $ phases across to the doubler
XWP2 PH2H VSS cparasitic c=20f
XWB VBST VSS cparasitic c=20f
XWO VOUT VSS cparasitic c=30f
.ends wasvco
