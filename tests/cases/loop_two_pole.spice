* Stand-in for vtoi with a known loop gain, for the loop bench's own test.
* XMIB senses VR through RL || CL, inverts by 1000 behind a pole at 10 kHz and
* drives VR back through RO, so T = 1000 RL/(RL+RO) / ((1 + s R1 C1)(1 + s/w2))
* with w2 = (RL+RO)/(RO RL CL).
.subckt vtoi VCT IRING PBIAS BIASOK VDDA VDDI VSS
XMIB OUT VR VSS amplifier
RO OUT VR 10k
RVCT VCT VSS 1Meg
.ends vtoi

.subckt amplifier out in ref
RL in ref 100k
CL in ref 1p
E1 n1 ref in ref -1000
R1 n1 n2 1k
C1 n2 ref 15.9n
E2 out ref n2 ref 1
.ends amplifier

* the bench's ring load
.subckt sg13_lv_nmos d g s b w=1u l=1u
R1 d s 1Meg
.ends sg13_lv_nmos
