.subckt doubler VCT VOUT VBST PH1 PH2 PH1H PH2H HOLD HALT VDDP VSS

* FLYING AND OUTPUT CAPACITORS
XCF CT CB cap_cmim w=129u l=129u                       $ 25 pF, output resistance 1/(f CF) near 90 kohm at VCT 0.3 V, fast
XCO VOUT VSS cap_cmim w=129u l=129u                    $ 25 pF, ripple under 40 mV at 2 uA
XWCT CT VSS cparasitic c=10f                           $ wiring to the flying capacitor
XWCB CB VSS cparasitic c=10f                           $ wiring to the flying capacitor

* SWITCHES
XS1 CT G1 VCT VSS sg13_hv_nmos w=10u l=0.6u ng=2       $ 0.65 kohm at slow with 1.4 V of drive
XS2 CB G2 VSS VSS sg13_hv_nmos w=6u l=0.6u ng=2        $ 0.6 kohm at slow, gate at VBST
XS3 CB G3 VCT VSS sg13_hv_nmos w=10u l=0.6u ng=2       $ 0.65 kohm at slow with 1.4 V of drive
XS4 VOUT G4 CT VSS sg13_hv_nmos w=20u l=0.6u ng=4      $ 0.5 kohm at 1 V, 1.1 kohm with VOUT at 2 V

* PHASE INVERTERS ON VBST
XI1P P1B PH1H VBST VBST sg13_hv_pmos w=0.6u l=0.5u     $ small, crowbar on the slow phase edges comes from VBST
XI1N P1B PH1H VSS VSS sg13_hv_nmos w=0.4u l=0.6u       $ small, crowbar on the slow phase edges comes from VBST
XI2P P2B PH2H VBST VBST sg13_hv_pmos w=0.6u l=0.5u     $ small, crowbar on the slow phase edges comes from VBST
XI2N P2B PH2H VSS VSS sg13_hv_nmos w=0.4u l=0.6u       $ small, crowbar on the slow phase edges comes from VBST

* LATE COPIES OF THE PHASES
* A boost's gate driver may be turned on only after the gate clamp has let go,
* and the gate may be clamped only after the driver's pull has stopped, or the
* bootstrap capacitor drains through both. P1 and P2 come one inverter after P1B
* and P2B. S4's clamps wait one more (P2D), because ON4 falls two inverters
* after P2B.
XJ1P P1 P1B VBST VBST sg13_hv_pmos w=0.6u l=0.5u       $ small, drives two series gates
XJ1N P1 P1B VSS VSS sg13_hv_nmos w=0.4u l=0.6u
XJ2P P2 P2B VBST VBST sg13_hv_pmos w=0.6u l=0.5u
XJ2N P2 P2B VSS VSS sg13_hv_nmos w=0.4u l=0.6u
XJ3P P2D P2 VBST VBST sg13_hv_pmos w=1u l=0.5u         $ S4's gate and plate clamps
XJ3N P2D P2 VSS VSS sg13_hv_nmos w=0.6u l=0.6u
XD2P G2 P1B VBST VBST sg13_hv_pmos w=1.5u l=0.5u       $ S2 gate charge from VBST in 5 ns
XD2N G2 P1B VSS VSS sg13_hv_nmos w=1u l=0.6u           $ S2 gate discharge in 5 ns
XH2 G2 HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u           $ hold clamp, leakage only

* S4 START DELAYED UNTIL THE COMPARATOR HAS SETTLED
XAP A P2B VBST VBST sg13_hv_pmos w=0.3u l=2u           $ slow rise, 10 to 30 ns over the corners
XAN A P2B VSS VSS sg13_hv_nmos w=0.5u l=0.6u           $ prompt fall at the end of PH2
XAC A VSS cap_cmim w=7u l=7u                           $ 74 fF delay load
XQP AB A VBST VBST sg13_hv_pmos w=0.6u l=0.5u          $ squares the delayed edge
XQN AB A VSS VSS sg13_hv_nmos w=0.4u l=0.6u            $ squares the delayed edge
XSP ON4 AB VBST VBST sg13_hv_pmos w=1u l=0.5u          $ drives the S4 boost start
XSN ON4 AB VSS VSS sg13_hv_nmos w=0.5u l=0.6u          $ drives the S4 boost start

* BOOTSTRAPPED GATES
XB1 G1 B1 VCT PH1H P1 PH1H P1B VSS VBST HOLD VSS doubler_boost size=11u      $ 0.18 pF
XB3 G3 B3 VCT PH2H P2 PH2H P2B VSS VBST HOLD VSS doubler_boost size=11u      $ 0.18 pF
XB4 G4 B4 VOUT ON4 P2 P2 P2D PULL VPRE HOLD VSS doubler_boost size=11u     $ 0.18 pF; 0.29 pF took the gate to 3.36 V at ss

* BOOST LIMITERS
XL11 L11 L11 G1 G1 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt
XL12 L12 L12 L11 L11 sg13_hv_pmos w=1u l=0.5u          $ three diodes, about 1.8 V at tt
XL13 B1 B1 L12 L12 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt
XL31 L31 L31 G3 G3 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt
XL32 L32 L32 L31 L31 sg13_hv_pmos w=1u l=0.5u          $ three diodes, about 1.8 V at tt
XL33 B3 B3 L32 L32 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt

* S4 COMPARATOR
XCB GB GB VOUT VOUT sg13_hv_pmos w=2u l=1u             $ common-gate pair, weak inversion at 30 nA
XCA DA GB CT CT sg13_hv_pmos w=2u l=1u                 $ common-gate pair, weak inversion at 30 nA
XCG GB VOUT cap_cmim w=8u l=8u                         $ 96 fF, holds the common gate while CT steps
XKB GB VBN VSS VSS sg13_hv_nmos w=1u l=4u              $ half the reference, the only load on VOUT
XKA DA VBN VSS VSS sg13_hv_nmos w=2u l=4u              $ twice the VOUT side, so CT must lead by about 30 mV
XKR DA PH1 VSS VSS sg13_hv_nmos w=1u l=0.6u            $ clears the decision in PH1
XE PULL DA PS VSS sg13_hv_nmos w=4u l=0.6u             $ lets S4 close while CT leads VOUT
XO PULL EB PS VSS sg13_hv_nmos w=4u l=0.6u             $ lets S4 close while VOUT is empty
XM PS LIMOK VSS VSS sg13_hv_nmos w=11u l=0.6u          $ open while VOUT is over its limit; PS comes within 10 mV of VDD

* OUTPUT LIMIT
* S4 stops switching once VOUT passes the stack's threshold, which with the
* precharge limit keeps S4's boosted gate under 3.3 V.
XW1 W1 W1 VOUT VOUT sg13_hv_pmos w=1u l=0.5u           $ two diodes and XWS's threshold, highest at ss and 0 C
XW2 W2 W2 W1 W1 sg13_hv_pmos w=1u l=0.5u
XWK W2 VBN VSS VSS sg13_hv_nmos w=0.5u l=4u            $ a quarter of the reference, all the stack takes from VOUT
XWS LIM W2 VSS VSS sg13_hv_nmos w=1u l=0.6u            $ trips at 1.80 V at ss, 0 C, 1.32 V, 1.53 V at tt, 1.26 V at fast
XWU LIM VBP VDDP VDDP sg13_lv_pmos w=1u l=4u           $ pull-up of a quarter of the reference
XQ1P LIMB LIM VDDP VDDP sg13_lv_pmos w=0.15u l=4u      $ long, LIM rests near mid-rail at the limit
XQ1N LIMB LIM VSS VSS sg13_lv_nmos w=0.15u l=4u        $ long, LIM rests near mid-rail at the limit
XQ2P LIMOK LIMB VDDP VDDP sg13_lv_pmos w=0.3u l=0.13u  $ minimum
XQ2N LIMOK LIMB VSS VSS sg13_lv_nmos w=0.15u l=0.13u   $ minimum

* EMPTY DETECTOR
XV EB VOUT VSS VSS sg13_hv_nmos w=4u l=1u              $ trips near 0.35 V against the pull-up
XU EB VBP VDDP VDDP sg13_lv_pmos w=1u l=4u             $ pull-up of a quarter of the reference

* S4 PRECHARGE LIMIT
* S4's gate settles near VOUT plus most of its precharge, so S4 precharges
* from VPRE rather than VBST. VPRE follows VBST at 0.9 V and is held by the
* shunt at about 1.8 V at ss and 0 C, 1.5 V at tt and 1.2 V at fast. The feed
* is a current, so the shunt takes only what the gate charge leaves.
XFK VFB VBN VSS VSS sg13_hv_nmos w=2u l=4u             $ copy of the reference
XFD VFB VFB VBST VBST sg13_hv_pmos w=1u l=2u           $ PMOS diode on VBST
XFF VPRE VFB VBST VBST sg13_hv_pmos w=16u l=2u         $ feed, sixteen times the reference, twice S4's precharge at 1.2 MHz at slow
XF1 F1 F1 VPRE VPRE sg13_hv_pmos w=8u l=0.5u           $ stack of three, sits highest at ss and 0 C
XF2 F2 F2 F1 F1 sg13_hv_pmos w=8u l=0.5u
XF3 F2 F2 VSS VSS sg13_hv_nmos w=8u l=0.6u
XFS VPRE F2 VSS VSS sg13_hv_nmos w=72u l=0.6u ng=4     $ shunt, nine times the stack
XFC VPRE VSS cap_cmim w=18u l=18u                       $ 0.5 pF, fills from empty within 4 us at slow
XFX VPRE HALT VSS VSS sg13_hv_nmos w=0.5u l=0.6u       $ empties VPRE well before VBST, so XFF's drain stays under its well

* BIAS
XR VDDP VBN VSS rhigh w=0.5u l=100u b=33               $ 10 Mohm, 25 to 85 nA over the corners
XKN VBN VBN VSS VSS sg13_hv_nmos w=2u l=4u             $ reference diode
XKP VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u             $ half the reference into the PMOS diode
XPP VBP VBP VDDP VDDP sg13_lv_pmos w=2u l=4u           $ PMOS diode for the pull-up

.ends doubler


.subckt doubler_boost G B SRC ON EN UP OFF PULL PRE HOLD VSS size=11u
XC T B cap_cmim w={size} l={size}                      $ 4 to 5 times the gate load
XPC T G PRE W sg13_hv_pmos w=1u l=0.5u                 $ recharges the capacitor from PRE while off
XWT W PRE T W sg13_hv_pmos w=0.3u l=0.5u               $ well to T while T is a threshold above PRE
XWP W G PRE W sg13_hv_pmos w=0.3u l=0.5u               $ well to PRE while the switch is open
XCWT W T cap_cmim w=3.7u l=3.7u                        $ 20 fF; with XCWP, W takes two thirds of T's move while T and PRE are within a threshold
XCWP W PRE cap_cmim w=2.6u l=2.6u                      $ 10 fF, for a boost that leaves T under PRE at low VCT
XPT G X T T sg13_hv_pmos w=2u l=0.5u                   $ drives the switch gate in a few ns
XPX X G T T sg13_hv_pmos w=0.6u l=0.5u                 $ turns the gate driver off as soon as the gate falls
XPY X UP PRE W sg13_hv_pmos w=1u l=0.5u                $ lifts the driver's gate before the gate clamp starts
XNX X ON MID VSS sg13_hv_nmos w=4u l=0.6u              $ starts the boost
XNE MID EN PULL VSS sg13_hv_nmos w=4u l=0.6u           $ only once the clamps are off
XNS B G SRC VSS sg13_hv_nmos w=4u l=0.6u               $ lifts the bottom plate to the source
XNB B OFF VSS VSS sg13_hv_nmos w=2u l=0.6u             $ grounds the bottom plate while off
XNG G OFF VSS VSS sg13_hv_nmos w=2u l=0.6u             $ opens the switch within the gap
XHG G HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u            $ hold clamp, leakage only
XHB B HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u            $ hold clamp, leakage only
.ends doubler_boost
