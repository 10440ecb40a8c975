* loop_ddcc: phase margin of the conveyor's X-follower loop, Tian's method at X
.param temp=27
.include ../ip/kernelbridge.sp
.include conveyor_loop.inc

* inputs through 100 ohm
Vy y0 0 0.2
R1y y0 y1 100
R2y y0 y2 100

* Z into the 0.8 V virtual ground
Vz z 0 0.8

* break between the output stage and the rest of X
Vinj x xd dc 0 ac 1
Iinj 0 x dc 0 ac 0

Xin y1 y2 y3 x outp outn ib_in vdd 0 conveyor
Xout outp outn xd z ib_out vdd 0 ddcc_out

.control
set num_threads=1
save x xd vinj#branch
ac dec 40 1k 10g
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 40 1k 10g

let tv = -ac1.v(xd)/ac1.v(x)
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
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
  echo "loop_gain_db = $&dc_gain"
else
  echo "loop: no unity-gain crossing"
end
.endc
.end
