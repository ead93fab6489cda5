wasvco wake-up at VCT 0.3 V with VDD rising while EN is high
.include circuits/wasvco.spice
.csparam vsupply={vdd}
.option trtol=0.1 klu
* trtol and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). With trtol 0.3 the slow run stopped with 'Timestep too small'
* at 14.6 us, as VDD rose; with 0.1 it ran. Ring cycles are counted by the post
* script, qualified cycles only.

* SUPPLY AND INPUTS
VDD vdd 0 pwl(0 0 2u 0 12u {vdd})
VSRC src 0 0.3
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 2u 0 12u {vdd})
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* WORST POWER-UP STATE OF THE SEQUENCER
* With worst = 1 the run starts from these initial conditions (tran with uic), as
* the wake deck does: each flip-flop's storage nodes lean 0.15 V towards RDY high
* and count 7 while VDD is still off. VCT starts charged, as the operating point
* leaves it.
.param worst=0
.csparam worst={worst}
.param lean={0.15*worst}
.ic v(xdut.xseq.xff_rdy.net5)={lean} v(xdut.xseq.xff_rdy.net4)={lean} v(xdut.rdyi)={lean}
.ic v(xdut.xseq.xff_count_0.net5)={lean} v(xdut.xseq.xff_count_0.net4)={lean} v(xdut.xseq.count_0)={lean}
.ic v(xdut.xseq.xff_count_1.net5)={lean} v(xdut.xseq.xff_count_1.net4)={lean} v(xdut.xseq.count_1)={lean}
.ic v(xdut.xseq.xff_count_2.net5)={lean} v(xdut.xseq.xff_count_2.net4)={lean} v(xdut.xseq.count_2)={lean}
.ic v(vct)=0.3

* MACRO AND LOADS
XDUT vct vref en vout clk rdy vdd 0 wasvco
BLOAD vout 0 i=1u*(1+tanh((v(vout)-0.15)/0.03))
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* v(vdd) is saved, so the supply's value goes by the name vsupply
let half = vsupply/2
save v(xdut.rdyi) v(vdd) v(en) v(xdut.ph1) v(xdut.clki) v(xdut.seqen)
if worst > 0
  tran 10n 54u 0 2n uic
else
  tran 10n 54u 0 2n
end
wrdata wakevdd.txt v(xdut.clki) v(xdut.seqen) v(xdut.ph1)
let high = 0.9*vsupply
meas tran t_en when v(vdd)=$&high rise=1
meas tran t_phase when v(xdut.ph1)=$&half rise=1
let t_us = (t_phase - t_en)*1e6
print t_us
.endc
.end
