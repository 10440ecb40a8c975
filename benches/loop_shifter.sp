* loop_shifter: phase margin of the conveyor's Y3 level-shifter loop, Tian's method at N3
.param temp=27
.include ../ip/kernelbridge.sp
.include conveyor_loop.inc

* inputs through 100 ohm
Vy y0 0 0.2
R1y y0 y1 100
R2y y0 y2 100

* Z into the 0.8 V virtual ground
Vz z 0 0.8

* The break sits between the Y3 shifter cascode's drain in the core and the fold cascode's
* source, the only port that the loop alone passes through.
Vinj n3f n3 dc 0 ac 1
Iinj 0 n3f dc 0 ac 0

Xcore y1 y2 y3 x s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3 nx q1 q2 q3 qx 0 ddcc_in
Xfold s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3f nx q1 q2 q3 qx x outp outn ib_in vdd 0 ddcc_fold
Xout outp outn x z ib_out vdd 0 ddcc_out

.control
set num_threads=1
save n3 n3f vinj#branch
ac dec 40 1k 10g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10g

let tv = -ac1.v(n3)/ac1.v(n3f)
let ti = ac2.vinj#branch/(1 - ac2.vinj#branch)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph when tdb=0 fall=1
meas ac dc_gain find tdb at=1e3
if ugf > 0
  let ugf_mhz = ugf/1e6
  let pm_deg = 180 + ph_ugf
* the unwrapped phase can start a turn away, so the margin is taken modulo 360 degrees
  if pm_deg gt 180
    let pm_deg = pm_deg - 360
  end
  if pm_deg lt -180
    let pm_deg = pm_deg + 360
  end
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "loop_gain_db = $&dc_gain"
else
  echo "loop: no unity-gain crossing"
end
.endc
.end
