* CORE: RAILS, V-TO-I CONVERTER, RING AND STOP COMPARATOR

.subckt core_header EN BIASOK RUN ENI HALT VDDA VDDI VDD VSS

* EN buffer
XBN1 ENB EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u              $ hv, leaks under 1 pA off
XBP1 ENB EN VDD VDD sg13_hv_pmos w=1.2u l=0.45u              $ twice the NMOS for even edges
XBN2 ENI ENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u             $ hv, leaks under 1 pA off
XBP2 ENI ENB VDD VDD sg13_hv_pmos w=1.2u l=0.45u             $ twice the NMOS for even edges

* VDDA header
XHA VDDA ENB VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4          $ 20 um hv, under 1 nA off at fast, 10 mV drop at 2 uA
XCA VDDA VSS cap_cmim w=20u l=20u                             $ 0.6 pF local decoupling

* VDDI header, on with BIASOK and RUN
XGN1 GATEI BIASOK MID VSS sg13_lv_nmos w=0.5u l=0.13u        $ NAND on VDDA, unit size
XGN2 MID RUN VSS VSS sg13_lv_nmos w=0.5u l=0.13u             $ NAND on VDDA, unit size
XGP1 GATEI BIASOK VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u      $ NAND on VDDA, unit size
XGP2 GATEI RUN VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u         $ NAND on VDDA, unit size
XHI VDDI GATEI VDDA VDDA sg13_hv_pmos w=20u l=0.45u ng=4     $ 20 um hv, carries the 4 uA running current
* VDDI decoupling. With 2.4 pF the booster's plate edges pulled VDDI down by
* 0.28 V; the ring's slow shaper node followed it back across the next
* inverter's threshold and CLK chattered at about 50 MHz for 20 ns after each
* edge at low VCT.
XCI1 VDDI VSS cap_cmim w=100u l=100u                          $ 14.6 pF
XCI2 VDDI VSS cap_cmim w=100u l=100u                          $ 14.6 pF, with XCI1 about 12 times the first 2.4 pF

* HALT, high unless EN and RUN are both high
XTN1 HALT ENI TMID VSS sg13_hv_nmos w=0.6u l=0.45u           $ hv NAND on VDD, valid while VDDA is off
XTN2 TMID RUN VSS VSS sg13_hv_nmos w=0.6u l=0.45u            $ hv NAND on VDD
XTP1 HALT ENI VDD VDD sg13_hv_pmos w=0.6u l=0.45u            $ hv NAND on VDD
XTP2 HALT RUN VDD VDD sg13_hv_pmos w=0.6u l=0.45u            $ hv NAND on VDD

.ends core_header

.subckt core VCT VREF EN CLK CLKI RUN HALT ENI VDDA VDDI VDD VSS
XHDR EN BIASOK RUN ENI HALT VDDA VDDI VDD VSS core_header
XVTOI VCT IRING PBIAS BIASOK VDDA VDDI VSS vtoi
XSTOP VCT VREF PBIAS BIASOK RUN VDDA VSS stopcmp
XRING IRING RUN CLKI VDDI VSS ring

* clock pin, clamped low while VDDI is off
XKC CLKI HALT VSS VSS sg13_lv_nmos w=0.3u l=0.13u             $ holds CLKI once the ring loses its rail
XKN1 CLKB CLKI VSS VSS sg13_lv_nmos w=0.5u l=0.13u            $ first buffer stage on VDDA
XKP1 CLKB CLKI VDDA VDDA sg13_lv_pmos w=1u l=0.13u            $ first buffer stage on VDDA
XKN2 CLK CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u               $ drives 100 fF off the macro
XKP2 CLK CLKB VDDA VDDA sg13_lv_pmos w=2u l=0.13u             $ drives 100 fF off the macro
XKO CLK HALT VSS VSS sg13_lv_nmos w=0.3u l=0.13u              $ pin low while VDDA is off

* wire loads
XWV VCT VSS cparasitic c=30f                                  $ VCT across the core
XWI IRING VSS cparasitic c=5f
XWR RUN VSS cparasitic c=10f                                  $ RUN to ring, header and sequencer
XWK CLKI VSS cparasitic c=10f
.ends core
