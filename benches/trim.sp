Autonul trim DAC, op-amp offset at the trim points as a follower through the reset switches

.include follower_trim.inc

* Currents at the leaves' pins, through the zero-volt sources that .probe adds,
* so that they read the same from a schematic and from an extracted layout.
.probe i(xgm,1) i(xgm,4) i(xlad,1) i(xcol,2) i(xcol,3) i(xmir,6) i(xmir,7)

* TRIM POINTS
* Point k of the sweep of vindex puts the k-th trim point on TRIMCODE: code 0,
* each bit alone and all ones give the weights, and the multi-bit codes after
* them show how far the DAC is from the sum of its weights.
vindex trimindex 0 0
btrimcode trimcode 0 v = pwl(v(trimindex), 0,0, 1,1, 2,2, 3,4, 4,8, 5,16, 6,32, 7,64,
+ 8,128, 9,256, 10,512, 11,1024, 12,2048, 13,4095, 14,1023, 15,2047, 16,3071, 17,3072)

* 1 in a mismatch sample, 0 on the nominal circuit
vmismatch mismatch 0 {MC_MM_SWITCH}

.control
set num_threads=1
set numdgt=12

* One dc sweep over the trim points, not one op a point: with the extracted trim
* driver, op fell back to source stepping at tt -40 C and ss_cold 27 C, and the
* sweep did in none of the nine runs of the trim driver's configuration, with the
* gap within 0.01 uV of op's. Offsets go to trim_points.txt through
* print, which keeps 12 digits where echo keeps 6. A sweep that stops early
* leaves the later points out, and the post script then fails.
dc vindex 0 17 1
let offset = v(out) - v(ref)
let points = length(offset)
echo "" > trim_points.txt
let k = 0
foreach code 0 1 2 4 8 16 32 64 128 256 512 1024 2048 4095 1023 2047 3071 3072
  if k < points
    let offset_$code = offset[k]
    print offset_$code >> trim_points.txt
  end
  let k = k + 1
end

* GMREF CURRENTS AT CODE 0
let gmref_idd = i(xgm:vdd)[0] * 1e6
let divider = i(xgm:ref)[0] * 1e6
echo "gmref_idd_ua = $&gmref_idd"
echo "gmref_divider_ua = $&divider"

* HEADROOM AT THE ENDS, codes 0 and 4095 (points 0 and 13)
let k = 0
foreach code 0 4095
  if $code = 4095
    let k = 13
  end
  if k < points
    let ladder_vsd = v(vdd)[k] - v(xlad.n11)[k]
    let collector_vds_min = min(v(ma)[k], v(mb)[k])
    let collector_gate_max = max(v(la)[k], v(lb)[k])
    let mirror_vsd_min = v(vdd)[k] - max(v(d1)[k], v(d2)[k])
    echo "ladder_vsd_code{$code}_v = $&ladder_vsd"
    echo "collector_vds_min_code{$code}_v = $&collector_vds_min"
    echo "collector_gate_max_code{$code}_v = $&collector_gate_max"
    echo "mirror_vsd_min_code{$code}_v = $&mirror_vsd_min"
    let replica_vsd_a = v(xgm.cs)[k] - v(xgm.na)[k]
    let replica_vsd_b = v(xgm.cs)[k] - v(xgm.nb)[k]
    let vbt_level = v(vbt)[k]
    let ladder_bias = i(xlad:vdd)[k] * 1e6
    echo "ladder_bias_code{$code}_ua = $&ladder_bias"
    echo "replica_vsd_a_code{$code}_v = $&replica_vsd_a"
    echo "replica_vsd_b_code{$code}_v = $&replica_vsd_b"
    echo "vbt_code{$code}_v = $&vbt_level"
  end
end

* CHAIN GAIN OVER TEMPERATURE
* The collectors and compensation mirrors pass the ladder's LA - LB current to D1 -
* D2. Their gain is read at codes 0, 2048 and 4095 (points 0, 12 and 13) at 27,
* -40 and 125 C, on the nominal circuit only, because nine more operating points in
* each mismatch run would add about a third to the bench's run time. The
* difference of the two currents cancels the junction leakage that reaches D1 and
* D2 alike when hot.
let mismatch_run = v(mismatch)[0]
if mismatch_run = 0
  set drift_max = 0
  foreach point 0 12 13
    alter vindex dc = $point
    option temp=27
    op
    let gain = -(i(xmir:d1) - i(xmir:d2)) / (i(xcol:la) - i(xcol:lb))
    set gain_room = "$&gain"
    option temp=-40
    op
    let gain = -(i(xmir:d1) - i(xmir:d2)) / (i(xcol:la) - i(xcol:lb))
    set gain_cold = "$&gain"
    option temp=125
    op
    let gain = -(i(xmir:d1) - i(xmir:d2)) / (i(xcol:la) - i(xcol:lb))
    set gain_hot = "$&gain"
    let code = v(trimcode)
    set code = "$&code"
    let drift = 100 * max(abs($gain_cold / $gain_room - 1), abs($gain_hot / $gain_room - 1))
    echo "chain_gain_code{$code}_27c = $gain_room"
    echo "chain_gain_code{$code}_m40c = $gain_cold"
    echo "chain_gain_code{$code}_125c = $gain_hot"
    echo "chain_gain_drift_code{$code}_pct = $&drift"
    let drift_max = max($drift_max, drift)
    set drift_max = "$&drift_max"
  end
  echo "chain_gain_drift_pct = $drift_max"
end

* RUN TIME
rusage totalcputime
.endc

.end
