.subckt rails ENB HALT VDDA VDDI VDDP VDD VSS

* VDDA HEADER, ON WITH EN
XHA VDDA ENB VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4          $ 20 um hv, under 1 nA off at fast, 10 mV drop at 2 uA
XCA VDDA VSS cap_cmim w=20u l=20u                             $ 0.6 pF local decoupling

* VDDI AND VDDP HEADERS, ON WITH EN AND RUN
* Both hang off VDD, each through its own header. With the clock generator on
* VDDI, the booster filling VBST pulled the ring's rail from 1.20 to 0.88 V and
* the ring gave runt cycles that the sequencer counted.
XHI VDDI HALT VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4         $ 20 um hv, ring, V-to-I converter and sequencer
XCI VDDI VSS cap_cmim w=100u l=100u                           $ 14.6 pF, the ring's rail within 50 mV at every edge
XHP VDDP HALT VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4         $ 20 um hv, clock generator, booster and S4 comparator
XCP VDDP VSS cap_cmim w=100u l=100u                           $ 14.6 pF against the booster's plate edges

.ends rails
