* loop_shifter: phase margin of the conveyor's four level-shifter loops, Tian's method at each fold node
.param temp=27
.param vcm=0.2
.include ../ip/kernelbridge.sp
.include conveyor_loop.inc

* inputs through 100 ohm
Vy y0 0 {vcm}
R1y y0 y1 100
R2y y0 y2 100

* Z into the 0.8 V virtual ground
Vz z 0 0.8

* Each loop breaks between its shifter cascode's drain in the core and its fold cascode's source,
* the only port that the loop alone passes through. All four probes sit in place, and one at a
* time carries the AC drive.
Vinj1 n1f n1 dc 0 ac 0
Iinj1 0 n1f dc 0 ac 0
Vinj2 n2f n2 dc 0 ac 0
Iinj2 0 n2f dc 0 ac 0
Vinj3 n3f n3 dc 0 ac 0
Iinj3 0 n3f dc 0 ac 0
Vinjx nxf nx dc 0 ac 0
Iinjx 0 nxf dc 0 ac 0

Xcore y1 y2 y3 x s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3 nx q1 q2 q3 qx vdd 0 ddcc_in
Xfold s1 s2 s3 sx w1 w2 w3 wx n1f n2f n3f nxf q1 q2 q3 qx x outp outn ib_in vdd 0 ddcc_fold
Xout outp outn x z ib_out vdd 0 ddcc_out

.control
set num_threads=1
save n1 n1f n2 n2f n3 n3f nx nxf vinj1#branch vinj2#branch vinj3#branch vinjx#branch
set pm_min = 1000
set ugf_min = 1000
set gain_min = 1000
set crossed = 0
foreach loop 1 2 3 x
  alter vinj{$loop} acmag = 1
  ac dec 40 1k 10g
  set voltage_plot = $curplot
  alter vinj{$loop} acmag = 0
  alter iinj{$loop} acmag = 1
  ac dec 40 1k 10g
  alter iinj{$loop} acmag = 0

  let tv = -{$voltage_plot}.v(n{$loop})/{$voltage_plot}.v(n{$loop}f)
  let ti = vinj{$loop}#branch/(1 - vinj{$loop}#branch)
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let ugf = 0
  meas ac ugf when tdb=0 fall=1
  meas ac ph_ugf find tph when tdb=0 fall=1
  meas ac dc_gain find tdb at=1e3
* the unwrapped phase can start a turn away, so the margin is taken modulo 360 degrees
  let pm = 180 + ph_ugf
  let pm = pm - 360*(pm gt 180) + 360*(pm lt -180)
  let ugf_mhz = ugf/1e6
  set pm_s = "$&pm"
  set ugf_s = "$&ugf_mhz"
  set gain_s = "$&dc_gain"
  echo "loop $loop: pm $pm_s deg, ugf $ugf_s MHz, loop gain $gain_s dB"
  if $ugf_s gt 0
    set crossed = "$crossed + 1"
  end
  if $pm_s lt $pm_min
    set pm_min = $pm_s
  end
  if $ugf_s lt $ugf_min
    set ugf_min = $ugf_s
  end
  if $gain_s lt $gain_min
    set gain_min = $gain_s
  end
end

let crossings = $crossed
if crossings eq 4
  echo "pm_deg = $pm_min"
  echo "ugf_mhz = $ugf_min"
  echo "loop_gain_db = $gain_min"
else
  echo "loop: not every shifter loop crossed unity gain"
end
.endc
.end
