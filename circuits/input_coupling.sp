.subckt input_coupling VINP VINN INP INN VICM VSS

* SERIES CAPACITORS
XCP VINP INP cap_cmim w=63.2u l=63.2u                      $ 6.0 pF, 6.5 kOhm at 4.092 MHz
XCN VINN INN cap_cmim w=63.2u l=63.2u                          $ matches XCP

* BIAS RESISTORS
XRP INP VICM VSS rhigh w=1u l=530u                        $ 784 kOhm, RC 4.7 us keeps ff_hot under 60 kHz
XRN INN VICM VSS rhigh w=1u l=530u                             $ matches XRP

.ends
