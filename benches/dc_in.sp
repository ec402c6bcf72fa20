zapkhn dc transfer of IN over mid-rail +-0.3 V

.include fixture.sp
.include drive_on.sp

vin in_source 0 dc 1.65
rin in_source in 1k

xdut in lp bp hp vmid ibias avdd dvdd 0 enable boost hold enable_rb hold_rb zapkhn

.control
op
dc vin 1.35 1.95 5m
let y12 = v(in) - v(bp)
let y3xs = v(lp) - v(hp)
let in_level = v(in) - v(vmid)
let lp_level = v(lp) - v(vmid)
let bp_level = v(bp) - v(vmid)
let hp_level = v(hp) - v(vmid)
let n = length(in_level)
let last = n - 1
let centre = floor(n / 2)

* levels at the ends
let lp_low_mv = lp_level[0] * 1e3
let lp_high_mv = lp_level[last] * 1e3
let bp_low_mv = bp_level[0] * 1e3
let bp_high_mv = bp_level[last] * 1e3
let hp_low_mv = hp_level[0] * 1e3
let hp_high_mv = hp_level[last] * 1e3
let y12_low_mv = y12[0] * 1e3
let y12_high_mv = y12[last] * 1e3
let y3xs_low_mv = y3xs[0] * 1e3
let y3xs_high_mv = y3xs[last] * 1e3
print lp_low_mv lp_high_mv bp_low_mv bp_high_mv hp_low_mv hp_high_mv
print y12_low_mv y12_high_mv y3xs_low_mv y3xs_high_mv

* straight line through the centre, slope over +-20 mV
let slope = (lp_level[centre + 4] - lp_level[centre - 4]) / (in_level[centre + 4] - in_level[centre - 4])
let error = abs(lp_level - lp_level[centre] - slope * (in_level - in_level[centre]))
let band = 3m

* edges where the error first leaves 1 % of the 0.3 V span, interpolated
* an edge that never leaves the band is printed at the end of the sweep
let k = centre
while k gt 0
  if error[k] > band
    break
  end
  let k = k - 1
end
let in_linear_low_mv = in_level[0] * 1e3
if error[k] > band
  let in_linear_low_mv = (in_level[k] + (in_level[k + 1] - in_level[k]) * (error[k] - band) / (error[k] - error[k + 1])) * 1e3
end
let k = centre
while k lt last
  if error[k] > band
    break
  end
  let k = k + 1
end
let in_linear_high_mv = in_level[last] * 1e3
if error[k] > band
  let in_linear_high_mv = (in_level[k - 1] + (in_level[k] - in_level[k - 1]) * (band - error[k - 1]) / (error[k] - error[k - 1])) * 1e3
end
let lp_gain = slope
let lp_error_max_mv = vecmax(error) * 1e3
print lp_gain in_linear_low_mv in_linear_high_mv lp_error_max_mv
.endc

.end
