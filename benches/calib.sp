Autonul calibration at gain 32, inputs at REF through the Hall plate model

* The 1 mV step at 1.5 ms measures the gain in the same run. The clock keeps running.
.param step_at = 1.5m
.param ramp = 10u
.param clock_pulses = 0
.include whole.inc

.control
set num_threads=1
save v(vdd) v(xdut.vbt) v(out) v(ref) v(done) v(rst_n) v(xdut.strobe) v(xdut.clkbuf) v(xdut.xcmp.lp) v(xdut.xcmp.lm)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)
tran 50n 1.7m 0 200n

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
wrdata calib_wave.txt v(out) v(ref) v(done) v(xdut.strobe) v(vdd) v(xdut.vbt) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+ v(t6) v(t7) v(t8) v(t9) v(t10) v(t11)

meas tran t_release when v(rst_n)=half rise=1
meas tran t_done when v(done)=half rise=1
let done_ms = (t_done - t_release) * 1e3
echo "done_ms = $&done_ms"

* GMREF START-UP
* time from the start of the supply ramp until VBT stays within 5 mV of its value
* at DONE, up to the reset release at 60 us. Later trim edges kick VBT for a few us.
meas tran vbt_done find v(xdut.vbt) at=$&t_done
let vbt_error = abs(v(xdut.vbt) - vbt_done)
meas tran gmref_settle when vbt_error=5m fall=last to=60u
let gmref_settle_us = gmref_settle * 1e6
echo "gmref_settle_us = $&gmref_settle_us"

* offset 100 us after DONE, gain from the step
let t_read = t_done + 100u
meas tran out_cal find v(out) at=$&t_read
meas tran ref_cal find v(ref) at=$&t_read
meas tran out_step find v(out) at=1.65m
meas tran ref_step find v(ref) at=1.65m
let gain = ((out_step - ref_step) - (out_cal - ref_cal)) / 1m
let offset_uv = abs(out_cal - ref_cal) / gain * 1e6
let offset_signed_uv = (out_cal - ref_cal) / gain * 1e6
echo "gain = $&gain"
echo "offset_uv = $&offset_uv"
echo "offset_signed_uv = $&offset_signed_uv"

* final code from the readback pins
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  meas tran level find v(t$bit) at=$&t_read
  if level > half
    let code = code + weight
  end
  let weight = weight * 2
end
echo "code = $&code"

* strobe to a decided latch, worst of the twelve decisions, and its margin to the
* rising clock edge at which the logic samples CMP
let split = abs(v(xdut.xcmp.lp) - v(xdut.xcmp.lm))
let worst_delay = 0
let margin = 0
let k = 1
while k <= 12
  meas tran t_strobe when v(xdut.strobe)=half rise=$&k
  meas tran t_decided when split=half rise=$&k
  meas tran t_sample when v(xdut.clkbuf)=half rise=1 from=$&t_strobe
  if t_decided - t_strobe > worst_delay
    let worst_delay = t_decided - t_strobe
    let margin = t_sample - t_decided
  end
  let k = k + 1
end
let strobe_q_ns = worst_delay * 1e9
let strobe_margin_us = margin * 1e6
echo "strobe_q_ns = $&strobe_q_ns"
echo "strobe_margin_us = $&strobe_margin_us"

* RUN TIME
rusage totalcputime
.endc

.end
