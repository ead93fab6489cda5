wasvco core frequency at VCT 0.5, 1.0 and 0.3 V, one lot sample
.include circuits/core.spice
.include circuits/rails.spice
.csparam vdd={vdd}
.csparam points={points}
.option trtol=0.3
* trtol 0.3 keeps Newton from running away at the ring's edges (doc/failures.rst, whole macro).

* SUPPLY AND INPUTS
* Each VCT step overdrives the source just long enough to charge the 1 nF
* reservoir through 1 kohm to the new value, so the run need not wait five time
* constants for the pin to settle.
VDD vdd 0 {vdd}
VSRC src 0 pwl(0 0.5 14.5u 0.5 14.51u 1.5 15.203u 1.5 15.213u 1.0 19u 1.0 19.01u 0 20.214u 0
+ 20.224u 0.3)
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
save v(clk) v(vct)

* The ring starts about 3 us after EN, and IRING takes until about 8 us at slow
* to settle within 1% while the reference settles. Each window holds two cycles
* of a sample 40% under the slow corner's frequency (0.98 MHz at 0.5 V). The
* mismatch-free run measures 0.5 V alone, and its 13 us hold the window down to
* 0.75 MHz.
let tstop = 30e-6
if points < 2
  let tstop = 13e-6
end
tran 10n $&tstop

meas tran t05a when v(clk)=$&half rise=1 td=9u
meas tran t05b when v(clk)=$&half rise=3 td=9u
meas tran vct05_v avg v(vct) from=$&t05a to=$&t05b
let f05_mhz = 2/(t05b - t05a)/1e6
print f05_mhz
print vct05_v

if points > 1
  meas tran t10a when v(clk)=$&half rise=1 td=16u
  meas tran t10b when v(clk)=$&half rise=3 td=16u
  meas tran vct10_v avg v(vct) from=$&t10a to=$&t10b
  meas tran t03a when v(clk)=$&half rise=1 td=21u
  meas tran t03b when v(clk)=$&half rise=3 td=21u
  meas tran vct03_v avg v(vct) from=$&t03a to=$&t03b
  let f10_mhz = 2/(t10b - t10a)/1e6
  let f03_mhz = 2/(t03b - t03a)/1e6
  print f10_mhz
  print vct10_v
  print f03_mhz
  print vct03_v
end
.endc
.end
