wasvco frequency against VCT in eight steps, core with the clock generator as load
.include circuits/core.spice
.include circuits/rails.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 keeps Newton from running away at the ring's edges, with steps of at
* most 8 ns (doc/failures.rst, whole macro). Each step is measured from 2 us
* after it, over about three periods of the slowest corner's clock (2.6 us / VCT
* in V). The first step waits for the ring to start at slow and holds four
* periods of the fast corner, whose drawn core is the slowest at 0.3 V.

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.3 18u 0.3 18.1u 0.4 27u 0.4 27.1u 0.5 34.2u 0.5 34.3u 0.6 40.5u 0.6 40.6u 0.7
+ 46.2u 0.7 46.3u 0.8 51.5u 0.8 51.6u 0.9 56.4u 0.9 56.5u 1.0 61u 1.0)
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 1u 0 1.01u {vdd})
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* CORE WITH THE CLOCK GENERATOR AS LOAD
XCORE vct vref en clk clki run halt eni enb vdda vddi vdd 0 core
XRAIL enb halt vdda vddi vddp vdd 0 rails
XCLK clki 0 halt vbst ph1 ph2 ph1h ph2h vddp 0 clkgen
CCLK clk 0 100f
CP1 ph1h 0 200f
CP2 ph2h 0 200f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(vct)
tran 10n 61u 0 8n
wrdata linearity.txt v(clk) v(vct)
.endc
.end
