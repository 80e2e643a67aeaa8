.subckt offset_loop VDD VSS SENP SENN CORP CORN IBIAS OFFLOOP VREF

* BIAS
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=5u l=2u m=4         $ 2.5 uA a unit, low VDS for the tails

* INTEGRATOR INPUT PAIR
XMTO TAIL IBIAS VSS VSS sg13_lv_nmos w=1u l=8u             $ 165 nA, sets the slew rate
XRD1 S1 TAIL VSS rhigh w=0.5u l=400u                       $ 1.30 MOhm a side, sets gm with XMTO
XRD2 S2 TAIL VSS rhigh w=0.5u l=400u                           $ matches XRD1
XMI1 DA SENN S1 VSS sg13_lv_nmos w=4u l=10u                $ 40 um2 for the residual offset
XMI2 DB SENP S2 VSS sg13_lv_nmos w=4u l=10u                    $ matches XMI1

* INTEGRATOR MIRRORS
XMLA DA DA VDD VDD sg13_lv_pmos w=3u l=12u                 $ 36 um2, VSG under 0.5 V leaves the pair its VDS at ss_hot
XMLB DB DB VDD VDD sg13_lv_pmos w=3u l=12u                     $ matches XMLA
XMCA DC DA VDD VDD sg13_lv_pmos w=3u l=12u                     $ matches XMLA
XMCB VINT DB VDD VDD sg13_lv_pmos w=3u l=12u                   $ matches XMLA
XMNA XA DC VSS VSS sg13_lv_nmos w=1u l=40u                 $ 40 um2, strong inversion
XMNAC DC DC XA VSS sg13_lv_nmos w=20u l=2u ng=2            $ holds both lower drains alike, as these NMOS gain 5 % in 0.3 V
XMNB XB DC VSS VSS sg13_lv_nmos w=1u l=40u                     $ matches XMNA
XMNBC VINT DC XB VSS sg13_lv_nmos w=20u l=2u ng=2              $ matches XMNAC

* INTEGRATING CAPACITOR
XCI VINT VREF cap_cmim w=81.6u l=81.6u                     $ 10 pF, with the OTA gm sets the 70 kHz loop corner

* VINT BOUND
* PMOS diodes with the body on their own source clamp VINT about 0.33 V either side of VREF,
* a little past full steering of the pair, so recovery from the bound is short.
XMUP VREF VREF VINT VINT sg13_lv_pmos w=2u l=1u                $ bound above VREF, small
XMDN VINT VINT VREF VREF sg13_lv_pmos w=2u l=1u                $ bound below VREF, small

* CORRECTION PAIR
XMT1 CSP IBIAS VSS VSS sg13_lv_nmos w=5u l=2u m=6          $ 15 uA, IOL copy so range times R_L holds
XMT2 CSN IBIAS VSS VSS sg13_lv_nmos w=5u l=2u m=6              $ matches XMT1
XM_CORP CORP VINT CSP VSS sg13_lv_nmos w=12u l=1u ng=2     $ density of the VREF diode in the bias
XM_CORN CORN VREF CSN VSS sg13_lv_nmos w=12u l=1u ng=2         $ matches XM_CORP
XRC1 CSP RC1 VSS rhigh w=4u l=9.41u                        $ three stage loads, full steering near 0.25 V
XRC2 RC1 RC2 VSS rhigh w=4u l=9.41u                            $ stage-load unit
XRC3 RC2 CSN VSS rhigh w=4u l=9.41u                            $ stage-load unit

* DC RETURN
* A third of one pair half, gate on VREF, so the reference sees the tail VDS of the pair.
XMT3 X3 IBIAS VSS VSS sg13_lv_nmos w=5u l=2u m=2           $ 5 uA reference
XMT3C PR VREF X3 VSS sg13_lv_nmos w=4u l=1u                    $ holds the reference at the tail voltage
XMPR PR PR VDD VDD sg13_lv_pmos w=5u l=1u m=2              $ moderate inversion, saturated at 0.25 V VSD
XMRP CORP PR VDD VDD sg13_lv_pmos w=5u l=1u m=6            $ one pair tail into each load
XMRN CORN PR VDD VDD sg13_lv_pmos w=5u l=1u m=6                $ matches XMRP

* OFFLOOP
XMPD OFFLOOP VDD VSS VSS sg13_lv_nmos w=0.5u l=50u         $ weak pull-down
XMIP OFFB OFFLOOP VDD VDD sg13_lv_pmos w=1u l=0.13u            $ inverter, minimum size
XMIN OFFB OFFLOOP VSS VSS sg13_lv_nmos w=0.5u l=0.13u          $ inverter, minimum size
XMSN VINT OFFLOOP VREF VSS sg13_lv_nmos w=1u l=0.13u           $ switch, minimum size
XMSP VINT OFFB VREF VDD sg13_lv_pmos w=1u l=0.13u              $ switch, minimum size

.ends
