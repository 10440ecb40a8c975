* sa_comp: decision delay, sign of small overdrives and kickback into 50 ohm with 2 pF
.param vcm=0.8
.csparam vsupply={vdd}
.include ../ip/sa_comp.sp

* At the default reltol the solver crosses the latch's regeneration in 0.5 ns steps, and at 1.98 V
* one such step can land the latch on the wrong side. A tighter tolerance keeps the steps short.
.option reltol=1e-4

VDD vdd 0 {vdd}

* system clock gated into the comparator clock as on chip
VCLK clk_src 0 pulse({vdd} 0 1u 1n 1n 499n 1u)
RCLK clk_src clk 50
VEN en_src 0 {vdd}
REN en_src cmp_en 50
XGATE clk cmp_en 0 0 vdd vdd clkc sky130_fd_sc_hd__nor2b_1

* overdrive a cycle, changed while the comparator is in reset: +10 -1 +1 -0.1 +0.1 -0.5 +0.5 -10 mV
VINP inp_src 0 pwl(0 {vcm+10m}
+ 1.75u {vcm+10m} 1.751u {vcm-1m}
+ 2.75u {vcm-1m} 2.751u {vcm+1m}
+ 3.75u {vcm+1m} 3.751u {vcm-0.1m}
+ 4.75u {vcm-0.1m} 4.751u {vcm+0.1m}
+ 5.75u {vcm+0.1m} 5.751u {vcm-0.5m}
+ 6.75u {vcm-0.5m} 6.751u {vcm+0.5m}
+ 7.75u {vcm+0.5m} 7.751u {vcm-10m})
RINP inp_src inp 50
CINP inp 0 2p
VINM inm_src 0 {vcm}
RINM inm_src inm 50
CINM inm 0 2p

XDUT inp inm clkc q vdd 0 sa_comp
XLOAD q 0 0 vdd vdd q_buf sky130_fd_sc_hd__buf_2

.ic v(q)=0 v(xdut.qb)={vdd}

.control
set num_threads=1
save v(q) v(clkc) v(inp) v(inp_src) v(inm) v(inm_src)
tran 0.1n 9u 0 0.5n

let vhalf = vsupply/2
let kick = v(inp) - v(inp_src)
let kickm = v(inm) - v(inm_src)
let kickd = abs(kick - kickm)
let kick = abs(kick)

* expected Q at the end of each evaluation
let expect = vector(8)
compose expect values 1 0 1 0 1 0 1 0
let errors = 0
let delays = vector(8)
let late_kick = 0
let late_diff = 0
let peak_kick = 0
let k = 0
while k < 8
  let t_edge = 1u + k*1u
  let t_end = t_edge + 0.45u
  meas tran qend find v(q) at=$&t_end
  if qend > vhalf
    let qbit = 1
  else
    let qbit = 0
  end
  if qbit <> expect[k]
    let errors = errors + 1
  end
  let t_start = t_edge - 10n
  meas tran tclk when v(clkc)=$&vhalf rise=1 td=$&t_start
  meas tran tq when v(q)=$&vhalf cross=1 td=$&t_start
  if (tq > tclk) & (tq < t_end)
    let delays[k] = tq - tclk
  else
    let delays[k] = 1
  end
  let t_late = tclk + 5n
  meas tran kpk max kick from=$&tclk to=$&t_end
  meas tran klate max kick from=$&t_late to=$&t_end
  meas tran dlate max kickd from=$&t_late to=$&t_end
  if kpk > peak_kick
    let peak_kick = kpk
  end
  if klate > late_kick
    let late_kick = klate
  end
  if dlate > late_diff
    let late_diff = dlate
  end
  let k = k + 1
end

let comp_sign_errors = errors
let comp_delay_ns = 1e9*max(delays[1], delays[2])
let comp_delay_small_ns = 1e9*max(delays[3], delays[4])
let comp_kick_peak_mv = 1e3*peak_kick
let comp_kick_mv = 1e3*late_kick
let comp_kick_diff_mv = 1e3*late_diff
echo "comp_sign_errors = $&comp_sign_errors"
echo "comp_delay_ns = $&comp_delay_ns"
echo "comp_delay_small_ns = $&comp_delay_small_ns"
echo "comp_kick_peak_mv = $&comp_kick_peak_mv"
echo "comp_kick_mv = $&comp_kick_mv"
echo "comp_kick_diff_mv = $&comp_kick_diff_mv"
.endc
.end
