wasvco core frequency at VCT 0.5 V, one lot sample
.include circuits/core.spice
.include circuits/rails.spice
.csparam vdd={vdd}
.option trtol=0.3
* trtol 0.3 keeps Newton from running away at the ring's edges (doc/failures.rst, whole macro).

* SUPPLY AND INPUTS
VDD vdd 0 {vdd}
VSRC src 0 0.5
RSRC src vct 1k
CRES vct 0 1n
VEN enx 0 pwl(0 0 1u 0 1.01u {vdd})
REN enx en 10k
CEN en 0 20f
VREFX refx 0 0.225
RREF refx vref 100k
CREF vref 0 1p

* CORE
XCORE vct vref en clk clki run halt eni enb vdda vddi vdd 0 core
XRAIL enb halt vdda vddi vddp vdd 0 rails
CCLK clk 0 100f
CLOAD clki 0 30f

.control
set num_threads=1
let half = vdd/2
save v(clk)
* The ring starts 3 to 6 us after EN with one long cycle and one short one, so
* the third and fourth cycles are timed. A sample 40% under the slow corner's
* 0.686 MHz (2.43 us a cycle) gives its fifth edge before 17 us, inside the 21 us run.
tran 10n 21u
meas tran tcycles trig v(clk) val=$&half rise=3 targ v(clk) val=$&half rise=5
let f_mhz = 2/tcycles/1e6
print f_mhz
.endc
.end
