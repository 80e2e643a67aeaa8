.subckt bias VDD VSS IREF IGEN ITC IBS1 IBS2 IBS3 IOL IND ICLAMP VICM VREF

* IREF INPUT
* The wide upper devices share the pin as gate and hold every lower drain near 0.17 V,
* because these NMOS gain 25 % from 0.2 V to 1 V of VDS.
XMN0 X0 IREF VSS VSS sg13_lv_nmos w=2u l=4u m=8            $ 1.25 uA a unit
XMN0C IREF IREF X0 VSS sg13_lv_nmos w=40u l=1u ng=4 m=8   $ 80 times the W/L of XMN0
XMNR XR IREF VSS VSS sg13_lv_nmos w=2u l=4u m=8            $ IREF into the PMOS reference
XMNRC PB IREF XR VSS sg13_lv_nmos w=40u l=1u ng=4 m=8          $ holds the lower drain near 0.17 V
XMNC XC IREF VSS VSS sg13_lv_nmos w=2u l=4u m=2            $ 2.5 uA for the cascode bias
XMNCC VPC IREF XC VSS sg13_lv_nmos w=40u l=1u ng=4 m=2         $ holds the lower drain near 0.17 V

* IREF COPIES
XMPR PB PB VDD VDD sg13_lv_pmos w=2u l=4u m=8              $ 1.25 uA a unit
XMPG IGEN PB VDD VDD sg13_lv_pmos w=2u l=4u m=8            $ IGEN, a plain IREF copy
XMP1 VA PB VDD VDD sg13_lv_pmos w=2u l=4u m=4              $ 5 uA into the PTAT diode
XMP2 PGATE PB VDD VDD sg13_lv_pmos w=2u l=4u m=1           $ 1.25 uA through the wide device

* CASCODE BIAS
XMPC VPC VPC VDD VDD sg13_lv_pmos w=2u l=4u                $ VDD - 0.7 V, leaves 0.3 V on the mirrors

* PTAT CORE
* XMN2 runs at 1/32 of the density of XMN1, and the loop through XM_PTAT puts their
* VGS difference across XR1..XR4. XMN4 takes back the current of XMN2, so the
* resistor carries exactly the XM_PTAT current.
XMN1 VA VA VSS VSS sg13_lv_nmos w=10u l=4u ng=2 m=2        $ 2.5 uA a unit, L 4 um keeps DIBL out of the PTAT slope
XMN2 PGATE VA S VSS sg13_lv_nmos w=10u l=4u ng=2 m=16      $ 1.25 uA over 16 units, weak inversion
XMN4 S VA VSS VSS sg13_lv_nmos w=5u l=4u                   $ half a unit of XMN1, sinks the XMN2 current
XM_PTAT C3 PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=39        $ 39 units give 10 uA in a 40-unit output
XM_PTATC S VPC C3 VDD sg13_lv_pmos w=2u l=0.5u m=39            $ cascode, short for headroom
XR1 S R1 VSS rhigh w=4u l=9.41u                            $ four stage loads in series, so IB R_L is a ratio
XR2 R1 R2 VSS rhigh w=4u l=9.41u                               $ stage-load unit
XR3 R2 R3 VSS rhigh w=4u l=9.41u                               $ stage-load unit
XR4 R3 VSS VSS rhigh w=4u l=9.41u                              $ stage-load unit

* DISABLE WITHOUT IREF
* With IREF missing, E falls and XMP6 holds PGATE at VDD, so the loop cannot settle on a current of its own.
XMP7 E PB VDD VDD sg13_lv_pmos w=2u l=4u m=4               $ 5 uA when IREF is present
XMN8 E VDD VSS VSS sg13_lv_nmos w=0.5u l=50u               $ weak pull-down
XMP6 PGATE E VDD VDD sg13_lv_pmos w=1u l=0.5u                  $ off without IREF, small

* PTAT OUTPUTS
XMB1 CB1 PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=40         $ IB/10
XMB1C IBS1 VPC CB1 VDD sg13_lv_pmos w=2u l=0.5u m=40           $ cascode, short for headroom
XMB2 CB2 PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=40         $ IB/10
XMB2C IBS2 VPC CB2 VDD sg13_lv_pmos w=2u l=0.5u m=40           $ cascode, short for headroom
XMB3 CB3 PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=40         $ IB/10
XMB3C IBS3 VPC CB3 VDD sg13_lv_pmos w=2u l=0.5u m=40           $ cascode, short for headroom
XMOL COL PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=40         $ IB/10
XMOLC IOL VPC COL VDD sg13_lv_pmos w=2u l=0.5u m=40            $ cascode, short for headroom
XMTC CTC PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=20         $ IT = IB/20
XMTCC ITC VPC CTC VDD sg13_lv_pmos w=2u l=0.5u m=20            $ cascode, short for headroom
XMND CND PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=6          $ IN = 0.3 IT
XMNDC IND VPC CND VDD sg13_lv_pmos w=2u l=0.5u m=6             $ cascode, short for headroom
XMCL CCL PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=18         $ clamp, 0.9 IT
XMCLC ICLAMP VPC CCL VDD sg13_lv_pmos w=2u l=0.5u m=18         $ cascode, short for headroom

* VICM REPLICA
* IB/20 through twenty stage loads in series gives VDD - IB R_L.
XMV CV PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=20               $ IB/20 for the VICM string
XMVC NV VPC CV VDD sg13_lv_pmos w=2u l=0.5u m=20               $ cascode, short for headroom
XMNV1 XV1 NV VSS VSS sg13_lv_nmos w=2u l=4u m=4                $ sink mirror unit
XMNV1C NV NV XV1 VSS sg13_lv_nmos w=40u l=1u ng=4 m=4          $ holds the lower drain alike
XMNV2 XV2 NV VSS VSS sg13_lv_nmos w=2u l=4u m=4                $ matches XMNV1
XMNV2C VICM NV XV2 VSS sg13_lv_nmos w=40u l=1u ng=4 m=4        $ matches XMNV1C
XRV1 VDD V1 VSS rhigh w=4u l=9.41u                             $ stage-load unit
XRV2 V1 V2 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV3 V2 V3 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV4 V3 V4 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV5 V4 V5 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV6 V5 V6 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV7 V6 V7 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV8 V7 V8 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV9 V8 V9 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRV10 V9 V10 VSS rhigh w=4u l=9.41u                            $ stage-load unit
XRV11 V10 V11 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV12 V11 V12 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV13 V12 V13 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV14 V13 V14 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV15 V14 V15 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV16 V15 V16 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV17 V16 V17 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV18 V17 V18 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV19 V18 V19 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRV20 V19 VICM VSS rhigh w=4u l=9.41u                          $ stage-load unit

* VREF
* One correction-pair VGS plus 0.33 V, so the pair's tails keep their headroom at full steering.
XMR CR PGATE VDD VDD sg13_lv_pmos w=2u l=4u m=20               $ IB/20 for the VREF string
XMRC VREF VPC CR VDD sg13_lv_pmos w=2u l=0.5u m=20             $ cascode, short for headroom
XMNF VREF VREF F VSS sg13_lv_nmos w=4u l=1u ng=1           $ density of the correction pair
XRF1 F F1 VSS rhigh w=4u l=9.41u                               $ stage-load unit
XRF2 F1 F2 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF3 F2 F3 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF4 F3 F4 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF5 F4 F5 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF6 F5 F6 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF7 F6 F7 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF8 F7 F8 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF9 F8 F9 VSS rhigh w=4u l=9.41u                              $ stage-load unit
XRF10 F9 F10 VSS rhigh w=4u l=9.41u                            $ stage-load unit
XRF11 F10 F11 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF12 F11 F12 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF13 F12 F13 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF14 F13 F14 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF15 F14 F15 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF16 F15 F16 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF17 F16 F17 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF18 F17 F18 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF19 F18 F19 VSS rhigh w=4u l=9.41u                           $ stage-load unit
XRF20 F19 VSS VSS rhigh w=4u l=9.41u                           $ stage-load unit

.ends
