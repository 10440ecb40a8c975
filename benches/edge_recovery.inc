* OUT's recovery after the edges at 0.3 us and 1.3 us: the worse edge's time back within 4 mV of
* its final value and the peak move, printed under the name that the deck sets in edge_bench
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

* OUT may never leave the band, and then it settles at the edge itself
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
  echo "{$edge_bench}_settle_ns = $&settle_ns"
  echo "{$edge_bench}_peak_mv = $&peak_mv"
else
  echo "{$edge_bench}: a measure failed on one of the two edges"
end
.endc

