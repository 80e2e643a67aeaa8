.subckt divider VDD VSS I1 I2 IND ICLAMP ISTEER ICOPY

* INPUT MIRRORS
XPIN1 I1 I1 VDD VDD sg13_lv_pmos w=16u l=8u ng=8             $ four units per side of the 1:4 scale-down
XPCOPY1 GATE1 I1 VDD VDD sg13_lv_pmos w=4u l=8u ng=2         $ I1/4 keeps pair A in weak inversion, 32 um2 for matching
XPIN2 I2 I2 VDD VDD sg13_lv_pmos w=16u l=8u ng=8             $ matches XPIN1
XPCOPY2 GATE2 I2 VDD VDD sg13_lv_pmos w=4u l=8u ng=2         $ matches XPCOPY1

* TRANSLINEAR PAIR A
* Pair A sits on a diode so that long devices can be used. Their VT offset enters the
* ratio undivided, and at L = 0.13u the halo VT also follows the 2 nm length spread.
XNA1 GATE1 GATE1 SOURCEA VSS sg13_lv_nmos w=20u l=4u ng=2    $ 80 um2 for matching, L = 4u keeps VGS above 4 kT/q at ff_hot
XNA2 GATE2 GATE2 SOURCEA VSS sg13_lv_nmos w=20u l=4u ng=2    $ matches XNA1
XNSA SOURCEA SOURCEA VSS VSS sg13_lv_nmos w=20u l=2u ng=2    $ lifts pair A so the common node clears VSS

* TRANSLINEAR PAIR B
* The cascodes take a fixed gate. On a gate that follows I2 the pair B drains fell to
* within 50 mV of COMMON at ff_hot and the law flattened above 6 uA.
XNN DRAINN GATE2 COMMON VSS sg13_lv_nmos w=320u l=2u ng=32   $ wide for an inversion coefficient near 0.004
XNO DRAINO GATE1 COMMON VSS sg13_lv_nmos w=80u l=2u ng=8     $ quarter of XNN, same finger
XKN LOOP NCAS DRAINN VSS sg13_lv_nmos w=16u l=1u ng=8        $ cascode, same density as XKO
XKO OUTREF NCAS DRAINO VSS sg13_lv_nmos w=4u l=1u ng=2       $ holds DRAINO at DRAINN against DIBL

* CASCODE BIAS
* Long NMOS here gain about 15 % of current per volt of VDS in weak inversion, so the IN/4
* copy is cascoded and its drain held at the VGS of XNINREF. NCAS takes its current from
* the PCAS branch, because a bias from INPB would hold itself off at power-up.
XNINCB PCAS IND VSS VSS sg13_lv_nmos w=1.5u l=24u ng=1       $ IN/4 for both cascode biases
XPCAS PCAS PCAS VDD VDD sg13_lv_pmos w=1u l=8u ng=1          $ leaves XPOUT1C in saturation with CLAMP at 0.75 V at ss_cold
XPNCAS NCAS PCAS VDD VDD sg13_lv_pmos w=1u l=8u ng=1         $ matches XPCAS
XNCAS NCAS NCAS NDIODE VSS sg13_lv_nmos w=2u l=1u ng=1       $ wide, matches XNINCAS
XNDIODE NDIODE NDIODE VSS VSS sg13_lv_nmos w=1.5u l=24u ng=1 $ matches XNINCOPY, so INC sits at the VGS of XNINREF

* COMMON-NODE LOOP
XNINREF IND IND VSS VSS sg13_lv_nmos w=6u l=24u ng=4         $ four units, 36 um2 each for matching and long against DIBL
XNINCOPY INC IND VSS VSS sg13_lv_nmos w=1.5u l=24u ng=1      $ IN/4
XNINCAS INPB NCAS INC VSS sg13_lv_nmos w=2u l=1u ng=1        $ cascode
XPINREF INPB INPB VDD VDD sg13_lv_pmos w=12u l=12u ng=2      $ low VSG leaves XPINCOPY 0.3 V of VSD at 9 uA IT, ss and 1.08 V
XPINCOPY LOOP INPB VDD VDD sg13_lv_pmos w=12u l=12u ng=2     $ IN/4 into pair B
XFLOOP VDD LOOP LSHIFT VSS sg13_lv_nmos w=0.3u l=2u ng=1     $ narrow level shift keeps LOOP above DRAINN
XNLOOP LSHIFT IND VSS VSS sg13_lv_nmos w=1.5u l=24u ng=1     $ IN/4 follower bias
XMLOOP COMMON LSHIFT VSS VSS sg13_lv_nmos w=2u l=4u ng=1     $ sinks pair B up to the clamp with LOOP below 0.8 V
XCLOOP LOOP VSS cap_cmim w=20u l=20u                         $ 0.6 pF dominant pole, 68 degrees at tt

* OUTPUT SCALE-UP
* Cascodes hold all three mirror drains at one voltage. Uncascoded, the output drains sat
* 0.25 V to 0.8 V further from VDD than the diode drain.
XPOUT OUTD OUTREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1        $ one unit
XPOUTC OUTREF PCAS OUTD VDD sg13_lv_pmos w=1u l=4u ng=1      $ reference cascode
XPOUT1 CLAMPD OUTREF VDD VDD sg13_lv_pmos w=16u l=4u ng=16   $ 16 units restore IN I1/I2
XPOUT1C CLAMP PCAS CLAMPD VDD sg13_lv_pmos w=16u l=4u ng=16  $ cascode, matches XPOUTC per unit
XPOUT2 LIMITD OUTREF VDD VDD sg13_lv_pmos w=16u l=4u ng=16   $ matches XPOUT1
XPOUT2C LIMIT PCAS LIMITD VDD sg13_lv_pmos w=16u l=4u ng=16  $ matches XPOUT1C

* CLAMP
* Every NMOS of L = 2u and more conducts at zero VGS at ff_hot, so the spill cascodes
* are minimum length. Long ones took up to 17 % of ISTEER at f = 0.045 below the clamp.
XNCLREF CLAMPR CLAMPR VSS VSS sg13_lv_nmos w=32u l=8u ng=4   $ 256 um2 for matching
XNCLREFC ICLAMP ICLAMP CLAMPR VSS sg13_lv_nmos w=8u l=1u ng=4 $ stacked diode for the XNCLC gate
XNCL CLAMPS CLAMPR VSS VSS sg13_lv_nmos w=32u l=8u ng=4      $ sinks at most ICLAMP, low on-resistance keeps CLAMP low below the clamp
XNCLC CLAMP ICLAMP CLAMPS VSS sg13_lv_nmos w=8u l=1u ng=4    $ holds CLAMPS at CLAMPR
XNSPILLK CLAMP CLAMP SPILL VSS sg13_lv_nmos w=8u l=0.13u ng=1 $ stacked diode keeps CLAMP above CLAMPS
XNSPILL SPILL SPILL VSS VSS sg13_lv_nmos w=64u l=4u ng=8     $ takes the excess over ICLAMP
XNSPILLCK LIMIT CLAMP SPILLC VSS sg13_lv_nmos w=8u l=0.13u ng=1 $ holds the XNSPILLC drain at SPILL
XNSPILLC SPILLC SPILL VSS VSS sg13_lv_nmos w=64u l=4u ng=8   $ removes the excess from the output branch

* OUTPUT SPLITTER
* XNOREF, XNSTEER and XNCOPY share gate and source, so each takes a third of the XNOUT
* current set by their VT offsets alone, a fixed ratio in weak inversion. XNOUT closes
* the loop from LIMIT and needs no matching. A diode-connected mirror cannot do this at
* ff_hot, where the weak-inversion diode sits at 13 mV of VGS.
XNOUT SPLIT LIMIT VSS VSS sg13_lv_nmos w=1.8u l=0.13u ng=1   $ high VT lifts DREF, width leaves the copy cascode 0.19 V at 8 uA
XNOREF DREF G SPLIT VSS sg13_lv_nmos w=160u l=2u ng=16       $ inversion coefficient near 0.1 at 8.2 uA, 320 um2 for matching
XNOREFC LIMIT LIMIT DREF VSS sg13_lv_nmos w=4u l=2u ng=1     $ stacked diode, so DREF sits at STEERK and COPYK
XNSTEER STEERK G SPLIT VSS sg13_lv_nmos w=160u l=2u ng=16    $ matches XNOREF
XNSTEERC ISTEER LIMIT STEERK VSS sg13_lv_nmos w=4u l=2u ng=1 $ matches XNOREFC
XNCOPY COPYK G SPLIT VSS sg13_lv_nmos w=160u l=2u ng=16      $ matches XNOREF
XNCOPYC ICOPY LIMIT COPYK VSS sg13_lv_nmos w=4u l=2u ng=1    $ matches XNOREFC
XCLIMIT LIMIT VSS cap_cmim w=15u l=15u                       $ 0.34 pF, 79 degrees or more

* SPLITTER GATE BIAS
XPG GD OUTREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1            $ one unit, I16/16
XPGC G PCAS GD VDD sg13_lv_pmos w=1u l=4u ng=1               $ matches XPOUTC
XNG G G VSS VSS sg13_lv_nmos w=3.5u l=2u ng=1                $ three times the splitter density, so SPLIT sits near 0.06 V

.ends
