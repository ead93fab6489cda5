vtoi V-to-I loop gain at a break between VR and the gate of XMIB
* SUPPLIES
VDDA vdda 0 {vdd}
VDDI vddi 0 {vdd}

* VCT SOURCE
VSRC vsrc 0 dc 0.3
RSRC vsrc vct 1k
CRES vct 0 1n

* DUT AND RING INPUT
* vtoi_open is vtoi with XMIB's gate on its own port (load) and VR brought out
* (driver). VINJ sets load - driver for the voltage injection, and IINJ drives a
* unit current into the driver side for the current injection. Both sides keep
* their closed-loop loads, so no bias or impedance moves at the break.
XVTOI vct iring pbias biasok vdda vddi 0 driver load vtoi_open
XLOAD iring iring 0 0 sg13_lv_nmos w=2u l=2u
VINJ load driver dc 0 ac 0
IINJ 0 driver dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
foreach vct 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
  alter vsrc dc = $vct

  * voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1k 100Meg
  wrdata loop_v_$vct v(load) v(driver)

  * current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1k 100Meg
  wrdata loop_i_$vct i(vinj)
  echo "loop point $vct"
end
.endc
.end
