.subckt ring IRING RUN CLK VDDI VSS

* BIAS
XNDIODE IRING IRING VSS VSS sg13_hv_nmos w=2u l=2u          $ hv: LV NMOS copies gain 30% with drain voltage here
XNCOPY pcopy IRING VSS VSS sg13_hv_nmos w=2u l=2u           $ matches the diode
XNCUT vbp RUN pcopy VSS sg13_lv_nmos w=1u l=0.13u           $ opens the PMOS branch while halted, small drop
XPDIODE vbp vbp VDDI VDDI sg13_lv_pmos w=2u l=1u            $ weak inversion up to 270 nA, small bias line load

* RUN INVERTER
XPRUNB runb RUN VDDI VDDI sg13_lv_pmos w=0.3u l=0.13u       $ static logic, minimum
XNRUNB runb RUN VSS VSS sg13_lv_nmos w=0.15u l=0.13u        $ static logic, minimum

* STAGE 1, NAND WITH RUN
* Pull-ups are 2.5 times the pull-downs. With equal currents both trip points
* move by the switches' log(I) shift the same way, so f/I rose 7.6% from 70 to
* 235 nA; at 2.5 the rising and falling trips move oppositely and cancel.
XP1S p1 vbp VDDI VDDI sg13_lv_pmos w=5u l=1u                $ 2.5 times the diode
XP1W n1 n5 p1 VDDI sg13_lv_pmos w=2u l=0.13u                $ switch, wide to keep the trip shift small at 0.9 V
XP1H n1 RUN VDDI VDDI sg13_lv_pmos w=0.3u l=0.13u           $ holds n1 high while halted
XN1W n1 n5 m1 VSS sg13_lv_nmos w=2u l=0.13u                 $ switch, wide to leave the starving copy its headroom at 0.9 V
XN1R m1 RUN q1 VSS sg13_lv_nmos w=2u l=0.13u                $ RUN series switch, same size as the input switch
XN1S q1 IRING VSS VSS sg13_hv_nmos w=2u l=2u                $ starving copy, matches the diode
XC1 n1 VSS cap_cmim w=4u l=3.5u                             $ 21 fF, with the switches' own load sets f near 0.8 MHz at 121 nA

* STAGE 2
XP2S p2 vbp VDDI VDDI sg13_lv_pmos w=5u l=1u                $ 2.5 times the diode
XP2W n2 n1 p2 VDDI sg13_lv_pmos w=2u l=0.13u                $ switch
XN2W n2 n1 q2 VSS sg13_lv_nmos w=2u l=0.13u                 $ switch
XN2S q2 IRING VSS VSS sg13_hv_nmos w=2u l=2u                $ starving copy
XN2H n2 runb VSS VSS sg13_lv_nmos w=0.15u l=0.13u           $ holds n2 low while halted
XC2 n2 VSS cap_cmim w=4u l=3.5u                             $ stage load

* STAGE 3
XP3S p3 vbp VDDI VDDI sg13_lv_pmos w=5u l=1u                $ 2.5 times the diode
XP3W n3 n2 p3 VDDI sg13_lv_pmos w=2u l=0.13u                $ switch
XN3W n3 n2 q3 VSS sg13_lv_nmos w=2u l=0.13u                 $ switch
XN3S q3 IRING VSS VSS sg13_hv_nmos w=2u l=2u                $ starving copy
XP3H n3 RUN VDDI VDDI sg13_lv_pmos w=0.3u l=0.13u           $ holds n3 high while halted
XC3 n3 VSS cap_cmim w=4u l=3.5u                             $ stage load

* STAGE 4
XP4S p4 vbp VDDI VDDI sg13_lv_pmos w=5u l=1u                $ 2.5 times the diode
XP4W n4 n3 p4 VDDI sg13_lv_pmos w=2u l=0.13u                $ switch
XN4W n4 n3 q4 VSS sg13_lv_nmos w=2u l=0.13u                 $ switch
XN4S q4 IRING VSS VSS sg13_hv_nmos w=2u l=2u                $ starving copy
XN4H n4 runb VSS VSS sg13_lv_nmos w=0.15u l=0.13u           $ holds n4 low while halted
XC4 n4 VSS cap_cmim w=4u l=3.5u                             $ stage load

* STAGE 5
XP5S p5 vbp VDDI VDDI sg13_lv_pmos w=5u l=1u                $ 2.5 times the diode
XP5W n5 n4 p5 VDDI sg13_lv_pmos w=2u l=0.13u                $ switch
XN5W n5 n4 q5 VSS sg13_lv_nmos w=2u l=0.13u                 $ switch
XN5S q5 IRING VSS VSS sg13_hv_nmos w=2u l=2u                $ starving copy
XP5H n5 RUN VDDI VDDI sg13_lv_pmos w=0.3u l=0.13u           $ holds n5 high while halted
XC5 n5 VSS cap_cmim w=4u l=3.5u                             $ stage load

* SHAPER
XPS0 ps vbp VDDI VDDI sg13_lv_pmos w=10u l=1u               $ twice the stage pull-up, edges sharpen onto a small load
XPSW s1 n5 ps VDDI sg13_lv_pmos w=0.3u l=0.13u              $ switch
XNSW s1 n5 qs VSS sg13_lv_nmos w=0.15u l=0.13u              $ switch
XNS0 qs IRING VSS VSS sg13_hv_nmos w=4u l=2u                $ twice the stage current
XNSH s1 runb VSS VSS sg13_lv_nmos w=0.15u l=0.13u           $ holds s1 low while halted
XPS2 s2 s1 VDDI VDDI sg13_lv_pmos w=0.3u l=0.5u             $ long, limits crowbar on the sharpened edge
XNS2 s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.5u              $ long, limits crowbar on the sharpened edge
XPS3 CLK s2 VDDI VDDI sg13_lv_pmos w=1u l=0.13u             $ drives 30 fF in a few ns
XNS3 CLK s2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u             $ drives 30 fF in a few ns

.ends ring
