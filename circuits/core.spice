* CORE: EN BUFFER, HALT, V-TO-I CONVERTER, RING AND STOP COMPARATOR

.subckt core_header EN RUN ENB ENI HALT VDD VSS

* EN buffer
XBN1 ENB EN VSS VSS sg13_hv_nmos w=0.6u l=0.45u              $ hv, leaks under 1 pA off
XBP1 ENB EN VDD VDD sg13_hv_pmos w=1.2u l=0.45u              $ twice the NMOS for even edges
XBN2 ENI ENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u             $ hv, leaks under 1 pA off
XBP2 ENI ENB VDD VDD sg13_hv_pmos w=1.2u l=0.45u             $ twice the NMOS for even edges

* HALT, high unless EN and RUN are both high
* RUN is held low until BIASOK, so HALT also gates the VDDI and VDDP headers.
XTN1 HALT ENI TMID VSS sg13_hv_nmos w=0.6u l=0.45u           $ hv NAND on VDD, valid while VDDA is off
XTN2 TMID RUN VSS VSS sg13_hv_nmos w=0.6u l=0.45u            $ hv NAND on VDD
XTP1 HALT ENI VDD VDD sg13_hv_pmos w=0.6u l=0.45u            $ hv NAND on VDD
XTP2 HALT RUN VDD VDD sg13_hv_pmos w=0.6u l=0.45u            $ hv NAND on VDD

.ends core_header

.subckt core VCT VREF EN CLK CLKI RUN HALT ENI ENB VDDA VDDI VDD VSS
XHDR EN RUN ENB ENI HALT VDD VSS core_header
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

.ends core
