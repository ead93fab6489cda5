wasvco wake-up at VCT 0.3 V
.include circuits/wasvco.spice
.csparam vdd={vdd}
.option trtol=0.3
* trtol 0.3 and steps of at most 2 ns let the whole macro run (doc/failures.rst,
* whole macro). VOUT is taken over the sixth cycle after the first phase.

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 0.3
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 1u 0 1.01u {vdd})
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

.control
set num_threads=1
let half = vdd/2
save v(xdut.rdyi) v(en) v(xdut.ph1) v(xdut.clki) v(vout)

* run length by supply: the clock is slowest at 0.9 V; each run ends about one to two
* clock periods after the last edge that it measures at its corner
let tstop = 42e-6
if vdd > 1.0
  let tstop = 29e-6
end
if vdd > 1.25
  let tstop = 22.5e-6
end
tran 10n $&tstop 0 2n
meas tran t_en when v(en)=$&half rise=1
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
meas tran t_from when v(xdut.clki)=$&half rise=5 td=$&t_phase
meas tran t_to when v(xdut.clki)=$&half rise=6 td=$&t_phase
meas tran vout_v avg v(vout) from=$&t_from to=$&t_to
meas tran rdy_initial find v(xdut.rdyi) at=0
let rdy_start = rdy_initial/vdd
print t_us
print cycles
print vout_v
print rdy_start
.endc
.end
