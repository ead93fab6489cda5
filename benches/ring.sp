ring oscillator block bench
.option trtol=0.3
* trtol 0.3 and steps of at most 2 ns keep Newton from running away at the
* ring's edges (doc/failures.rst, whole macro).

* SUPPLIES
Vdd03 vdd03 0 {vdd}
Vdd05 vdd05 0 {vdd}
Vdd10 vdd10 0 {vdd}
Vddst vddst 0 {vdd}
Vddup vddup 0 pwl(0 0 2u 0 2.5u {vdd})

* RUN, LATE AND WITH VDDI
Vrun run 0 pwl(0 0 2u 0 2.05u {vdd})
Vrunup runup 0 pwl(0 0 2u 0 2.5u {vdd})

* IRING AT VCT 0.3, 0.5 AND 1.0 V
I03 0 iring03 70.6n
I05 0 iring05 118n
I10 0 iring10 235n

* IRING STARTS WITH RUN FOR THE START-UP RUNS
Ist 0 iringst pwl(0 0 2u 0 2.2u 70.6n)
Iup 0 iringup pwl(0 0 2u 0 2.5u 70.6n)

X03 iring03 run clk03 vdd03 0 ring
X05 iring05 run clk05 vdd05 0 ring
X10 iring10 run clk10 vdd10 0 ring
Xst iringst run clkst vddst 0 ring
Xup iringup runup clkup vddup 0 ring
XC03 clk03 0 cparasitic c=30f
XC05 clk05 0 cparasitic c=30f
XC10 clk10 0 cparasitic c=30f
XCst clkst 0 cparasitic c=30f
XCup clkup 0 cparasitic c=30f

.save v(vdd03) v(clk03) v(clk05) v(clk10) v(clkst) v(clkup) i(Vdd03) i(Vdd05) i(Vdd10)

.control
set num_threads=1
tran 5n 32u 0 2n

* FREQUENCY OVER TEN PERIODS
let half = v(vdd03)/2
let c03 = v(clk03) - half
let c05 = v(clk05) - half
let c10 = v(clk10) - half
let cst = v(clkst) - half
let cup = v(clkup) - half
meas tran t03a when c03=0 rise=3
meas tran t03b when c03=0 rise=13
meas tran t05a when c05=0 rise=3
meas tran t05b when c05=0 rise=13
meas tran t10a when c10=0 rise=3
meas tran t10b when c10=0 rise=13
let f03_mhz = 10/(t03b - t03a)/1e6
let f05_mhz = 10/(t05b - t05a)/1e6
let f10_mhz = 10/(t10b - t10a)/1e6

* LINEARITY OF F/IRING
let k03 = f03_mhz/70.6
let k05 = f05_mhz/118
let k10 = f10_mhz/235
let kmean = (k03 + k05 + k10)/3
let d03 = abs(k03/kmean - 1)
let d05 = abs(k05/kmean - 1)
let d10 = abs(k10/kmean - 1)
let d0305 = (d03 + d05 + abs(d03 - d05))/2
let dev_pct = 50*(d0305 + d10 + abs(d0305 - d10))

* START-UP, TO THE END OF THE FIRST FULL CLK PERIOD
meas tran tst when cst=0 rise=2
meas tran tup when cup=0 rise=2
let start_us = (tst - 2u)/1e-6
let start_vddi_us = (tup - 2u)/1e-6

* VDDI CURRENT OVER WHOLE PERIODS AND HALTED
meas tran i03 avg i(Vdd03) from=t03a to=t03b
meas tran i05 avg i(Vdd05) from=t05a to=t05b
meas tran i10 avg i(Vdd10) from=t10a to=t10b
meas tran ihalt avg i(Vdd03) from=1u to=1.95u
let idd03_ua = -i03/1e-6
let idd05_ua = -i05/1e-6
let idd10_ua = -i10/1e-6
let idd_halt_na = -ihalt/1e-9

print f03_mhz f05_mhz f10_mhz dev_pct start_us start_vddi_us idd03_ua idd05_ua idd10_ua idd_halt_na
.endc
.end
