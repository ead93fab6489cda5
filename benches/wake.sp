wasvco wake-up at VCT 0.3 V
.include circuits/wasvco.spice
.csparam vdd={vdd}
* Each run ends about one to two clock periods after the last edge that it
* measures, and its length follows VDD, for the clock is slowest at 0.9 V. A
* corner whose clock is slower or faster than its supply suggests sets runscale.
.param runscale=1
.param tstop={runscale*(vdd > 1.25 ? 31u : (vdd > 1.0 ? 32.5u : 35u))}
.csparam tstop={tstop}
.option trtol=0.3 klu
* trtol 0.3 lets the whole macro run (doc/failures.rst, whole macro). VOUT is
* taken over the fourth cycle after the first phase. Ring cycles are counted by
* the post script, qualified cycles only.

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

* WORST POWER-UP STATE OF THE SEQUENCER
* With worst = 1 the run starts from these initial conditions (tran with uic,
* since the whole macro's operating point fails and its transient fallback
* ignores .ic). Each flip-flop's storage nodes lean 0.15 V towards RDY high and
* count 7; with VDDI off that lean leaks away only slowly, so it steers the
* latches as VDDI rises. The EN buffer and the clamps start where EN low holds
* them.
.param worst=0
.csparam worst={worst}
.param lean={0.15*worst}
.ic v(xdut.xseq.xff_rdy.net5)={lean} v(xdut.xseq.xff_rdy.net4)={lean} v(xdut.rdyi)={lean}
.ic v(xdut.xseq.xff_count_0.net5)={lean} v(xdut.xseq.xff_count_0.net4)={lean} v(xdut.xseq.count_0)={lean}
.ic v(xdut.xseq.xff_count_1.net5)={lean} v(xdut.xseq.xff_count_1.net4)={lean} v(xdut.xseq.count_1)={lean}
.ic v(xdut.xseq.xff_count_2.net5)={lean} v(xdut.xseq.xff_count_2.net4)={lean} v(xdut.xseq.count_2)={lean}
.ic v(xdut.enb)={vdd} v(xdut.halt)={vdd} v(xdut.hold)={vdd}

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
let half = vdd/2
save v(xdut.rdyi) v(en) v(xdut.ph1) v(xdut.clki) v(xdut.seqen) v(xdut.vddi) v(vout)
save v(xdut.vbst) v(xdut.vddp) v(xdut.xclk.pumpa) v(xdut.xclk.pumpb) v(xdut.xclk.pwell) v(xdut.xclk.wellt) v(xdut.xdbl.vpre) v(xdut.xdbl.xb1.t)
save v(xdut.xdbl.xb1.w) v(xdut.xdbl.xb3.t) v(xdut.xdbl.xb3.w) v(xdut.xdbl.xb4.t) v(xdut.xdbl.xb4.w)

* Steps of at most 2 ns: with 8 ns the run stopped with "Timestep too small",
* from uic at slow at 6.8 us and from the operating point at tt at 4.2 us
* (doc/failures.rst, whole macro).
* The uic start from the worst state reaches its first phase about 1.5 us later
* at tt, so that run goes on 3 us longer to hold the VOUT window.
if worst > 0
  let tworst = tstop + 3u
  tran 10n $&tworst 0 2n uic
else
  tran 10n $&tstop 0 2n
end
wrdata wake.txt v(xdut.clki) v(xdut.seqen) v(xdut.ph1)
meas tran t_en when v(en)=$&half rise=1
meas tran t_phase when v(xdut.ph1)=$&half rise=1
meas tran t_release when v(xdut.seqen)=$&half rise=1
let t_us = (t_phase - t_en)*1e6

* the ring's rail from the sequencer's release to the end
meas tran vddi_max max v(xdut.vddi) from=$&t_release to=$&tstop
meas tran vddi_min min v(xdut.vddi) from=$&t_release to=$&tstop
let vddi_pp_mv = (vddi_max - vddi_min)*1e3

meas tran t_from when v(xdut.clki)=$&half rise=3 td=$&t_phase
meas tran t_to when v(xdut.clki)=$&half rise=4 td=$&t_phase
meas tran vout_v avg v(vout) from=$&t_from to=$&t_to
* JUNCTION FORWARD BIAS
* For a PMOS a source or drain above its n-well, for an NMOS a p-well above
* its source or drain: the booster's transfer and refresh pairs, XFF, and XPC
* in each bootstrapped gate.
let fwd = v(xdut.xclk.pumpa) - v(xdut.xclk.wellt)
let next = v(xdut.xclk.pumpb) - v(xdut.xclk.wellt)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.vbst) - v(xdut.xclk.wellt)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xclk.pwell) - v(xdut.xclk.pumpa)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xclk.pwell) - v(xdut.xclk.pumpb)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xclk.pwell) - v(xdut.vddp)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.vpre) - v(xdut.vbst)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.xb1.t) - v(xdut.xdbl.xb1.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.vbst) - v(xdut.xdbl.xb1.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.xb3.t) - v(xdut.xdbl.xb3.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.vbst) - v(xdut.xdbl.xb3.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.xb4.t) - v(xdut.xdbl.xb4.w)
let fwd = (fwd + next + abs(fwd - next))/2
let next = v(xdut.xdbl.vpre) - v(xdut.xdbl.xb4.w)
let fwd = (fwd + next + abs(fwd - next))/2
meas tran junction_v max fwd

print t_us
print vddi_pp_mv
print vout_v
print junction_v
.endc
.end
