.subckt adc_load IN CLK VDD VSS

* CLOCK INVERTER
XMPI CLKB CLK VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2       $ edge near 0.1 ns into the switch gate
XMNI CLKB CLK VSS VSS sg13_lv_nmos w=4u l=0.13u                $ half the PMOS width

* TRANSMISSION GATE
* Fingers stay at 5 um, because the kit's MOS model loses most of a PMOS finger's current above 10 um.
XMN IN CLK HOLD VSS sg13_lv_nmos w=20u l=0.13u ng=4        $ carries the switch only at ff_hot, where VCM is 0.93 V
XMP IN CLKB HOLD VDD sg13_lv_pmos w=40u l=0.13u ng=8       $ 250 Ohm at ss_hot, VCM 0.69 V

* SAMPLING CAPACITOR
XC HOLD VSS cap_cmim w=18.2u l=18.2u                       $ 0.50 pF with the plate edge

.ends
