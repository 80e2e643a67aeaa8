* generator law at one corner
.option method=gear reltol=1e-4

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IGEN vdd igen 10u
VCTRL ctrl 0 0.55
RCTRL ctrl vctrl 10k

* DIVIDER INPUTS
* The divider's PMOS diodes hold I1 and I2 near VDD - 0.45 V.
VI1 vdd i1 0.45
VI2 vdd i2 0.45

XDUT vdd 0 vctrl igen i1 i2 generator

.control
* A failed operating point must stop the run, not fall back to a transient one
optran 1 1 1 0 0 0
op
let i1_0p55 = 1e6*i(vi1)
let i2_0p55 = 1e6*i(vi2)
let supply_ua = -1e6*i(vdd) - 1e6*i(vi1) - 1e6*i(vi2) - 10
echo "i1_ua_0p55 = $&i1_0p55"
echo "i2_ua_0p55 = $&i2_0p55"
echo "supply_ua = $&supply_ua"

* LAW SWEEP
dc vctrl 0.2 0.9 0.01
let v = v(ctrl)
let db = 60*log10(i(vi1)/i(vi2))
if length(db) < 71
  echo "error: sweep ended early"
  quit 1
end
let gen_db_0p2 = db[0]
let gen_db_0p375 = (db[17] + db[18])/2
let gen_db_0p55 = db[35]
let gen_db_0p725 = (db[52] + db[53])/2
let gen_db_0p9 = db[70]
echo "gen_db_0p2 = $&gen_db_0p2"
echo "gen_db_0p375 = $&gen_db_0p375"
echo "gen_db_0p55 = $&gen_db_0p55"
echo "gen_db_0p725 = $&gen_db_0p725"
echo "gen_db_0p9 = $&gen_db_0p9"

* MONOTONIC LAW
let step = db[1,70] - db[0,69]
let gen_min_step_db = vecmin(step)
echo "gen_min_step_db = $&gen_min_step_db"
if gen_min_step_db le 0
  echo "error: the law does not rise at every step"
  quit 1
end

* CENTRAL 40 DB AND LINE FIT
let centre = (vecmax(db) + vecmin(db))/2
let inside = abs(db - centre) le 20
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
let gen_error_db = vecmax(inside*abs(db - slope*v - offset))
let gen_slope_db_per_v = slope
echo "gen_error_db = $&gen_error_db"
echo "gen_slope_db_per_v = $&gen_slope_db_per_v"
echo "gen_fit_points = $&n"
.endc
.end
