Autonul trim DAC, op-amp offset at the trim points as a follower through the reset switches

.include follower_trim.inc

* Currents at the leaves' pins, through the zero-volt sources that .probe adds,
* so that they read the same from a schematic and from an extracted layout.
.probe i(xgm,1) i(xgm,4) i(xlad,1)

.control
set num_threads=1
set numdgt=12

* One operating point per trim point, with the bits set by alter on their sources.
* Offsets go to trim_points.txt through print, which keeps 12 digits where echo
* keeps 6. The previous plot is destroyed first, so that an operating point that
* fails leaves its line out instead of repeating the last one.
echo "" > trim_points.txt
* code 0, each bit alone and all ones give the weights. The multi-bit codes after
* them show how far the DAC is from the sum of its weights.
foreach code 0 1 2 4 8 16 32 64 128 256 512 1024 2048 4095 1023 2047 3071 3072
  destroy all
  let rest = $code
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
    let level = (rest - 2 * floor(rest / 2)) * vdd_level
    alter vtrim$bit dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let offset_$code = v(out) - v(ref)
  print offset_$code >> trim_points.txt

  * GMREF CURRENTS
  if $code = 0
    let gmref_idd = i(xgm:vdd) * 1e6
    let divider = i(xgm:ref) * 1e6
    echo "gmref_idd_ua = $&gmref_idd"
    echo "gmref_divider_ua = $&divider"
  end

  * HEADROOM AT THE ENDS
  if $code = 0 or $code = 4095
    let ladder_vsd = v(vdd) - v(xlad.n11)
    let collector_vds_min = min(v(ma), v(mb))
    let collector_gate_max = max(v(la), v(lb))
    let mirror_vsd_min = v(vdd) - max(v(d1), v(d2))
    echo "ladder_vsd_code{$code}_v = $&ladder_vsd"
    echo "collector_vds_min_code{$code}_v = $&collector_vds_min"
    echo "collector_gate_max_code{$code}_v = $&collector_gate_max"
    echo "mirror_vsd_min_code{$code}_v = $&mirror_vsd_min"
    let replica_vsd_a = v(xgm.cs) - v(xgm.na)
    let replica_vsd_b = v(xgm.cs) - v(xgm.nb)
    let vbt = v(vbt)
    let ladder_bias = i(xlad:vdd) * 1e6
    echo "ladder_bias_code{$code}_ua = $&ladder_bias"
    echo "replica_vsd_a_code{$code}_v = $&replica_vsd_a"
    echo "replica_vsd_b_code{$code}_v = $&replica_vsd_b"
    echo "vbt_code{$code}_v = $&vbt"
  end
end

* RUN TIME
rusage totalcputime
.endc

.end
