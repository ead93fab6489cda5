.subckt stopcmp VCT VREF PBIAS BIASOK RUN VDDA VSS

* INPUT STAGE
XMT TAIL PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=1u m=3  $ three reference units, about 10 nA
XMA DA VCT TAIL VDDA sg13_lv_pmos w=2u l=4u            $ 8 um2 pair, offset sigma about 1 mV
XMB OUT VREF TAIL VDDA sg13_lv_pmos w=2u l=4u          $ 8 um2 pair, offset sigma about 1 mV
XMLA DA DA VSS VSS sg13_lv_nmos w=0.5u l=16u           $ 8 um2 mirror, narrow and long to keep VGS clear of leakage at fast
XMLB OUT DA VSS VSS sg13_lv_nmos w=0.5u l=16u          $ 8 um2 mirror, matches XMLA

* HYSTERESIS
* About a sixth of the tail goes to the side that holds the present decision, so the trip sits about 12 mV beyond VREF.
XMHA HA PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=2.2u     $ about 0.45 unit
XMHB HB PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=2.2u     $ about 0.45 unit
XMSA DA GO HA VDDA sg13_lv_pmos w=0.3u l=0.5u          $ feeds DA while halted
XMSB OUT GOB HB VDDA sg13_lv_pmos w=0.3u l=0.5u        $ feeds OUT while running

* GAIN STAGE
* STOP and OUT slew on nA and carry about 8 and 10 fF of wiring in the drawn core, so STOP has two
* pull-up units and XMCN half the length, which also halves its gate load on OUT.
XMCN STOP OUT SINK VSS sg13_lv_nmos w=0.3u l=4u        $ twice the W/L for two units keeps the diode's current density, so OUT trips where its VDS matches the diode's
XMCP STOP PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=1u     $ one unit, drawn only while running
XMCP2 STOP PBIAS VDDA VDDA sg13_lv_pmos w=0.5u l=1u    $ second unit, so STOP's wiring charges at 6.6 nA

* POWER-UP IN THE HALTED STATE
* Until BIASOK, XMPU holds STOP at VDDA and XMFT opens XMCN's source, so GO
* stays low and RUN rises only once VCT is above the restart threshold. BIASOK
* can come 0.06 us after EN, but DA carries the mirror's 16 um2 of gate and,
* charging from 0, lets OUT run high for 0.15 us at fast and 3 us at slow. So
* XMPD lifts DA as VDDA steps up, until XMPK has charged KICK, and the first
* stage then settles from the halted side.
XMPU STOP BIASOK VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u  $ hv, leaks little into STOP at fast
XMFT SINK BIASOK VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ LV, so BIASOK's 0.9 V at slow turns it fully on
XCK KICK VSS cap_cmim w=3.7u l=3.7u                    $ 20 fF, holds KICK low as VDDA steps
XMPK KICK VSS VDDA VDDA sg13_lv_pmos w=0.3u l=10u      $ ends the lift about 20 ns after the step at fast, 50 ns at slow
XMPD DA KICK VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u      $ hv, off and leaking pA into DA once KICK is at VDDA

* OUTPUT LOGIC
XI1P GO STOP VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u      $ hv inverter, leaks little at fast
XI1N GO STOP VSS VSS sg13_hv_nmos w=0.3u l=0.5u        $ hv inverter, leaks little at fast
XI2P GOB GO VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u       $ hv inverter, leaks little at fast
XI2N GOB GO VSS VSS sg13_hv_nmos w=0.3u l=0.5u         $ hv inverter, leaks little at fast
XNAP1 RUNB GO VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u     $ NAND of GO and BIASOK
XNAP2 RUNB BIASOK VDDA VDDA sg13_hv_pmos w=0.3u l=0.5u $ NAND of GO and BIASOK
XNAN1 RUNB GO NAND VSS sg13_hv_nmos w=0.6u l=0.5u      $ stacked pair sized for the VDDA 0.9 V corner
XNAN2 NAND BIASOK VSS VSS sg13_hv_nmos w=0.6u l=0.5u   $ stacked pair sized for the VDDA 0.9 V corner
XI3P RUN RUNB VDDA VDDA sg13_hv_pmos w=1u l=0.5u       $ drives about 15 fF of RUN loads
XI3N RUN RUNB VSS VSS sg13_hv_nmos w=0.5u l=0.5u       $ pulls RUN low whenever BIASOK is low

.ends stopcmp
