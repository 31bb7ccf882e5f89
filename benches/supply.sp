Autonul supply current with the clock stopped after calibration

* 30 clock pulses cover the 26 that calibration takes, then CLK rests low.
.param step_at = 10m
.param clock_pulses = 30
.include whole.inc

.control
set num_threads=1
save v(done) i(vdd)
tran 50n 1.65m 0 200n

meas tran t_done when v(done)=half rise=1
meas tran idd_avg avg i(vdd) from=1.55m to=1.65m
let idd_ma = -idd_avg * 1e3
echo "idd_ma = $&idd_ma"

* RUN TIME
rusage totalcputime
.endc

.end
