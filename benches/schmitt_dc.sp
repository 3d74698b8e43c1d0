* sentry_schmitt_1 hysteresis
xdut y a vdd 0 sentry_schmitt_1
vsup vdd 0 {vdd}
vin a 0 pwl(0 0 1m {vdd} 2m 0)

* a threshold that is not found keeps its -1 preset, and the run then quits
* with status 1 instead of printing a figure
.control
tran 0.1u 2m 0 0.1u
let a_mv = 1000 * v(a)
let y_rel = v(y) / v(vdd)
let vth_rise_mv = -1
let vth_fall_mv = -1
meas tran vth_rise_mv find a_mv when y_rel=0.5 fall=1
meas tran vth_fall_mv find a_mv when y_rel=0.5 rise=1
if vth_rise_mv > 0 & vth_fall_mv > 0
  let hysteresis_mv = vth_rise_mv - vth_fall_mv
  print hysteresis_mv
  quit 0
end
echo "threshold not found"
quit 1
.endc

.end
