.control

* NETS
* The bench sets the stress_ variables to its own net names before this block.
let n_vin = v({$stress_vin})
let n_trk = v({$stress_trk})
let n_trkb = v({$stress_trkb})
let n_vdd = v({$stress_vdd})
let n_vss = v({$stress_vss})

* LIMIT
* A channel counts as off once its gate is a threshold short of both its ends, and only then
* is gate to body judged.
let stress_limit = 1.95
let stress_vth = 0.5
define stress_min(x, y) ((x lt y)*x + (x ge y)*y)
define stress_max(x, y) ((x gt y)*x + (x le y)*y)
define stress_overn(d, g, s, b) ((abs(g-s) gt stress_limit) | (abs(g-d) gt stress_limit) | (abs(d-s) gt stress_limit) | ((g lt stress_min(d, s) + stress_vth) & (abs(g-b) gt stress_limit)))
define stress_overp(d, g, s, b) ((abs(g-s) gt stress_limit) | (abs(g-d) gt stress_limit) | (abs(d-s) gt stress_limit) | ((g gt stress_max(d, s) - stress_vth) & (abs(g-b) gt stress_limit)))
define stress_peakn(d, g, s, b) stress_max(stress_max(abs(g-s), abs(g-d)), stress_max(abs(d-s), (g lt stress_min(d, s) + stress_vth)*abs(g-b)))
define stress_peakp(d, g, s, b) stress_max(stress_max(abs(g-s), abs(g-d)), stress_max(abs(d-s), (g gt stress_max(d, s) - stress_vth)*abs(g-b)))
let stress_count = length(time)
let stress_dt = time[1, stress_count-1] - time[0, stress_count-2]
let stress_worst_ns = 0
let stress_peak_v = 0

* TRANSMISSION GATES
* The nfet and the pfet of every bit between the input and its plate.
foreach bit 9 8 7 6 5 4 3 2 1 0 d
  let n_plate = v({$stress_plate}{$bit})
  let over = stress_overn(n_vin, n_trk, n_plate, n_vss)
  let over_ns = mean(over[1, stress_count-1]*stress_dt)*(stress_count-1)*1e9
  let peak_v = vecmax(stress_peakn(n_vin, n_trk, n_plate, n_vss))
  let stress_worst_ns = stress_max(stress_worst_ns, over_ns)
  let stress_peak_v = stress_max(stress_peak_v, peak_v)
  echo "stress_{$stress_side}_xn{$bit}_ns = $&over_ns"
  echo "stress_{$stress_side}_xn{$bit}_v = $&peak_v"
  let over = stress_overp(n_vin, n_trkb, n_plate, n_vdd)
  let over_ns = mean(over[1, stress_count-1]*stress_dt)*(stress_count-1)*1e9
  let peak_v = vecmax(stress_peakp(n_vin, n_trkb, n_plate, n_vdd))
  let stress_worst_ns = stress_max(stress_worst_ns, over_ns)
  let stress_peak_v = stress_max(stress_peak_v, peak_v)
  echo "stress_{$stress_side}_xp{$bit}_ns = $&over_ns"
  echo "stress_{$stress_side}_xp{$bit}_v = $&peak_v"
end

echo "stress_{$stress_side}_ns = $&stress_worst_ns"
echo "stress_{$stress_side}_peak_v = $&stress_peak_v"
.endc
