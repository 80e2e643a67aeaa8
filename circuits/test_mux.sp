.subckt test_mux VDD VSS ICOPY TEST ATP

* CASCODED COPY
XPREF DROPREF BIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2        $ VSG near 0.55 V at 4.5 uA keeps ICOPY above 0.6 V
XPREFC BIAS ICOPY DROPREF VDD sg13_lv_pmos w=32u l=0.5u ng=8  $ low VSG leaves XPREF in saturation
XRBIAS BIAS ICOPY VSS rhigh w=1u l=7u                         $ 10.5 kOhm gate offset for the cascode
XPOUT DROPOUT BIAS VDD VDD sg13_lv_pmos w=8u l=2u ng=2        $ matches XPREF
XPOUTC ROUTE ICOPY DROPOUT VDD sg13_lv_pmos w=32u l=0.5u ng=8 $ matches XPREFC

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
