.subckt generator VDD VSS VCTRL IGEN I1 I2

* REFERENCE AND UNIT CURRENT
* These NMOS gain 25 % from 0.2 V to 1 V of VDS, so every IGEN copy whose ratio sets the law
* is a wide-upper pair like the bias block's, and the unit copy gets a second cascode because
* its drain follows VDD.
XMREF XREF IGEN VSS VSS sg13_lv_nmos w=16u l=4u ng=8          $ eight 1.25 uA units, IGEN
XMREFC IGEN IGEN XREF VSS sg13_lv_nmos w=320u l=1u ng=32      $ 80 times the W/L of XMREF, holds its drain near 0.17 V
XMUNIT XUNIT IGEN VSS VSS sg13_lv_nmos w=4u l=4u ng=2         $ two units, the 2.5 uA unit current
XMUNITC YUNIT IGEN XUNIT VSS sg13_lv_nmos w=80u l=1u ng=8     $ matches XMREFC, drain held alike
XMUNITK PBIAS NCAS YUNIT VSS sg13_lv_nmos w=10u l=1u ng=2     $ takes the VDD swing of PBIAS off XMUNITC
XNCASA NCAS NCAS NCASL VSS sg13_lv_nmos w=10u l=1u ng=2       $ matches XMUNITK
XNCASB NCASL NCASL VSS VSS sg13_lv_nmos w=1u l=4u ng=1        $ sets YUNIT near 0.3 V, below PBIAS at ss_cold and 1.08 V
XPNCAS NCASX PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1        $ half unit into the NCAS stack
XPNCASC NCAS PCAS NCASX VDD sg13_lv_pmos w=4u l=1u ng=1       $ cascode of XPNCAS
XPSTART NCAS VSS VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1       $ 0.4 uA that starts NCAS, which otherwise rests at zero with PBIAS
XPBIAS PBIASX PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=1       $ PMOS unit, 2.5 uA, moderate inversion for 0.2 V of VSD
XPBIASC PBIAS PCAS PBIASX VDD sg13_lv_pmos w=8u l=1u ng=1     $ low-voltage cascode, every unit sits at the same VSD
XPCAS PCAS PCAS VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1         $ PCAS near VDD - 0.65 V, 0.2 V on the units
XNPCAS PCAS IGEN VSS VSS sg13_lv_nmos w=1u l=4u ng=1          $ about 0.6 uA for XPCAS
XPMID VMIDX PBIAS VDD VDD sg13_lv_pmos w=16u l=2u ng=2        $ two units, 5 uA into RMID
XPMIDC VMID PCAS VMIDX VDD sg13_lv_pmos w=16u l=1u ng=2       $ cascode of XPMID
XRMID VMID VSS VSS rppd w=1u l=428u                           $ 111 kOhm, VMID = 0.551 V at 5 uA and tt

* CONSTANT-OVERDRIVE LOOP
* XPINJ takes from CORE what XPVG0 puts through ROV, so the 1:4 pair sees equal currents
* from PMOS units alone and needs no NMOS sink at VG4.
XPVG0 VG0X PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=1          $ one unit through ROV
XPVG0C VG0 PCAS VG0X VDD sg13_lv_pmos w=8u l=1u ng=1          $ cascode of XPVG0
XROV VG0 VG4 VSS rppd w=1u l=228u                             $ 58.6 kOhm, half of Vov0 at 2.5 uA
XPINJ COREX PBIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=1         $ matches XPVG0
XPINJC CORE PCAS COREX VDD sg13_lv_pmos w=8u l=1u ng=1        $ cascode of XPINJ
XMUNITSQ COREL VG0 VSS VSS sg13_lv_nmos w=4u l=10u ng=4       $ square-law unit, two XM1, carries more than the unit current at ff_hot
XMUNITSQC CORE NCAS COREL VSS sg13_lv_nmos w=20u l=1u ng=2    $ holds the XMUNITSQ drain near VG4 at every VDD
XMQUAD VG4 VG4 VSS VSS sg13_lv_nmos w=16u l=10u ng=16         $ four times XMUNITSQ
XPCORE CORECX CORE VDD VDD sg13_lv_pmos w=20u l=2u ng=2       $ 1:1 mirror, carries the XMUNITSQ current less one unit
XPCOREC CORE PCAS CORECX VDD sg13_lv_pmos w=20u l=1u ng=2     $ cascode of XPCORE
XPQUAD QUADX CORE VDD VDD sg13_lv_pmos w=20u l=2u ng=2        $ matches XPCORE
XPQUADC VG4 PCAS QUADX VDD sg13_lv_pmos w=20u l=1u ng=2       $ cascode of XPQUAD

* CASCODE BIAS
XPCB CB PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1             $ half unit
XNCB CB CB VSS VSS sg13_lv_nmos w=2u l=1u ng=1                $ puts the shunt drains near 0.15 V

* CONTROL BUFFER
* SCTRL must follow VCTRL from 0.2 V to 0.9 V at a 1.08 V supply. The n pair folds into
* cascoded PMOS sources, because diode loads left it in triode above 0.8 V, and every mirror
* that sums the pairs holds its drains apart from VDD. XRSCTRL gives the loop one cut point.
XRSCTRL SCTRL SENSECTRL VSS rppd w=1u l=4u                    $ 1 kOhm, loop-gain cut point
XPTCTRL PTAILCTRL PBIAS VDD VDD sg13_lv_pmos w=3.2u l=2u ng=1          $ 0.4 unit, p pair tail
XPACTRL SINKCTRL SENSECTRL PTAILCTRL VDD sg13_lv_pmos w=10u l=2u ng=2  $ weak inversion, 20 um2 for offset
XPBCTRL NLOADCTRL VCTRL PTAILCTRL VDD sg13_lv_pmos w=10u l=2u ng=2     $ matches XPACTRL
XNTCTRL NTAILCTRL IGEN VSS VSS sg13_lv_nmos w=1.6u l=4u ng=1           $ 1 uA, n pair tail
XNACTRL FOLDACTRL SENSECTRL NTAILCTRL VSS sg13_lv_nmos w=10u l=2u ng=2 $ weak inversion, 20 um2 for offset
XNBCTRL FOLDBCTRL VCTRL NTAILCTRL VSS sg13_lv_nmos w=10u l=2u ng=2     $ matches XNACTRL
XPUACTRL FOLDACTRL PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1           $ half unit, above the whole n tail
XPCACTRL SINKCTRL PCAS FOLDACTRL VDD sg13_lv_pmos w=4u l=1u ng=1       $ folds into SINKCTRL
XPUBCTRL FOLDBCTRL PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1           $ matches XPUACTRL
XPCBCTRL NLOADCTRL PCAS FOLDBCTRL VDD sg13_lv_pmos w=4u l=1u ng=1      $ folds into NLOADCTRL
XNLCTRL NLOADCTRLX NLOADCTRL VSS VSS sg13_lv_nmos w=2u l=4u ng=1       $ sums the B sides
XNLCCTRL NLOADCTRL NLOADCTRL NLOADCTRLX VSS sg13_lv_nmos w=40u l=1u ng=4  $ wide upper, drain of XNLCTRL alike to XNFCTRL
XNFCTRL SOURCECTRLX NLOADCTRL VSS VSS sg13_lv_nmos w=2u l=4u ng=1      $ matches XNLCTRL
XNFCCTRL SOURCECTRL NLOADCTRL SOURCECTRLX VSS sg13_lv_nmos w=40u l=1u ng=4 $ matches XNLCCTRL
XPDCTRL SOURCECTRLP SOURCECTRL VDD VDD sg13_lv_pmos w=4u l=2u ng=1     $ output pull-up reference
XPDCCTRL SOURCECTRL PCAS SOURCECTRLP VDD sg13_lv_pmos w=4u l=1u ng=1   $ low-voltage cascode
XPOCTRL FCTRLP SOURCECTRL VDD VDD sg13_lv_pmos w=4u l=2u ng=1          $ matches XPDCTRL
XPOCCTRL FCTRL PCAS FCTRLP VDD sg13_lv_pmos w=4u l=1u ng=1             $ matches XPDCCTRL, VSD of XPOCTRL free of VDD
XNDCTRL SINKCTRL SINKCTRL VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ sums the A sides
XNOCTRL FCTRL SINKCTRL VSS VSS sg13_lv_nmos w=2u l=2u ng=1             $ output pull-down
XPSCTRL SCTRL PBIAS VDD VDD sg13_lv_pmos w=100u l=12u ng=10   $ 5.5 uA, keeps 2 uA in the shunt at 0.9 V and ff_hot for loop gain
XSCTRL DCTRL FCTRL VSS VSS sg13_lv_nmos w=16u l=4u ng=4       $ shunt, FCTRL above 0.1 V at ff_hot keeps the buffer output saturated
XKCTRL SCTRL CB DCTRL VSS sg13_lv_nmos w=80u l=4u ng=8        $ shunt cascode, matches XKMID
XCCTRL FCTRL ZCTRL cap_cmim w=36u l=36u                       $ 1.9 pF Miller capacitor, 2 MHz crossover
XRZCTRL ZCTRL SCTRL VSS rppd w=1u l=96u                       $ 25 kOhm, below 1/gm of both pairs at the handover

* REFERENCE BUFFER
XRSMID SMID SENSEMID VSS rppd w=1u l=4u                       $ matches XRSCTRL
XPTMID PTAILMID PBIAS VDD VDD sg13_lv_pmos w=3.2u l=2u ng=1            $ matches XPTCTRL
XPAMID SINKMID SENSEMID PTAILMID VDD sg13_lv_pmos w=10u l=2u ng=2      $ matches XPACTRL
XPBMID NLOADMID VMID PTAILMID VDD sg13_lv_pmos w=10u l=2u ng=2         $ matches XPBCTRL
XNTMID NTAILMID IGEN VSS VSS sg13_lv_nmos w=1.6u l=4u ng=1             $ matches XNTCTRL
XNAMID FOLDAMID SENSEMID NTAILMID VSS sg13_lv_nmos w=10u l=2u ng=2     $ matches XNACTRL
XNBMID FOLDBMID VMID NTAILMID VSS sg13_lv_nmos w=10u l=2u ng=2         $ matches XNBCTRL
XPUAMID FOLDAMID PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1             $ matches XPUACTRL
XPCAMID SINKMID PCAS FOLDAMID VDD sg13_lv_pmos w=4u l=1u ng=1          $ matches XPCACTRL
XPUBMID FOLDBMID PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1             $ matches XPUBCTRL
XPCBMID NLOADMID PCAS FOLDBMID VDD sg13_lv_pmos w=4u l=1u ng=1         $ matches XPCBCTRL
XNLMID NLOADMIDX NLOADMID VSS VSS sg13_lv_nmos w=2u l=4u ng=1          $ matches XNLCTRL
XNLCMID NLOADMID NLOADMID NLOADMIDX VSS sg13_lv_nmos w=40u l=1u ng=4   $ matches XNLCCTRL
XNFMID SOURCEMIDX NLOADMID VSS VSS sg13_lv_nmos w=2u l=4u ng=1         $ matches XNFCTRL
XNFCMID SOURCEMID NLOADMID SOURCEMIDX VSS sg13_lv_nmos w=40u l=1u ng=4 $ matches XNFCCTRL
XPDMID SOURCEMIDP SOURCEMID VDD VDD sg13_lv_pmos w=4u l=2u ng=1        $ matches XPDCTRL
XPDCMID SOURCEMID PCAS SOURCEMIDP VDD sg13_lv_pmos w=4u l=1u ng=1      $ matches XPDCCTRL
XPOMID FMIDP SOURCEMID VDD VDD sg13_lv_pmos w=4u l=2u ng=1             $ matches XPOCTRL
XPOCMID FMID PCAS FMIDP VDD sg13_lv_pmos w=4u l=1u ng=1                $ matches XPOCCTRL
XNDMID SINKMID SINKMID VSS VSS sg13_lv_nmos w=2u l=2u ng=1             $ matches XNDCTRL
XNOMID FMID SINKMID VSS VSS sg13_lv_nmos w=2u l=2u ng=1                $ matches XNOCTRL
XPSMID SMID PBIAS VDD VDD sg13_lv_pmos w=100u l=12u ng=10     $ 5.5 uA, keeps 3.4 uA in the shunt at 0.2 V for loop gain, matches XPSCTRL
XSMID DMID FMID VSS VSS sg13_lv_nmos w=16u l=4u ng=4          $ shunt, 64 um2 for the copy match
XKMID SMID CB DMID VSS sg13_lv_nmos w=80u l=4u ng=8           $ shunt cascode, matches XCAS2
XCMID FMID ZMID cap_cmim w=36u l=36u                          $ matches XCCTRL
XRZMID ZMID SMID VSS rppd w=1u l=96u                         $ matches XRZCTRL

* VOLTAGE TO CURRENT
XRV SCTRL SMID VSS rppd w=1u l=700u                           $ 182 kOhm sets k = 1.14 per volt with ROV and RG, 3 dB under the low gain row at ff_hot

* GATE NETWORK
* RG1 and RG2 carry one current in series, copied from the reference shunt alone. The
* control shunt is not copied, because its standing source runs out of VSD near VDD.
XPR2 G2 PBIAS VDD VDD sg13_lv_pmos w=100u l=12u ng=10         $ returns the standing current, matches XPSMID
XCOPY2 CASC2 FMID VSS VSS sg13_lv_nmos w=16u l=4u ng=4        $ copy of XSMID
XCAS2 G2 KG2 CASC2 VSS sg13_lv_nmos w=80u l=4u ng=8           $ matches XKMID
XRG1 G1 GCM VSS rppd w=1u l=228u                              $ equals ROV
XRG2 GCM G2 VSS rppd w=1u l=228u                              $ equals ROV

* GATE COMMON MODE
* A two-stage amplifier drives G1 until GCM equals VG0, so G1 and G2 sit at VG0 plus and
* minus d and nothing flows into VG0. XRSG gives its loop one cut point.
XRSG GCM SENSEG VSS rppd w=1u l=4u                            $ 1 kOhm, loop-gain cut point
XNTG NTAILG IGEN VSS VSS sg13_lv_nmos w=0.8u l=4u ng=1        $ 0.5 uA tail
XNAG CASCAG SENSEG NTAILG VSS sg13_lv_nmos w=10u l=2u ng=2    $ weak inversion, 20 um2 for offset
XNBG CASCBG VG0 NTAILG VSS sg13_lv_nmos w=10u l=2u ng=2       $ matches XNAG
XNCAG LOADG PAIRCAS CASCAG VSS sg13_lv_nmos w=2u l=1u ng=1    $ holds the pair drains alike
XNCBG GA PAIRCAS CASCBG VSS sg13_lv_nmos w=2u l=1u ng=1       $ matches XNCAG
XPLG LOADGX LOADG VDD VDD sg13_lv_pmos w=2u l=2u ng=1         $ mirror load
XPLGC LOADG PCAS LOADGX VDD sg13_lv_pmos w=2u l=1u ng=1       $ low-voltage cascode
XPMG GAX LOADG VDD VDD sg13_lv_pmos w=2u l=2u ng=1            $ matches XPLG
XPMGC GA PCAS GAX VDD sg13_lv_pmos w=2u l=1u ng=1             $ matches XPLGC
XPG1 G1 GA VDD VDD sg13_lv_pmos w=24u l=2u ng=3               $ output stage, up to 7 uA into G1
XNG1 G1 IGEN VSS VSS sg13_lv_nmos w=6u l=4u ng=3              $ 3.75 uA, above the largest RG current at VCTRL = 0
XCG GA ZG cap_cmim w=20u l=20u
XRZG ZG G1 VSS rppd w=1u l=200u                                $ 25 kOhm, near 1/gm of XPG1

* COPY DRAIN REGULATION
* The copy moves about 10 nA per mV of drain mismatch, which is 0.2 dB of law, and the
* cascode alone leaves several mV because SMID and G2 differ by up to 0.3 V. A small
* amplifier therefore holds the copy drain at the shunt drain.
XPTK2 PTAILK2 PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1       $ quarter unit tail
XPAK2 LOADK2 DMID PTAILK2 VDD sg13_lv_pmos w=10u l=2u ng=2    $ 20 um2 for offset
XPBK2 KG2 CASC2 PTAILK2 VDD sg13_lv_pmos w=10u l=2u ng=2      $ matches XPAK2
XNAK2 LOADK2 LOADK2 VSS VSS sg13_lv_nmos w=1u l=4u ng=1       $ diode VGS near KG2, so no systematic offset
XNBK2 KG2 LOADK2 VSS VSS sg13_lv_nmos w=1u l=4u ng=1          $ matches XNAK2

* SQUARE-LAW PAIR
* The divider holds I1 and I2 near VDD - 0.45 V, and the DIBL of the pair against the loop
* devices moved the law by 0.65 dB over the supply range, so the pair drains are cascoded.
XM1 D1 G1 VSS VSS sg13_lv_nmos w=2u l=10u ng=2                $ long channel for square law, Vov0 near 0.3 V
XM2 D2 G2 VSS VSS sg13_lv_nmos w=2u l=10u ng=2                $ matches XM1
XMC1 I1 PAIRCAS D1 VSS sg13_lv_nmos w=20u l=1u ng=2           $ holds D1 near 0.45 V, free of VDD
XMC2 I2 PAIRCAS D2 VSS sg13_lv_nmos w=20u l=1u ng=2           $ matches XMC1
XPPAIRCAS PAIRCAS PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=1   $ half unit into the PAIRCAS stack
XNPAIRCASA PAIRCAS PAIRCAS PAIRCASL VSS sg13_lv_nmos w=10u l=1u ng=1  $ near XMC1 density
XNPAIRCASB PAIRCASL PAIRCASL VSS VSS sg13_lv_nmos w=1u l=8u ng=1      $ sets D1 and D2 near 0.45 V

.ends
