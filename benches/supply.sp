Autonul supply current with the clock stopped after calibration

* 30 clock pulses cover the 26 that calibration takes, then CLK rests low.
.param step_at = 10m
.param clock_pulses = 30
* a supply ramp five times slower than calib's, which ends 10 us before the reset release
.param ramp = 50u
.include whole.inc

.control
set num_threads=1
save v(done) v(xdut.vbt) i(vdd)
tran 50n 1.65m 0 200n

meas tran t_done when v(done)=half rise=1

* GMREF START-UP
meas tran vbt_done find v(xdut.vbt) at=$&t_done
let vbt_error = abs(v(xdut.vbt) - vbt_done)
meas tran gmref_settle when vbt_error=5m fall=last to=60u
let gmref_settle_us = gmref_settle * 1e6
echo "gmref_settle_us = $&gmref_settle_us"

meas tran idd_avg avg i(vdd) from=1.55m to=1.65m
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"

* RUN TIME
rusage totalcputime
.endc

.end
