* control core law at one corner
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
* IN and ICLAMP follow the bias block's IB at each corner, picked here by supply and
* temperature: IB is 100 uA at tt, 53 uA at ss_cold, 90 uA at ss_hot and 182 uA at ff_hot.
VDD vdd 0 {vdd}
IGEN vdd igen 10u
BIB ib 0 V = (vdd > 1.3) ? 1.82 : ((vdd < 1.14) ? ((temper < 0) ? 0.53 : 0.90) : 1.0)
BIND vdd ind I = 1.25u*v(ib)
BICLAMP vdd iclamp I = 4.5u*v(ib)
VCTRL ctrl 0 0.55
RCTRL ctrl vctrl 10k

* RECEIVING DIODES
VSTEER vdd steer 0.5
VCOPY vdd copy 0.5

XGEN vdd 0 vctrl igen i1 i2 generator
XDIV vdd 0 i1 i2 ind iclamp steer copy divider

.control
op
let ib_ua = 100*v(ib)
let supply = v(vdd)
let supply_ua = -1e6*i(vdd) - 10 - 5.75*v(ib) - 1e6*i(vsteer) - 1e6*i(vcopy)
echo "core_ib_ua = $&ib_ua"
echo "core_supply_ua = $&supply_ua"

* MONOTONIC UP TO VDD
dc vctrl 0.2 $&supply 0.005
let rise = i(vsteer)
let count = length(rise)
if count < 150
  echo "error: sweep to VDD ended early"
  quit 1
end
let step = 60*log10(rise[1,count-1]/rise[0,count-2])
let core_min_step_db = vecmin(step)
echo "core_min_step_db = $&core_min_step_db"

* LAW AT THE FIVE POINTS
dc vctrl 0.2 1.2 0.01
let v = v(ctrl)
let steer = i(vsteer)
if length(steer) < 101
  echo "error: sweep ended early"
  quit 1
end
let db = 60*log10(steer/(5e-6*v(ib)))
let core_db_0p2 = db[0]
let core_db_0p375 = (db[17] + db[18])/2
let core_db_0p55 = db[35]
let core_db_0p725 = (db[52] + db[53])/2
let core_db_0p9 = db[70]
let core_db_1p2 = db[100]
let steer_ua_0p2 = 1e6*steer[0]
let steer_ua_0p9 = 1e6*steer[70]
let steer_ua_1p2 = 1e6*steer[100]
let copy_ratio_0p55 = i(vcopy)[35]/steer[35]
echo "core_db_0p2 = $&core_db_0p2"
echo "core_db_0p375 = $&core_db_0p375"
echo "core_db_0p55 = $&core_db_0p55"
echo "core_db_0p725 = $&core_db_0p725"
echo "core_db_0p9 = $&core_db_0p9"
echo "core_db_1p2 = $&core_db_1p2"
echo "steer_ua_0p2 = $&steer_ua_0p2"
echo "steer_ua_0p9 = $&steer_ua_0p9"
echo "steer_ua_1p2 = $&steer_ua_1p2"
echo "copy_ratio_0p55 = $&copy_ratio_0p55"

* CENTRAL 40 DB OF THE 0.2 V TO 0.9 V RANGE
let span = db[70] - db[0]
let centre = (db[70] + db[0])/2
let inside = (abs(db - centre) le 20) and (v le 0.9001)
let n = mean(inside)*length(inside)
if n < 10
  echo "error: fewer than 10 points in the central 40 dB"
  quit 1
end
let sv = mean(inside*v)*length(v)
let sd = mean(inside*db)*length(v)
let svv = mean(inside*v*v)*length(v)
let svd = mean(inside*v*db)*length(v)
let slope = (svd - sv*sd/n)/(svv - sv*sv/n)
let offset = (sd - slope*sv)/n
let core_error_db = vecmax(inside*abs(db - slope*v - offset))
echo "core_span_db = $&span"
echo "core_error_db = $&core_error_db"
echo "core_slope_db_per_v = $&slope"

* CLAMP POINT
* The law is steep up to the clamp and flat after it, so the count of points steeper
* than half the fitted slope locates the knee.
let local = (db[1,100] - db[0,99])/0.01
let steep = local ge 0.5*slope
let core_clamp_v = 0.2 + 0.01*mean(steep)*length(steep)
echo "core_clamp_v = $&core_clamp_v"
.endc
.end
