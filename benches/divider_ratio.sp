* divider ratio at one corner
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* IT is the bias block's PTAT current over rhigh, 4.93 uA at tt. The sense resistor brings the
* corner's rhigh value into IT (2.6 uA at ss_cold, 9.1 uA at ff_hot), and mm_ok=0 keeps it
* out of the mismatch draw. IN and ICLAMP are 0.3 IT and 0.9 IT.
VDD vdd 0 {vdd}
VSENSE sense 0 1
XRSENSE sense 0 0 rhigh w=2u l=20u mm_ok=0
BIT it 0 V = 4.93*(temper + 273.15)/300.15*i(vsense)/(-7.019e-5)
BIND vdd ind I = 0.3u*v(it)
BICLAMP vdd iclamp I = 0.9u*v(it)

* IDEAL SQUARE-LAW INPUTS
* I1 = I0 (1+x)^2 and I2 = I0 (1-x)^2, x is the voltage of VX
VX x 0 0
BI1 i1 0 I = 3.7u*(1+v(x))*(1+v(x))
BI2 i2 0 I = 3.7u*(1-v(x))*(1-v(x))

* RECEIVING DIODES
* The converter's PMOS input diode and the test mux's PMOS diode behind its 10.5 kOhm gate
* offset, so both drains move with current as in the chain (0.54 V to 0.58 V at ss_cold).
VSTEER steerd steer 0
XPSTEER steerd steerd vdd vdd sg13_lv_pmos w=20u l=4u ng=2
VCOPY copyr copy 0
XRCOPY copyr copyd 0 rhigh w=1u l=7u mm_ok=0
XPCOPY copyd copyd vdd vdd sg13_lv_pmos w=8u l=2u ng=2

XDUT vdd 0 i1 i2 ind iclamp steer copy divider

.control
op
let it_ua = v(it)
let steer_op = i(vsteer)/(1e-6*it_ua)
if (steer_op < 0.15) or (steer_op > 0.45)
  echo "error: ISTEER at x = 0 is off the law, a false operating point"
  quit 1
end
let supply_ua = -1e6*i(vdd) - 1e6*(i(vsteer) + i(vcopy)) - 1.2*it_ua
echo "it_ua = $&it_ua"
echo "supply_ua = $&supply_ua"

* LAW SWEEP
* x from -0.5 (f = 0.033) to 0.99, where I2 is 0.37 nA and I1/I2 near 4e4
dc vx -0.5 0.99 0.01
let x = v(x)
let it = v(it)*1e-6
let steer = i(vsteer)
let copy = i(vcopy)
if length(steer) < 150
  echo "error: sweep ended early"
  quit 1
end
let ratio = x[0,99]
let ratio = ((1 + ratio)/(1 - ratio))^2
let law = steer[0,99]
let error = 60*log10(law/(0.3*it[0]*ratio))

* USED RANGE
* From f = 0.045, the lowest steered fraction at any corner, to 0.8 IT, under the 0.9 IT clamp
let free = (law ge 0.045*it[0]) and (law lt 0.8*it[0])
let n = mean(free)*100
if n < 20
  echo "error: fewer than 20 points in the used range"
  quit 1
end
let sx = mean(free*x[0,99])*100
let se = mean(free*error)*100
let sxx = mean(free*x[0,99]*x[0,99])*100
let sxe = mean(free*x[0,99]*error)*100
let slope = (sxe - sx*se/n)/(sxx - sx*sx/n)
let offset = (se - slope*sx)/n
let divider_error_db = vecmax(free*abs(error))
let divider_error_centre_db = error[50]
let divider_bend_db = vecmax(free*abs(error - slope*x[0,99] - offset))
echo "divider_error_db = $&divider_error_db"
echo "divider_error_centre_db = $&divider_error_centre_db"
echo "divider_bend_db = $&divider_bend_db"

* CLAMP AND MONOTONIC LAW AS I2 FALLS TO ZERO
let clamp_ratio = vecmax(steer)/it[0]
let clamp_ratio_end = steer[149]/it[0]
let step = 60*log10(steer[1,149]/steer[0,148])
let divider_min_step_db = vecmin(step)
echo "clamp_ratio = $&clamp_ratio"
echo "clamp_ratio_end = $&clamp_ratio_end"
echo "divider_min_step_db = $&divider_min_step_db"

* COPY RATIO
* Over every point from f = 0.045 up, the clamped ones too
let used = steer ge 0.045*it[0]
let copy_ratio = copy/steer
let copy_ratio_min = vecmin(copy_ratio + 10*(1 - used))
let copy_ratio_max = vecmax(copy_ratio*used)
let copy_ratio_centre = copy_ratio[50]
let copy_spread_db = 60*log10(copy_ratio_max/copy_ratio_min)
echo "copy_ratio_min = $&copy_ratio_min"
echo "copy_ratio_max = $&copy_ratio_max"
echo "copy_ratio_centre = $&copy_ratio_centre"
echo "copy_spread_db = $&copy_spread_db"
.endc
.end
