ADC load switch on-resistance at the output common mode
.include benches/adc_load.sp

VSUP vdd 0 {vdd}
VCLK clk 0 {vdd}
VCM in 0 0.87
XLOAD in clk vdd 0 adc_load

* The stage output sits at VDD - IB R_L, and IB R_L is 0.33 V at 27 C, PTAT.
BCM cm 0 v = {vdd} - 0.33*(temper + 273.15)/300.15

.control
set num_threads=1

* COMMON MODE OF THE CORNER
op
let cm = v(cm)
set cmval = "$&cm"
echo "vcm = $cmval"

* SWEEP 50 MV EITHER SIDE
* Vectors are kept in the constants plot, because every op opens a plot of its own.
setplot const
let ron = vector(3)
let index = 0
while index < 3
  let level = $cmval + 0.05*(index - 1)
  alter VCM dc = level
  op
  let gsum = @n.xload.xmn.nsg13_lv_nmos[gds] + @n.xload.xmp.nsg13_lv_pmos[gds]
  if gsum > 0
    let ohm = 1/gsum
  else
    echo "error: no switch conductance"
    quit 1
  end
  set ohmval = "$&ohm"
  setplot const
  let ron[index] = $ohmval
  let index = index + 1
end

let ron_ohm = ron[1]
let ron_max_ohm = vecmax(ron)
print ron_ohm ron_max_ohm
.endc
.end
