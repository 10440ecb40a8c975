* kernelbridge supply_step: a 100 mV sag on VDD with 20 ns edges, trim code held
.param vcm=0.2 sag=0.1 edge=20n
.include ../ip/kernelbridge.sp

VDD vdd 0 dc {vdd} pwl(0 {vdd} 0.3u {vdd} {0.3u+edge} {vdd-sag} 1.3u {vdd-sag} {1.3u+edge} {vdd})
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u
VINP inp_src 0 {vcm}
VINN inn_src 0 {vcm}
RINP inp_src inp 100
RINN inn_src inn 100
VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out)
tran 0.2n 2.3u
let band = 4m
let settle_worst = -1
let peak_worst = -1
let edges_measured = 0
foreach start 0.3u 1.3u
  let t0 = $start
  let t1 = t0 + 0.99u
  let before = -1
  let final = -1
  let high = -1
  let low = -1
  let t_before = t0 - 10n
  meas tran before find v(out) at=$&t_before
  meas tran final find v(out) at=$&t1
  meas tran high max v(out) from=$&t0 to=$&t1
  meas tran low min v(out) from=$&t0 to=$&t1
  if (before gt 0) and (final gt 0) and (high gt 0) and (low gt 0)
    let edges_measured = edges_measured + 1
    let peak = max(abs(high - before), abs(low - before))
    if peak gt peak_worst
      let peak_worst = peak
    end
    let settle_at = t0
    if max(abs(high - final), abs(low - final)) gt band
      let deviation = abs(v(out) - final)
      let settle_at = -1
      meas tran settle_at when deviation=band from=$&t0 to=$&t1 cross=last
    end
    if settle_at ge t0
      let settle = settle_at - t0
      if settle gt settle_worst
        let settle_worst = settle
      end
    else
      let edges_measured = edges_measured - 1
    end
  end
end
if edges_measured eq 2
  let settle_ns = settle_worst*1e9
  let peak_mv = peak_worst*1000
  echo "supply_step_settle_ns = $&settle_ns"
  echo "supply_step_peak_mv = $&peak_mv"
end
.endc
.end
