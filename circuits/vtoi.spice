.subckt vtoi VCT IRING PBIAS BIASOK VDDA VDDI VSS

* REFERENCE CORE
* Unit device sg13_lv_pmos w=0.5u l=1u with its source on VDDA sources 3.3 nA at tt from PBIAS.
XMP1 PBIAS PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=1u   $ unit diode, 3.3 nA in weak inversion
XMP2 NBIAS PBIAS RS VDDA sg13_lv_pmos w=4u l=1u       $ eight units at one unit of current, so RS sits UT ln 8 below VDDA
XRREF VDDA RS VDDA rhigh w=0.5u l=270u b=19         $ 16 Mohm carries XMP2 and XMSB; drawn over an n-well on VDDA so RS follows VDDA steps
XMN1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u     $ 4 um2 mirror, offset sigma 2.8 mV; narrow and long stays saturated at fast
XMN2 PBIAS NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u       $ matches XMN1

* START-UP
* XMSB runs from RS, so it outweighs XMSA one and a half to one until the drop
* across RREF passes UT ln 1.5. With one unit in XMSA, START crawled up at about
* 35 mV/us through its wiring once the reference had settled, and RUN came
* 8.6 us after EN at slow on the extracted core.
XCST START VSS cap_cmim w=2u l=2u                     $ holds START low while VDDA rises
XMSA START PBIAS VDDA VDDA sg13_lv_pmos w=1u l=1u     $ two units, START climbs at slow once the reference has settled
XMSB SENSE PBIAS RS VDDA sg13_lv_pmos w=1.5u l=1u     $ three units from RS, under half a unit when running
XMSD SENSE SENSE VSS VSS sg13_lv_nmos w=0.5u l=4u     $ 2 um2 mirror, 12% sigma against the 3:1 margin
XMSM START SENSE VSS VSS sg13_lv_nmos w=0.5u l=4u     $ copies XMSB onto START
XMST NBIAS START VDDA VDDA sg13_hv_pmos w=0.3u l=4u   $ injects while START is low, long to limit the overshoot
* XCPB holds PBIAS low as VDDA rises, so the reference starts at once. Left to
* rise with VDDA, PBIAS kept every unit off, START settled near 0.3 V and BIASOK
* came 11 us late at slow.
XCPB PBIAS VSS cap_cmim w=2.6u l=2.6u                  $ 10 fF

* BIASOK
* DELAY charges from two units once START is high and is cleared at once when START falls.
XI1P STARTB START VDDA VDDA sg13_lv_pmos w=0.3u l=1u  $ LV so the chain follows a low VDDA, long for leakage
XI1N STARTB START VSS VSS sg13_hv_nmos w=0.3u l=0.5u  $ hv, low leakage at fast
XMDP DELAY PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=1u m=2 $ two units, about 1 us into the gate load
XMDN DELAY STARTB VSS VSS sg13_hv_nmos w=0.3u l=0.5u  $ clears DELAY
XMDC VSS DELAY VSS VSS sg13_hv_nmos w=1u l=1u         $ gate cap, holds BIASOK until the core settles
XI2P DELAYB DELAY VDDA VDDA sg13_lv_pmos w=0.3u l=1u  $ long for leakage
XI2N DELAYB DELAY VSS VSS sg13_hv_nmos w=0.3u l=0.5u  $ hv, low leakage at fast
XI3P BIASOK DELAYB VDDA VDDA sg13_lv_pmos w=0.6u l=1u $ drives the BIASOK route
XI3N BIASOK DELAYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ LV, holds BIASOK low from a low VDDA

* DIVIDER
* Five equal 2 Mohm segments keep the ratio free of end effects.
XRD1 VCT D1 VSS rhigh w=0.5u l=123u b=4              $ 2 Mohm unit segment
XRD2 D1 D2 VSS rhigh w=0.5u l=123u b=4               $ 2 Mohm unit segment
XRD3 D2 D3 VSS rhigh w=0.5u l=123u b=4               $ 2 Mohm unit segment
XRD4 D3 VDIV VSS rhigh w=0.5u l=123u b=4             $ 2 Mohm unit segment
XRD5 VDIV FOOT VSS rhigh w=0.5u l=123u b=4           $ 2 Mohm unit segment
XMSW FOOT VDDI VSS VSS sg13_hv_nmos w=1u l=0.45u     $ opens with VDDI, hv so the halted divider leaks nothing

* OTA BIAS ON VDDI
XMBN PBI NBIAS VSS VSS sg13_lv_nmos w=0.5u l=8u       $ one-unit copy of XMN1
XMBP PBI PBI VDDI VDDI sg13_lv_pmos w=0.5u l=1u        $ local unit diode, keeps VDDI steps off PBIAS
* XCPBI holds PBI low as VDDI rises, so the tail starts fully on and the diode
* settles it. Left to rise with VDDI, PBI waited on the 3.3 nA of XMBN, and the
* starved tail let VR overshoot VDIV by 80% at slow while the ring started.
XCPBI PBI VSS cap_cmim w=4.5u l=4.5u                   $ 30 fF, twice the tail's gate load

* OTA
XMT TAIL PBI VDDI VDDI sg13_lv_pmos w=0.5u l=1u m=10   $ 33 nA tail
XMIA OTAD VDIV TAIL VDDI sg13_lv_pmos w=2u l=4u      $ 8 um2 pair, offset sigma about 1 mV
XMIB OTAO VR TAIL VDDI sg13_lv_pmos w=2u l=4u        $ 8 um2 pair, offset sigma about 1 mV
XMLA OTAD OTAD VSS VSS sg13_lv_nmos w=0.6u l=28u    $ 16.8 um2, offset sigma about 1.4 mV; long, so VGS is 0.2 V at fast, 40 times its leakage
XMLB OTAO OTAD VSS VSS sg13_lv_nmos w=0.6u l=28u    $ matches XMLA

* FOLLOWER AND RSET
XMF FD OTAO VR VSS sg13_lv_nmos w=2u l=2u            $ weak inversion up to 270 nA, gate below the pair sources
* RSET is rppd, which spreads 1.21 times from the slow to the fast corner
* against 1.94 times for rhigh (process and -2300 ppm/K). With rhigh, f(0.5 V)
* fell outside its window at the crossings.
XRSET VR VSS VSS rppd w=0.5u l=100u b=15             $ 828 kohm at tt, 906 at slow, 750 at fast

* IRING MIRROR
XMMD FD FD VDDI VDDI sg13_lv_pmos w=4u l=8u          $ 32 um2 diode, ratio error under 1%
XMMO IRING FD VDDI VDDI sg13_lv_pmos w=4u l=8u       $ 1:1 copy to the ring

.ends vtoi
