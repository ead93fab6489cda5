wasvco drawn core alone, frequency at VCT 0.5 V
.include circuits/core.spice
.include circuits/rails.spice
.csparam vdd={vdd}
.option trtol=0.3 klu
* trtol 0.3 and steps of at most 8 ns keep Newton from running away at the
* ring's edges (doc/failures.rst, whole macro). KLU is used because the
* extracted coupling capacitors fill in the sparse matrix: without it, 136 of
* 155 s of a 4 us run went into factoring.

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

* CORE AND RAILS
XRAIL enb halt vdda vddi vddp vdd 0 rails
XCORE vct vref en clk clki run halt eni enb vdda vddi vdd 0 core

* LOADS
* CLKI drives the clock generator's input inverter, CLK a 100 fF pin.
XPIN0 clkb clki vddp vddp sg13_lv_pmos w=0.3u l=0.13u
XNIN0 clkb clki 0 0 sg13_lv_nmos w=0.15u l=0.13u
CCLK clk 0 100f

.control
set num_threads=1
let half = vdd/2
save v(clk) v(run)
* On the drawn core RUN rises under 1 us after EN at tt and fast and 5 to 9 us
* after it at slow (START charges from under one reference unit), so the four
* timed cycles start 3 us after RUN rises. At 0.5 MHz they end 11 us after
* RUN, by 21 us at slow.
tran 10n 26u 0 8n
meas tran trun when v(run)=$&half rise=1
let run_us = (trun - 1u) * 1e6
print run_us
let tstart = trun + 3u
meas tran tcycles trig v(clk) val=$&half td=$&tstart rise=1 targ v(clk) val=$&half td=$&tstart rise=5
let f_mhz = 4/tcycles/1e6
print f_mhz
.endc
.end
