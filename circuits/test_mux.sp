.subckt test_mux VDD VSS ICOPY TEST ATP

* CASCODED COPY
XPREF DROPREF BIAS VDD VDD sg13_lv_pmos w=32u l=8u ng=4       $ 256 um2, so the copy's VT offset moves the ATP ratio by under 0.1 %
XPREFC BIAS ICOPY DROPREF VDD sg13_lv_pmos w=80u l=0.5u ng=8  $ 40 times the density of XPREF, VSG low enough to leave it saturated
XRBIAS BIAS ICOPY VSS rhigh w=1u l=7u                         $ 10.5 kOhm gate offset for the cascode
XPOUT DROPOUT BIAS VDD VDD sg13_lv_pmos w=32u l=8u ng=4       $ matches XPREF
XPOUTC ROUTE ICOPY DROPOUT VDD sg13_lv_pmos w=80u l=0.5u ng=8 $ matches XPREFC

* ROUTING
XNPASS ROUTE TESTH ATP VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ minimum length, a few kOhm is enough
XPPASS ROUTE TESTL ATP VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ matches XNPASS
XNDUMP ROUTE TESTL VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1     $ keeps the copy flowing with TEST low
XPDUMP ROUTE TESTH VSS VDD sg13_lv_pmos w=2u l=0.13u ng=1     $ matches XNDUMP
XRATP ATP VSS VSS rhigh w=1u l=67.5u                          $ 100 kOhm

* TEST DECODE
XNPULL TEST VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1       $ weak pull-down, under 1 uA from a driven pin
XNINV1 TESTL TEST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    $ minimum inverter
XPINV1 TESTL TEST VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      $ twice the NMOS width for a centred threshold
XNINV2 TESTH TESTL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum inverter
XPINV2 TESTH TESTL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ twice the NMOS width

* WIRE LOADS
C1 ATP VSS 20f
C2 ROUTE VSS 5f
.ends
