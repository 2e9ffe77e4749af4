pga_tap testbench, on-resistance of the selected tap gate

* supplies
vavdd avdd 0 {vdd}

* tap selected, every other tap idle, 10 uA drawn out of fb
vtap tap 0 1.5
xdut tap fb 0 avdd avdd avdd avdd avdd 0 pga_tap
isink fb 0 10u

.control
set num_threads=1
echo "pga_tap: dc sweep of the tap, 0.5 to 2.5 V"
dc vtap 0.5 2.5 0.05
let ron = (v(tap) - v(fb)) / 10e-6

* Preset both results, because a failed meas keeps what the name held before
let ron_high = -1
let ron_low = -1
meas dc ron_high max ron
meas dc ron_low min ron
let points = length(ron)
if points = 41 & ron_low > 0 & ron_high >= ron_low
  echo "ron_max_ohm = $&ron_high"
  echo "ron_min_ohm = $&ron_low"
else
  echo "pga_tap: error, on-resistance not measured over 41 points"
end
.endc
.end
