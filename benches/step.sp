* kernelbridge step: 50 mV differential step, overshoot, settling to 0.1 % and ringing left 1 us later
.param vcm=0.2 leg=0.0125
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

* each input moves 25 mV in 1 ns at 0.3 us, so INP - INN goes from -25 to +25 mV at vcm
* OUT moves about 0.4 V inside its 0.4 to 1.2 V range, so the 0.1 % band is 0.4 mV.
VINP inp_src 0 dc {vcm-leg} pwl(0 {vcm-leg} 0.3u {vcm-leg} 0.301u {vcm+leg})
VINN inn_src 0 dc {vcm+leg} pwl(0 {vcm+leg} 0.3u {vcm+leg} 0.301u {vcm-leg})
RINP inp_src inp 100
RINN inn_src inn 100

VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out)
tran 0.2n 1.5u

* a failed meas leaves the sentinel in place
let before = -1
let final = -1
let peak = -1
let high = -1
let low = -1
let settle_at = -1
meas tran before find v(out) at=0.29u
meas tran final find v(out) at=1.49u
meas tran peak max v(out) from=0.3u to=1.49u
meas tran high max v(out) from=1.2u to=1.49u
meas tran low min v(out) from=1.2u to=1.49u

* settling band of 0.1 % of the step
let step_v = final - before
let band = 0.001*abs(step_v)
let deviation = abs(v(out) - final)
meas tran settle_at when deviation=band cross=last

let measured = (before gt 0) and (final gt 0) and (peak gt 0) and (high gt 0) and (low gt 0) and (settle_at gt 0.3u)
if measured and (step_v gt 0.2)
  let ring_mv = (high - low)*1000
  let overshoot_pct = 100*(peak - final)/step_v
  let settle_ns = (settle_at - 0.3u)*1e9
  let step_mv = step_v*1000
  echo "step_ring_mv = $&ring_mv"
  echo "step_overshoot_pct = $&overshoot_pct"
  echo "step_settle_ns = $&settle_ns"
  echo "step_out_mv = $&step_mv"
else
  echo "step: a measure failed or OUT did not step"
end
.endc
.end
