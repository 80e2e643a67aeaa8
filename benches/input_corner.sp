Input coupling corner frequency
.option method=gear reltol=1e-4

VSUP vdd 0 {vdd}
VCM cm 0 0.87
VSP sigp 0 dc 0.6 ac 0.5
VSN sign 0 dc 0.6 ac 0.5 180
RSP sigp vinp 500
RSN sign vinn 500
XIN vinp vinn inp inn cm 0 input_coupling

.control
set num_threads=1

* CORNER
ac dec 40 1k 10meg
let gain = vdb(inp, inn)
meas ac peak_db max gain
let level = peak_db - 3
meas ac corner_hz when gain = level cross=1
if corner_hz > 0
  let corner_khz = corner_hz/1e3
  let rc_us = 1e6/(2*pi*corner_hz)
  print corner_khz rc_us
else
  echo "error: no corner found"
  quit 1
end

* LOSS AT THE IF
meas ac if_db find gain at=4.092e6
print if_db
.endc
.end
