wasvco doubler output and supply power at VCT 0.6 V, 2 uA
.include circuits/wasvco.spice
.csparam vdd={vdd}

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 0.6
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
save v(vout) v(vct) i(VDD) i(VSRC)
tran 10n 120u
meas tran vout_v min v(vout) from=100u to=120u
meas tran vout_mean_v avg v(vout) from=100u to=120u
meas tran idd avg i(VDD) from=100u to=120u
meas tran isrc avg i(VSRC) from=100u to=120u
meas tran vct_v avg v(vct) from=100u to=120u
let p_uw = -idd*vdd*1e6
let iin_ua = -isrc*1e6
let eff_pct = 100*vout_mean_v*2e-6/(vct_v*(-isrc))
print vout_v
print vout_mean_v
print p_uw
print iin_ua
print eff_pct
.endc
.end
