.subckt stage VDD VSS INP INN OUTP OUTN VCP VCN IBIAS

* TAIL MIRROR
* Every tail is a self-cascode pair on one gate. The wide upper device holds the lower drain near
* 0.15 V, so tails at 0.43 V and 0.60 V copy the diode at 0.36 V to within 1 %. Plain 1 um tails
* ran 3.5 % and 11 % high from drain-induced barrier lowering in moderate inversion.
XMB MB IBIAS VSS VSS sg13_lv_nmos w=4u l=1u                $ unit of the x10 tails
XMBC IBIAS IBIAS MB VSS sg13_lv_nmos w=80u l=2u ng=8       $ upper unit, 10x the W/L of XMB
XMT1 C1 IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=10        $ x10, gm-cell tail
XMT1C S1 IBIAS C1 VSS sg13_lv_nmos w=800u l=2u ng=80       $ x10, loses only 1 % at 0.2 V of drain
XMT2 C2 IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=10        $ x10
XMT2C S2 IBIAS C2 VSS sg13_lv_nmos w=800u l=2u ng=80       $ x10
XMT3 C3 IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=10        $ x10, DC-pair tail
XMT3C TD1 IBIAS C3 VSS sg13_lv_nmos w=800u l=2u ng=80      $ x10
XMT4 C4 IBIAS VSS VSS sg13_lv_nmos w=40u l=1u ng=10        $ x10, DC-pair tail
XMT4C TD2 IBIAS C4 VSS sg13_lv_nmos w=800u l=2u ng=80      $ x10

* GM CELL
XM1 T1 INP S1 VSS sg13_lv_nmos w=120u l=0.13u ng=12        $ gm/I near 25, short for VT 0.5 V headroom
XM2 T2 INN S2 VSS sg13_lv_nmos w=120u l=0.13u ng=12        $ gm/I near 25
XRS S1 S2 VSS rppd w=4u l=3.7u                            $ sets 14 dB at f = 1

* STEERING PAIRS
XMS1 OUTN VCP T1 VSS sg13_lv_nmos w=40u l=0.5u ng=8        $ L 0.5 um for lowest VGS under body effect
XMS2 DUMP VCN T1 VSS sg13_lv_nmos w=40u l=0.5u ng=8        $ matches XMS1
XMS3 OUTP VCP T2 VSS sg13_lv_nmos w=40u l=0.5u ng=8        $ matches XMS1
XMS4 DUMP VCN T2 VSS sg13_lv_nmos w=40u l=0.5u ng=8        $ matches XMS1

* DC PAIRS
XMD1 OUTN VCN TD1 VSS sg13_lv_nmos w=40u l=0.5u ng=8       $ same density as the steering pair
XMD2 DUMP VCP TD1 VSS sg13_lv_nmos w=40u l=0.5u ng=8        $ same density as the steering pair
XMD3 OUTP VCN TD2 VSS sg13_lv_nmos w=40u l=0.5u ng=8       $ same density as the steering pair
XMD4 DUMP VCP TD2 VSS sg13_lv_nmos w=40u l=0.5u ng=8        $ same density as the steering pair

* LOADS
XRL1 VDD OUTP VSS rhigh w=4u l=9.41u                      $ 3.3 kOhm, VRL = 0.33 V at IB
XRL2 VDD OUTN VSS rhigh w=4u l=9.41u                      $ 3.3 kOhm

* DUMP
* The steered-off current returns through half a load, not straight to VDD, so every steering drain
* sits at VCM. Drain-induced barrier lowering then treats both sides alike and the load current stays IB.
XRD VDD DUMP VSS rhigh w=8u l=9.41u                       $ 1.65 kOhm carries 2 IB

* WIRE LOADS
C1 OUTP VSS 10f
C2 OUTN VSS 10f
C3 T1 VSS 5f
C4 T2 VSS 5f
C5 S1 VSS 5f
C6 S2 VSS 5f
.ends
