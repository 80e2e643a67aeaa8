.subckt serlin VDD VSS VINP VINN VOUTP VOUTN VCTRL IREF TEST OFFLOOP ATP

* BIAS
XBIAS VDD VSS IREF IGEN ITC IBS1 IBS2 IBS3 IOL IND ICLAMP VICM VREF bias

* CONTROL CORE
XGEN VDD VSS VCTRL IGEN I1 I2 generator
XDIV VDD VSS I1 I2 IND ICLAMP ISTEER ICOPY divider
XCONV VDD VSS ISTEER ITC VCP VCN converter
XMUX VDD VSS ICOPY TEST ATP test_mux

* SIGNAL PATH
XIN VINP VINN IN1P IN1N VICM VSS input_coupling
XS1 VDD VSS IN1P IN1N OUT1P OUT1N VCP VCN IBS1 stage
XS2 VDD VSS OUT1P OUT1N OUT2P OUT2N VCP VCN IBS2 stage
XS3 VDD VSS OUT2P OUT2N VOUTP VOUTN VCP VCN IBS3 stage
XOL VDD VSS VOUTP VOUTN OUT1P OUT1N IOL OFFLOOP VREF offset_loop

* WIRE LOADS
* Estimated from a floorplan with the bias and control core beside the stage row,
* at about 0.1 fF per um of minimum-width metal over field.
CW_IGEN IGEN VSS 15f
CW_ITC ITC VSS 20f
CW_IBS1 IBS1 VSS 20f
CW_IBS2 IBS2 VSS 25f
CW_IBS3 IBS3 VSS 30f
CW_IOL IOL VSS 30f
CW_IND IND VSS 10f
CW_ICLAMP ICLAMP VSS 10f
CW_VICM VICM VSS 20f
CW_VREF VREF VSS 30f
CW_I1 I1 VSS 5f
CW_I2 I2 VSS 5f
CW_ISTEER ISTEER VSS 10f
CW_ICOPY ICOPY VSS 20f
CW_VCP VCP VSS 40f
CW_VCN VCN VSS 40f
CW_IN1P IN1P VSS 5f
CW_IN1N IN1N VSS 5f
CW_OUT1P OUT1P VSS 10f
CW_OUT1N OUT1N VSS 10f
CW_OUT2P OUT2P VSS 5f
CW_OUT2N OUT2N VSS 5f
CW_VOUTP VOUTP VSS 35f
CW_VOUTN VOUTN VSS 35f
.ends serlin
