.subckt generator VDD VSS VCTRL IGEN I1 I2

* REFERENCE AND UNIT CURRENT
XMREF IGEN IGEN VSS VSS sg13_lv_nmos w=4u l=2u ng=4          $ four units, so each unit copy is IGEN/4
XMUNIT PBIAS IGEN VSS VSS sg13_lv_nmos w=1u l=2u ng=1        $ one unit, 2.5 uA
XPBIAS PBIAS PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1       $ PMOS unit for 2.5 uA
XPMID VMID PBIAS VDD VDD sg13_lv_pmos w=4u l=2u ng=2         $ two units, 5 uA into RMID
XRMID VMID VSS VSS rppd w=1u l=405u                          $ 104 kOhm, VMID = 0.55 V at 5 uA

* CONSTANT-OVERDRIVE LOOP
XPVG0 VG0 PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1          $ one unit through ROV
XROV VG0 VG4 VSS rppd w=1u l=228u                            $ 58.6 kOhm, half of Vov0 at 2.5 uA
XMUNITSQ CORE VG0 VSS VSS sg13_lv_nmos w=2u l=10u ng=2       $ square-law unit, identical to XM1 and XM2
XMQUAD VG4 VG4 VSS VSS sg13_lv_nmos w=8u l=10u ng=8          $ four square-law units
XPCORE CORE CORE VDD VDD sg13_lv_pmos w=2u l=2u ng=1         $ 1:1 mirror, carries only the loop current
XPQUAD VG4 CORE VDD VDD sg13_lv_pmos w=2u l=2u ng=1          $ 1:1 mirror
XMSINK VG4 IGEN VSS VSS sg13_lv_nmos w=3u l=2u ng=3          $ three units, returns the ROV and gate-resistor currents

* CASCODE BIAS
XPCB CB PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1            $ one unit
XNCB CB CB VSS VSS sg13_lv_nmos w=2u l=1u ng=1               $ puts the shunt drains near 0.15 V

* CONTROL BUFFER
* SCTRL must follow VCTRL from 0.2 V to 0.9 V at a 1.08 V supply, which no single source
* follower does, so a unity-gain buffer with complementary input pairs drives the shunt.
* An offset here only shifts the law. XRSCTRL gives every loop through SCTRL one cut point.
XRSCTRL SCTRL SENSECTRL VSS rppd w=1u l=4u                   $ 1 kOhm, loop-gain cut point
XPTCTRL PTAILCTRL PBIAS VDD VDD sg13_lv_pmos w=0.8u l=2u ng=1         $ 0.4 unit, PMOS pair tail
XPACTRL SINKCTRL SENSECTRL PTAILCTRL VDD sg13_lv_pmos w=10u l=2u ng=2 $ weak inversion, 20 um2 for offset
XPBCTRL NLOADCTRL VCTRL PTAILCTRL VDD sg13_lv_pmos w=10u l=2u ng=2    $ matches XPACTRL
XNTCTRL NTAILCTRL IGEN VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1          $ 0.4 unit, NMOS pair tail
XNACTRL SOURCECTRL SENSECTRL NTAILCTRL VSS sg13_lv_nmos w=10u l=2u ng=2 $ weak inversion, 20 um2 for offset
XNBCTRL PLOADCTRL VCTRL NTAILCTRL VSS sg13_lv_nmos w=10u l=2u ng=2    $ matches XNACTRL
XPLCTRL PLOADCTRL PLOADCTRL VDD VDD sg13_lv_pmos w=2u l=2u ng=1       $ NMOS pair load
XPFCTRL SINKCTRL PLOADCTRL VDD VDD sg13_lv_pmos w=2u l=2u ng=1        $ folds the NMOS pair current into the sink
XNLCTRL NLOADCTRL NLOADCTRL VSS VSS sg13_lv_nmos w=2u l=2u ng=1       $ PMOS pair load
XNFCTRL SOURCECTRL NLOADCTRL VSS VSS sg13_lv_nmos w=2u l=2u ng=1      $ folds the PMOS pair current into the source
XNDCTRL SINKCTRL SINKCTRL VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ sums both pairs
XNOCTRL FCTRL SINKCTRL VSS VSS sg13_lv_nmos w=2u l=2u ng=1            $ output sink
XPDCTRL SOURCECTRL SOURCECTRL VDD VDD sg13_lv_pmos w=2u l=2u ng=1     $ sums both pairs
XPOCTRL FCTRL SOURCECTRL VDD VDD sg13_lv_pmos w=2u l=2u ng=1          $ output source
XPSCTRL SCTRL PBIAS VDD VDD sg13_lv_pmos w=24u l=16u ng=2    $ 1.5 units, long so the standing current does not follow SCTRL
XSCTRL DCTRL FCTRL VSS VSS sg13_lv_nmos w=16u l=4u ng=4      $ shunt, 64 um2 for the copy match, FCTRL above 0.13 V at ff_hot keeps the buffer output saturated
XKCTRL SCTRL CB DCTRL VSS sg13_lv_nmos w=80u l=4u ng=8       $ shunt cascode, matches XCAS1
XCCTRL FCTRL ZCTRL cap_cmim w=36u l=36u                      $ 1.9 pF Miller capacitor, 2 MHz crossover
XRZCTRL ZCTRL SCTRL VSS rppd w=1u l=160u                     $ 42 kOhm puts the Miller zero on the second pole

* REFERENCE BUFFER
XRSMID SMID SENSEMID VSS rppd w=1u l=4u                      $ matches XRSCTRL
XPTMID PTAILMID PBIAS VDD VDD sg13_lv_pmos w=0.8u l=2u ng=1           $ matches XPTCTRL
XPAMID SINKMID SENSEMID PTAILMID VDD sg13_lv_pmos w=10u l=2u ng=2     $ matches XPACTRL
XPBMID NLOADMID VMID PTAILMID VDD sg13_lv_pmos w=10u l=2u ng=2        $ matches XPBCTRL
XNTMID NTAILMID IGEN VSS VSS sg13_lv_nmos w=0.4u l=2u ng=1            $ matches XNTCTRL
XNAMID SOURCEMID SENSEMID NTAILMID VSS sg13_lv_nmos w=10u l=2u ng=2   $ matches XNACTRL
XNBMID PLOADMID VMID NTAILMID VSS sg13_lv_nmos w=10u l=2u ng=2        $ matches XNBCTRL
XPLMID PLOADMID PLOADMID VDD VDD sg13_lv_pmos w=2u l=2u ng=1          $ matches XPLCTRL
XPFMID SINKMID PLOADMID VDD VDD sg13_lv_pmos w=2u l=2u ng=1           $ matches XPFCTRL
XNLMID NLOADMID NLOADMID VSS VSS sg13_lv_nmos w=2u l=2u ng=1          $ matches XNLCTRL
XNFMID SOURCEMID NLOADMID VSS VSS sg13_lv_nmos w=2u l=2u ng=1         $ matches XNFCTRL
XNDMID SINKMID SINKMID VSS VSS sg13_lv_nmos w=2u l=2u ng=1            $ matches XNDCTRL
XNOMID FMID SINKMID VSS VSS sg13_lv_nmos w=2u l=2u ng=1               $ matches XNOCTRL
XPDMID SOURCEMID SOURCEMID VDD VDD sg13_lv_pmos w=2u l=2u ng=1        $ matches XPDCTRL
XPOMID FMID SOURCEMID VDD VDD sg13_lv_pmos w=2u l=2u ng=1             $ matches XPOCTRL
XPSMID SMID PBIAS VDD VDD sg13_lv_pmos w=24u l=16u ng=2      $ matches XPSCTRL
XSMID DMID FMID VSS VSS sg13_lv_nmos w=16u l=4u ng=4         $ matches XSCTRL
XKMID SMID CB DMID VSS sg13_lv_nmos w=80u l=4u ng=8          $ matches XKCTRL
XCMID FMID ZMID cap_cmim w=36u l=36u                         $ matches XCCTRL
XRZMID ZMID SMID VSS rppd w=1u l=160u                        $ matches XRZCTRL

* VOLTAGE TO CURRENT
XRV SCTRL SMID VSS rppd w=1u l=613u                          $ 157 kOhm sets k = 1.1 per volt with ROV and RG

* GATE NETWORK
XPG1 G1 PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1            $ one unit, equals the ROV current
XPG2 G2 PBIAS VDD VDD sg13_lv_pmos w=2u l=2u ng=1            $ matches XPG1
XPR1 G1 PBIAS VDD VDD sg13_lv_pmos w=24u l=16u ng=2          $ returns the standing current, matches XPSCTRL
XPR2 G2 PBIAS VDD VDD sg13_lv_pmos w=24u l=16u ng=2          $ matches XPR1
XCOPY1 CASC1 FCTRL VSS VSS sg13_lv_nmos w=16u l=4u ng=4      $ copy of XSCTRL
XCOPY2 CASC2 FMID VSS VSS sg13_lv_nmos w=16u l=4u ng=4       $ copy of XSMID
XCAS1 G1 KG1 CASC1 VSS sg13_lv_nmos w=80u l=4u ng=8          $ matches XKCTRL
XCAS2 G2 KG2 CASC2 VSS sg13_lv_nmos w=80u l=4u ng=8          $ matches XKMID
XRG1 G1 VG4 VSS rppd w=1u l=228u                             $ equals ROV, so the common mode of G1 and G2 is VG0
XRG2 G2 VG4 VSS rppd w=1u l=228u                             $ equals ROV

* COPY DRAIN REGULATION
* The copies move about 10 nA per mV of drain mismatch, which is 0.2 dB of law, and the
* cascodes alone leave several mV because SCTRL and G1 differ by up to 0.4 V. A small
* amplifier therefore holds each copy drain at its shunt drain.
XPTK1 PTAILK1 PBIAS VDD VDD sg13_lv_pmos w=0.8u l=2u ng=1    $ 0.4 unit tail
XPAK1 LOADK1 DCTRL PTAILK1 VDD sg13_lv_pmos w=10u l=2u ng=2  $ 20 um2 for offset
XPBK1 KG1 CASC1 PTAILK1 VDD sg13_lv_pmos w=10u l=2u ng=2     $ matches XPAK1
XNAK1 LOADK1 LOADK1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1      $ diode VGS near KG1, so no systematic offset
XNBK1 KG1 LOADK1 VSS VSS sg13_lv_nmos w=1u l=4u ng=1         $ matches XNAK1
XPTK2 PTAILK2 PBIAS VDD VDD sg13_lv_pmos w=0.8u l=2u ng=1    $ matches XPTK1
XPAK2 LOADK2 DMID PTAILK2 VDD sg13_lv_pmos w=10u l=2u ng=2   $ matches XPAK1
XPBK2 KG2 CASC2 PTAILK2 VDD sg13_lv_pmos w=10u l=2u ng=2     $ matches XPBK1
XNAK2 LOADK2 LOADK2 VSS VSS sg13_lv_nmos w=1u l=4u ng=1      $ matches XNAK1
XNBK2 KG2 LOADK2 VSS VSS sg13_lv_nmos w=1u l=4u ng=1         $ matches XNBK1

* SQUARE-LAW PAIR
XM1 I1 G1 VSS VSS sg13_lv_nmos w=2u l=10u ng=2               $ long channel for square law, Vov0 near 0.3 V
XM2 I2 G2 VSS VSS sg13_lv_nmos w=2u l=10u ng=2               $ matches XM1

* WIRE LOADS
C1 G1 VSS 5f
C2 G2 VSS 5f
C3 VG4 VSS 5f
C4 SCTRL VSS 5f
C5 SMID VSS 5f
.ends
