wasvco wake-up at VCT 0.3 V with VDD rising while EN is high
.include circuits/wasvco.spice
.csparam vdd={vdd}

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

* MACRO AND LOADS
XDUT vct vref en vout clk rdy vdd 0 wasvco
BLOAD vout 0 i=1u*(1+tanh((v(vout)-0.15)/0.03))
CLOAD vout 0 5p
CCLK clk 0 100f
CRDY rdy 0 100f

* worst sequencer state at the start: RDY high, count 7, on a charged VDDI
.ic v(xdut.vddi)={vdd}
.ic v(xdut.xseq.xff_rdy.net5)={vdd} v(xdut.xseq.xff_rdy.net2)=0 v(xdut.xseq.xff_rdy.net1)=0
.ic v(xdut.xseq.xff_count_0.net5)={vdd} v(xdut.xseq.xff_count_0.net2)=0 v(xdut.xseq.xff_count_0.net1)=0
.ic v(xdut.xseq.xff_count_1.net5)={vdd} v(xdut.xseq.xff_count_1.net2)=0 v(xdut.xseq.xff_count_1.net1)=0
.ic v(xdut.xseq.xff_count_2.net5)={vdd} v(xdut.xseq.xff_count_2.net2)=0 v(xdut.xseq.xff_count_2.net1)=0

.control
set num_threads=1
let half = vdd/2
save v(xdut.rdyi) v(vdd) v(en) v(xdut.ph1) v(xdut.clki) v(vout)
tran 10n 90u
let high = 0.9*vdd
meas tran t_en when v(vdd)=$&high rise=1
meas tran t_phase when v(xdut.ph1)=$&half rise=1
let t_us = (t_phase - t_en)*1e6

* ring cycles ahead of the first phase
let cycles = 0
let edge = 1
while edge < 40
  meas tran t_edge when v(xdut.clki)=$&half rise=$&edge
  if t_edge >= t_phase
    break
  end
  let cycles = edge
  let edge = edge + 1
end
meas tran vout_v avg v(vout) from=80u to=90u
meas tran rdy_initial find v(xdut.rdyi) at=0
let rdy_start = rdy_initial/vdd
print t_us
print cycles
print vout_v
print rdy_start
.endc
.end
