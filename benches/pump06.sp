wasvco doubler output and supply power at VCT 0.6 V, 2 uA
.include circuits/wasvco.spice
.csparam vdd={vdd}
* Each run ends about one to two clock periods after the last edge that it
* measures, and its length follows VDD, for the clock is slowest at 0.9 V. A
* corner whose clock is slower or faster than its supply suggests sets runscale.
.param runscale=1
.param tstop={runscale*(vdd > 1.25 ? 24.5u : (vdd > 1.0 ? 26.5u : 29u))}
.csparam tstop={tstop}
.option trtol=0.3 klu
* trtol 0.3 lets the whole macro run, with steps of at most 8 ns
* (doc/failures.rst, whole macro). VOUT and the supply are taken over cycles 8
* to 10 after the first doubler phase. VOUT is still rising there (its minimum
* sits at the start of the window, and its mean over cycles 4 to 8 was up to
* 60 mV lower at slow), so the minimum reads low, on the safe side of the limit.

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 0.6
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 0.5u 0 0.51u {vdd})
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
save v(vout) v(vct) v(clk) v(xdut.ph1) i(VDD) i(VSRC)

tran 10n $&tstop 0 8n
meas tran t_phase when v(xdut.ph1)=$&half rise=1
meas tran t_from when v(clk)=$&half rise=8 td=$&t_phase
meas tran t_to when v(clk)=$&half rise=10 td=$&t_phase
meas tran t_prior when v(clk)=$&half rise=4 td=$&t_phase
meas tran vout_prior_v avg v(vout) from=$&t_prior to=$&t_from
meas tran vout_v min v(vout) from=$&t_from to=$&t_to
meas tran vout_mean_v avg v(vout) from=$&t_from to=$&t_to
meas tran idd avg i(VDD) from=$&t_from to=$&t_to
meas tran isrc avg i(VSRC) from=$&t_from to=$&t_to
meas tran vct_v avg v(vct) from=$&t_from to=$&t_to
let p_uw = -idd*vdd*1e6
let iin_ua = -isrc*1e6
let eff_pct = 100*vout_mean_v*2e-6/(vct_v*(-isrc))
let f_mhz = 2/(t_to - t_from)/1e6
let t_phase_us = t_phase*1e6
print vout_v
print vout_mean_v
print vout_prior_v
print p_uw
print iin_ua
print eff_pct
print f_mhz
print t_phase_us
.endc
.end
