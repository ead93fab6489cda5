.subckt doubler VCT VOUT VBST PH1 PH2 PH1H PH2H HOLD VDDP VSS

* FLYING AND OUTPUT CAPACITORS
XCF CT CB cap_cmim w=115u l=116u                       $ 20 pF, sets the charge moved per cycle
XCO VOUT VSS cap_cmim w=115u l=116u                    $ 20 pF, ripple under 45 mV at 2 uA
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
XB1 G1 B1 VCT PH1H P1B VSS VBST HOLD VSS doubler_boost size=11u   $ 0.18 pF
XB3 G3 B3 VCT PH2H P2B VSS VBST HOLD VSS doubler_boost size=11u   $ 0.18 pF
XB4 G4 B4 VOUT ON4 P2B PULL VBST HOLD VSS doubler_boost size=14u  $ 0.29 pF, S4 is twice as wide

* BOOST LIMITERS
XL11 L11 L11 G1 G1 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt
XL12 L12 L12 L11 L11 sg13_hv_pmos w=1u l=0.5u          $ three diodes, about 1.8 V at tt
XL13 B1 B1 L12 L12 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt
XL31 L31 L31 G3 G3 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt
XL32 L32 L32 L31 L31 sg13_hv_pmos w=1u l=0.5u          $ three diodes, about 1.8 V at tt
XL33 B3 B3 L32 L32 sg13_hv_pmos w=1u l=0.5u            $ three diodes, about 1.8 V at tt
XL41 L41 L41 G4 G4 sg13_hv_pmos w=2u l=0.5u            $ two diodes, 1.25 V gate to bottom plate at tt once settled
XL42 B4 B4 L41 L41 sg13_hv_pmos w=2u l=0.5u            $ peaks still pass 3.3 V with VOUT at 2 V

* S4 COMPARATOR
XCB GB GB VOUT VOUT sg13_hv_pmos w=2u l=1u             $ common-gate pair, weak inversion at 30 nA
XCA DA GB CT CT sg13_hv_pmos w=2u l=1u                 $ common-gate pair, weak inversion at 30 nA
XCG GB VOUT cap_cmim w=8u l=8u                         $ 96 fF, holds the common gate while CT steps
XKB GB VBN VSS VSS sg13_hv_nmos w=1u l=4u              $ half the reference, the only load on VOUT
XKA DA VBN VSS VSS sg13_hv_nmos w=2u l=4u              $ twice the VOUT side, so CT must lead by about 30 mV
XKR DA PH1 VSS VSS sg13_hv_nmos w=1u l=0.6u            $ clears the decision in PH1
XE PULL DA VSS VSS sg13_hv_nmos w=4u l=0.6u            $ lets S4 close while CT leads VOUT
XO PULL EB VSS VSS sg13_hv_nmos w=4u l=0.6u            $ lets S4 close while VOUT is empty

* EMPTY DETECTOR
XV EB VOUT VSS VSS sg13_hv_nmos w=4u l=1u              $ trips near 0.35 V against the pull-up
XU EB VBP VDDP VDDP sg13_lv_pmos w=1u l=4u             $ pull-up of a quarter of the reference

* BIAS
XR VDDP VBN VSS rhigh w=0.5u l=100u b=33               $ 10 Mohm, 25 to 85 nA over the corners
XKN VBN VBN VSS VSS sg13_hv_nmos w=2u l=4u             $ reference diode
XKP VBP VBN VSS VSS sg13_hv_nmos w=1u l=4u             $ half the reference into the PMOS diode
XPP VBP VBP VDDP VDDP sg13_lv_pmos w=2u l=4u           $ PMOS diode for the pull-up

.ends doubler


.subckt doubler_boost G B SRC ON OFF PULL VBST HOLD VSS size=11u
XC T B cap_cmim w={size} l={size}                      $ 4 to 5 times the gate load
XPC T G VBST T sg13_hv_pmos w=1u l=0.5u                $ recharges the capacitor to VBST while off
XPT G X T T sg13_hv_pmos w=2u l=0.5u                   $ drives the switch gate in a few ns
XPX X G T T sg13_hv_pmos w=0.3u l=1u                   $ keeps the gate driver off, far weaker than XNX and XE
XNX X ON PULL VSS sg13_hv_nmos w=2u l=0.6u             $ starts the boost
XNS B G SRC VSS sg13_hv_nmos w=4u l=0.6u               $ lifts the bottom plate to the source
XNB B OFF VSS VSS sg13_hv_nmos w=2u l=0.6u             $ grounds the bottom plate while off
XNG G OFF VSS VSS sg13_hv_nmos w=2u l=0.6u             $ opens the switch within the gap
XHG G HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u            $ hold clamp, leakage only
XHB B HOLD VSS VSS sg13_hv_nmos w=1u l=0.6u            $ hold clamp, leakage only
.ends doubler_boost
