* kernelbridge well_tap: the lifted wells against their shifter nodes through a 20 ns supply ramp
.param vcm=0.2 en_at=1 tone=0 tone_at=0 vdd_start=0 ramp=20n
.include ../ip/kernelbridge.sp
.include whole_circuit.inc
IBIAS ibias 0 10u

.control
set num_threads=1
save v(xdut.xamp.xin.w1) v(xdut.xamp.xin.s1) v(xdut.xamp.xin.w2) v(xdut.xamp.xin.s2)
+ v(xdut.xamp.xin.w3) v(xdut.xamp.xin.s3) v(xdut.xamp.xin.wx) v(xdut.xamp.xin.sx)
tran 1n 3u

* a well below its node forward-biases the followers' source junctions
let lift1 = v(xdut.xamp.xin.w1) - v(xdut.xamp.xin.s1)
let lift2 = v(xdut.xamp.xin.w2) - v(xdut.xamp.xin.s2)
let lift3 = v(xdut.xamp.xin.w3) - v(xdut.xamp.xin.s3)
let liftx = v(xdut.xamp.xin.wx) - v(xdut.xamp.xin.sx)
let low1 = 1
let low2 = 1
let low3 = 1
let lowx = 1
let final = 1
meas tran low1 min lift1
meas tran low2 min lift2
meas tran low3 min lift3
meas tran lowx min liftx
meas tran final find lift1 at=2.99u
let least = low1
if low2 lt least
  let least = low2
end
if low3 lt least
  let least = low3
end
if lowx lt least
  let least = lowx
end
let least_mv = least*1000
let final_mv = final*1000
echo "well_lift_min_mv = $&least_mv"
echo "well_lift_final_mv = $&final_mv"
.endc
.end
