Autonul offset drift after a 27 C calibration, per mismatch sample

.include follower_trim.inc

* TRIM CODE
* The search sets the code on TRIMCODE with alter.
vcode trimcode 0 0

.control
set num_threads=1
set numdgt=12

* Every op makes a new plot, so results are carried in variables.

* SEARCH AT 27 C
* The follower's own offset sign stands in for the comparator, MSB first.
option temp=27
set code = 0
set weight = 2048
foreach bit 11 10 9 8 7 6 5 4 3 2 1 0
  let trial = $code + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  op
  if v(out) - v(ref) <= 0
    set code = $trial
  end
  let half_weight = $weight / 2
  set weight = "$&half_weight"
end

* HOLD THE CODE
alter vcode dc = $code
op
let offset = v(out) - v(ref)
set offset_27 = "$&offset"
option temp=-40
op
let offset = v(out) - v(ref)
set offset_cold = "$&offset"
option temp=125
op
let offset = v(out) - v(ref)
set offset_hot = "$&offset"

let cal_offset_uv = abs($offset_27) * 1e6
let drift_cold_uv = ($offset_cold - $offset_27) * 1e6
let drift_hot_uv = ($offset_hot - $offset_27) * 1e6
let drift_uv = max(abs(drift_cold_uv), abs(drift_hot_uv))
echo "code = $code"
echo "cal_offset_uv = $&cal_offset_uv"
echo "drift_cold_uv = $&drift_cold_uv"
echo "drift_hot_uv = $&drift_hot_uv"
echo "drift_uv = $&drift_uv"

* RUN TIME
rusage totalcputime
.endc

.end
