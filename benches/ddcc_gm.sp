* ddcc_gm: X follow ratio (V(X) - V(Y3)) / (V(Y1) - V(Y2)) of the conveyor loop at 100 kHz
.param vcm=0.2
.include ../ip/kernelbridge.sp
.include conveyor_loop.inc

* inputs through 100 ohm, differential AC split in halves
Vy1 y1s 0 dc {vcm} ac 0.5
Vy2 y2s 0 dc {vcm} ac 0.5 180
R1y y1s y1 100
R2y y2s y2 100

* Z into the 0.8 V virtual ground
Vz z 0 0.8

Xin y1 y2 y3 x outp outn ib_in vdd 0 conveyor
Xout outp outn x z ib_out vdd 0 ddcc_out

.control
set num_threads=1
save x y1 y2 y3
ac lin 1 100k 100k

* V(X) - V(Y3) follows +(V(Y1) - V(Y2)), so the ratio is near +1.
* The error is taken on the magnitude, as the gain at 100 kHz sees it, and the phase
* (the X loop's closed-loop lag) is printed beside it.
let ratio = (v(x) - v(y3))/(v(y1) - v(y2))
let magnitude = mag(ratio)
let phase_deg = 180/pi*cph(ratio)
if magnitude > 0.5
  let follow_err_pct = abs(magnitude - 1)*100
  let follow_gain_pct = (magnitude - 1)*100
  let vector_err_pct = mag(ratio - 1)*100
  echo "follow_err_pct = $&follow_err_pct"
  echo "follow_gain_pct = $&follow_gain_pct"
  echo "follow_phase_deg = $&phase_deg"
  echo "follow_vector_err_pct = $&vector_err_pct"
else
  echo "ddcc_gm: X does not follow, ratio $&magnitude"
end
.endc
.end
