wasvco ring start-up after EN at VCT 0.3 V
.include circuits/core.spice
.include circuits/rails.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 keeps Newton from running away at the ring's edges, with steps of at
* most 8 ns (doc/failures.rst, whole macro).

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

* CORE WITH THE CLOCK GENERATOR AS LOAD
XCORE vct vref en clk clki run halt eni enb vdda vddi vdd 0 core
XRAIL enb halt vdda vddi vddp vdd 0 rails
XCLK clki 0 halt vbst ph1 ph2 ph1h ph2h vddp 0 clkgen
CCLK clk 0 100f
CP1 ph1h 0 200f
CP2 ph2h 0 200f

.control
set num_threads=1
let half = vdd/2
let high = 0.9*vdd
save v(en) v(clki) v(run) v(vddi)
* A start up to 12 us after EN is still measured.
tran 5n 14u 0 8n
meas tran t_en when v(en)=$&half rise=1
meas tran t_run when v(run)=$&half rise=1
meas tran t_ring when v(clki)=$&high rise=1
let t_us = (t_ring - t_en)*1e6
let run_us = (t_run - t_en)*1e6
print t_us
print run_us
.endc
.end
