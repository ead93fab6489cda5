vtoi V-to-I loop margin
* SUPPLIES
VDDA vdda 0 {vdd}
VDDI vddi 0 {vdd}

* VCT SOURCE
VSRC vsrc 0 dc 0.3 ac 1
RSRC vsrc vct 1k
CRES vct 0 1n

* DUT AND RING INPUT
XVTOI vct iring pbias biasok vdda vddi 0 vtoi
XLOAD iring iring 0 0 sg13_lv_nmos w=2u l=2u

* The loop closes at unity, so VR/VDIV = T/(1+T) and the loop gain is T = H/(1-H).
.control
set num_threads=1
save xvtoi.vdiv xvtoi.vr
let pm = vector(3)
let fu = vector(3)
let vsweep = vector(3)
let vsweep[0] = 0.3
let vsweep[1] = 0.6
let vsweep[2] = 1.0
let k = 0
while k < 3
  let vnow = vsweep[k]
  alter vsrc dc = $&vnow
  ac dec 40 1k 100Meg
  let h = v(xvtoi.vr)/v(xvtoi.vdiv)
  let gain = h/(1-h)
  let gain_db = db(gain)
  let gain_ph = 180/pi*cph(gain)
  meas ac f_unity when gain_db=0
  meas ac ph_unity find gain_ph when gain_db=0
  let pm[k] = 180 + ph_unity
  let fu[k] = f_unity
  let k = k + 1
end
let pm03_deg = pm[0]
let pm06_deg = pm[1]
let pm10_deg = pm[2]
let fu03_mhz = fu[0]/1e6
let fu06_mhz = fu[1]/1e6
let fu10_mhz = fu[2]/1e6
let pm_deg = vecmin(pm)
echo "pm03_deg = $&pm03_deg"
echo "pm06_deg = $&pm06_deg"
echo "pm10_deg = $&pm10_deg"
echo "fu03_mhz = $&fu03_mhz"
echo "fu06_mhz = $&fu06_mhz"
echo "fu10_mhz = $&fu10_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
