* SOURCE
* 1 kOhm differential, noiseless so that .noise leaves the source out
RSP sigp vinp 500 noisy=0
RSN sigm vinn 500 noisy=0
RCMP sigp srccm 1meg noisy=0
RCMN sigm srccm 1meg noisy=0
VSRCCM srccm 0 0.6

* CONTROL AND MODE PINS
RCTRL vctrl_drive vctrl 10k
VOFFLOOP offloop 0 0

* ADC SAMPLING LOAD
XADCP voutp clk vddadc 0 adc_load
XADCN voutn clk vddadc 0 adc_load

* DEVICE UNDER TEST
XDUT vdd 0 vinp vinn voutp voutn vctrl iref test offloop atp serlin
.include circuits/serlin.sp
.include benches/adc_load.sp
