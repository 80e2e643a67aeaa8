.subckt converter VDD VSS ISTEER ITC VCP VCN

* ITC MIRRORS
* Units run in strong inversion so the diode VGS sits near the VDS of t, because the
* long devices here lose 5 % of mirror ratio over 0.2 V of VDS in weak inversion.
XMN0 ITC ITC VSS VSS sg13_lv_nmos w=4u l=16u                   $ 5 uA unit, VGS 0.52 V, 64 um2 for matching
XMTA TA ITC VSS VSS sg13_lv_nmos w=112u l=16u ng=28             $ x28, IB (1 + e/2) with e = 0.8
XMTB TB ITC VSS VSS sg13_lv_nmos w=48u l=16u ng=12             $ x12, IB (1 - e/2)
XMDA TDA ITC VSS VSS sg13_lv_nmos w=80u l=16u ng=20            $ x20, IB for the DC pair of replica A
XMDB TDB ITC VSS VSS sg13_lv_nmos w=80u l=16u ng=20            $ x20, IB for the DC pair of replica B
XMTR SC ITC VSS VSS sg13_lv_nmos w=20u l=16u ng=5              $ x5, IB/4 for the reference branch
XMT4 PB ITC VSS VSS sg13_lv_nmos w=4u l=16u                    $ 5 uA into the PMOS diode
XPB PB PB VDD VDD sg13_lv_pmos w=4u l=1u                       $ 5 uA PMOS diode
XPT3 S3 PB VDD VDD sg13_lv_pmos w=0.4u l=5u                    $ 0.1 uA, keeps the t loop well below the VCP loop
XPFB VCN PB VDD VDD sg13_lv_pmos w=4u l=1u                     $ 5 uA follower bias

* REPLICA HALF-STAGE A
XRSA XA VCP TA VSS sg13_lv_nmos w=40u l=0.5u ng=8              $ steering device to the load, stage size
XRDA DR VCN TA VSS sg13_lv_nmos w=40u l=0.5u ng=8              $ steering device to the dump, stage size
XDLA XA VCN TDA VSS sg13_lv_nmos w=40u l=0.5u ng=8             $ DC-pair device to the load, stage size
XDDA DR VCP TDA VSS sg13_lv_nmos w=40u l=0.5u ng=8             $ DC-pair device to the dump, stage size
XRLA VDD XA VSS rhigh w=32u l=77.14u                           $ R_L 3.3 kOhm, 64x the stage area for matching

* REPLICA HALF-STAGE B
XRSB XB VCP TB VSS sg13_lv_nmos w=40u l=0.5u ng=8              $ stage size
XRDB DR VCN TB VSS sg13_lv_nmos w=40u l=0.5u ng=8              $ stage size
XDLB XB VCN TDB VSS sg13_lv_nmos w=40u l=0.5u ng=8             $ stage size
XDDB DR VCP TDB VSS sg13_lv_nmos w=40u l=0.5u ng=8             $ stage size
XRLB VDD XB VSS rhigh w=32u l=77.14u                           $ matches XRLA

* In the stage the gm-cell drain conductance (about 0.2 mS with R_s) takes a share of the signal
* that depends on the steering pair's total gm, so the gain bends by up to 0.25 dB over f. XRX
* gives the replica tails the same conductance, 2 / 0.2 mS between TA and TB.
XRX TA TB VSS rhigh w=2u l=14.5u                               $ 10 kOhm, best flatness of gap_db over f

* Both replicas dump 2 IB in total, as one stage does, so the stage dump resistor holds DR at VCM.
XRDR VDD DR VSS rhigh w=8u l=9.41u                             $ 1.65 kOhm, stage dump

* TRANSRESISTANCE REFERENCE
* 16 ISTEER = e IB f flows from Y through XRLY into XA. Matched sinks take the same current
* back out of XA and XB, so the replica drains stay within e f VRL / 2 of VCM.
* XRLY is 0.885 R_L, not R_L. With XRX the replica follows the gm-cell loss at every f, while the
* stage gain at f = 1 already contains that loss (about 1 dB), so the reference is scaled by it.
XPS0 ISTEER ISTEER VDD VDD sg13_lv_pmos w=20u l=4u ng=2        $ ISTEER input, 80 um2 for matching
XPY Y ISTEER VDD VDD sg13_lv_pmos w=320u l=4u ng=32            $ x16, sits at the drain voltage of XPXB once settled
XPXB XB ISTEER VDD VDD sg13_lv_pmos w=320u l=4u ng=32          $ x16, balances XPY on the B side
XRLY Y XA VSS rhigh w=32u l=68.28u                             $ 0.885 R_L, trimmed for gap_db near 0 at tt
XPF NF ISTEER VDD VDD sg13_lv_pmos w=20u l=4u ng=2             $ x1 feed to the sink diode
XNF NF NF VSS VSS sg13_lv_nmos w=4u l=16u                      $ sink diode, ITC unit
XNXA NA NF VSS VSS sg13_lv_nmos w=64u l=16u ng=16              $ x16 out of XA
XCXA XA DR NA VSS sg13_lv_nmos w=64u l=1u ng=8                  $ cascode, XA and XB differ by up to 0.24 V
XNXB NB NF VSS VSS sg13_lv_nmos w=64u l=16u ng=16              $ x16 out of XB, matches XNXA
XCXB XB DR NB VSS sg13_lv_nmos w=64u l=1u ng=8                  $ matches XCXA

* VCM AND T REFERENCE
XRR1 VDD VR1 VSS rhigh w=4u l=9.41u                            $ four stage loads in series at IB/4 give VCM
XRR2 VR1 VR2 VSS rhigh w=4u l=9.41u                            $ stage load
XRR3 VR2 VR3 VSS rhigh w=4u l=9.41u                            $ stage load
XRR4 VR3 VREF VSS rhigh w=4u l=9.41u                           $ stage load
XMIC VREF VREF SC VSS sg13_lv_nmos w=25u l=0.13u ng=5          $ input device at 1.2 times the stage density
XRA VREF TT VSS rhigh w=1u l=45u                               $ 66.7 kOhm, tap at 0.375 VGS above the source
XRB TT SC VSS rhigh w=1u l=26.6u                               $ 39.5 kOhm

* AMPLIFIER 1, Y - XB TO VA
* Its own subcircuit below, so that a bench can run it alone at each corner's VCP.
XA1 VDD VSS Y XB VA ITC converter_amplifier

* The whole VCP loop passes through this resistor, which gives the stability bench one terminal to cut.
XRO VA VCP VSS rppd w=1u l=0.8u                                $ 275 Ohm, far below the amplifier output resistance

* AMPLIFIER 3, T TO VCN
XA3T D3 TT S3 VDD sg13_lv_pmos w=8u l=1u                       $ long for low offset
XA3A VG3 TA S3 VDD sg13_lv_pmos w=4u l=1u                      $ half of the sensing pair, replica A
XA3B VG3 TB S3 VDD sg13_lv_pmos w=4u l=1u                      $ half of the sensing pair, replica B
XA3D D3 D3 VSS VSS sg13_lv_nmos w=2u l=1u                      $ mirror load
XA3M VG3 D3 VSS VSS sg13_lv_nmos w=2u l=1u                     $ mirror load
XMF VSS VG3 VCN VDD sg13_lv_pmos w=4u l=0.5u                   $ follower lifts VCN one VSG above VG3

* COMPENSATION AND DECOUPLING
XCP VCP VSS cap_cmim w=81.6u l=81.6u                           $ 10 pF, dominant pole and stage isolation
XCN VCN VSS cap_cmim w=81.6u l=81.6u                           $ 10 pF, stage isolation
* The t loop's 5 pF is split between the rails, so the supply ramp leaves VG3 near 0.45 VDD. From
* 0 V its 0.1 uA tail took 30 us to slew VG3 at ss_cold, and the chain was still recovering when
* its tone windows began.
XC3 VG3 VSS cap_cmim w=42.8u l=42.8u                           $ 2.75 pF, dominant pole of the t loop with XC3D
XC3D VG3 VDD cap_cmim w=38.7u l=38.7u                          $ 2.25 pF, 0.45 of the 5 pF to VDD
.ends

.subckt converter_amplifier VDD VSS INP INN OUT ITC

* Amplifier 1 of the converter: INP is Y, INN is XB and OUT drives VCP through XRO.
* The inputs are shifted down by followers and both drains are cascoded from INN, so the input
* devices see equal VDS at every VCP. Long NMOS here have an intrinsic gain near 40, and the
* plain mirror-load pair gave 3 mV of systematic offset at VCP = 1 V.
XMT1 TAIL1 ITC VSS VSS sg13_lv_nmos w=3.2u l=16u               $ 4 uA, sets the VCP loop bandwidth
XFY VDD INP YS VSS sg13_lv_nmos w=80u l=8u ng=8                $ follower, 640 um2 for matching
XFB VDD INN XBS VSS sg13_lv_nmos w=80u l=8u ng=8               $ matches XFY
XFYB YS ITC VSS VSS sg13_lv_nmos w=8u l=16u ng=2               $ x2 unit, 10 uA follower bias
XFBB XBS ITC VSS VSS sg13_lv_nmos w=8u l=16u ng=2              $ matches XFYB
XA1Y E1 YS TAIL1 VSS sg13_lv_nmos w=80u l=8u ng=8              $ 640 um2, the signal at f = 0.06 is only 10 mV
XA1B E2 XBS TAIL1 VSS sg13_lv_nmos w=80u l=8u ng=8             $ matches XA1Y
XA1YC D1 INN E1 VSS sg13_lv_nmos w=40u l=2u ng=4               $ cascode, holds E1 one VGS below INN
XA1BC OUT INN E2 VSS sg13_lv_nmos w=40u l=2u ng=4              $ matches XA1YC
XA1D D1 D1 VDD VDD sg13_lv_pmos w=80u l=8u ng=8                $ 640 um2, VSG near 0.34 V at 2 uA
XA1M OUT D1 VDD VDD sg13_lv_pmos w=80u l=8u ng=8               $ matches XA1D
.ends
