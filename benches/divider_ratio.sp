* divider ratio at one corner
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IND vdd ind 1.25u
ICLAMP vdd iclamp 4.5u

* IDEAL SQUARE-LAW INPUTS
* I1 = I0 (1+x)^2 and I2 = I0 (1-x)^2, x is the voltage of VX
VX x 0 0
BI1 i1 0 i = 3.2u*(1+v(x))*(1+v(x))
BI2 i2 0 i = 3.2u*(1-v(x))*(1-v(x))

* RECEIVING DIODES
VSTEER vdd steer 0.5
VCOPY vdd copy 0.5

XDUT vdd 0 i1 i2 ind iclamp steer copy divider

.control
op
let supply_ua = 1e6*(-i(vdd) - i(vsteer) - i(vcopy)) - 1.25 - 4.5
echo "supply_ua = $&supply_ua"

dc vx -0.33 0.33 0.01
let x = v(x)
let steer = i(vsteer)
let copy = i(vcopy)
if length(steer) < 67
  echo "error: sweep ended early"
  quit 1
end
let ideal = 1.25e-6*((1+x)/(1-x))^2
let error = 60*log10(steer/ideal)

* UNCLAMPED RANGE
* Points count as unclamped below 0.8 IT, under the 0.9 IT clamp.
let free = steer lt 4e-6
let n = mean(free)*length(free)
if n < 10
  echo "error: fewer than 10 unclamped points"
  quit 1
end
let divider_error_db = vecmax(free*abs(error))
let sx = mean(free*x)*length(x)
let se = mean(free*error)*length(x)
let sxx = mean(free*x*x)*length(x)
let sxe = mean(free*x*error)*length(x)
let slope = (sxe - sx*se/n)/(sxx - sx*sx/n)
let offset = (se - slope*sx)/n
let divider_bend_db = vecmax(free*abs(error - slope*x - offset))
let clamp_ratio = vecmax(steer)/5e-6
let copy_ratio_min = vecmin(copy/steer)
let copy_ratio_max = vecmax(copy/steer)
let error_at_centre = error[33]
echo "divider_error_db = $&divider_error_db"
echo "divider_error_centre_db = $&error_at_centre"
echo "divider_bend_db = $&divider_bend_db"
echo "clamp_ratio = $&clamp_ratio"
echo "copy_ratio_min = $&copy_ratio_min"
echo "copy_ratio_max = $&copy_ratio_max"
.endc
.end
