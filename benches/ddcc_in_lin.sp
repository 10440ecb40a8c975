* ddcc_in_lin: pair A differential drain current against the input, fold nodes held
.param vcm=0.2
.param vfold=0.13
.param ishift=10u

* inputs through 100 ohm, swept differentially about vcm
Vy1 y1s 0 {vcm}
Vy2 y2s 0 {vcm}
Vd yd 0 0
Ey1 y1t y1s yd 0 0.5
Ey2 y2t y2s yd 0 -0.5
R1y y1t y1 100
R2y y2t y2 100

* pair B at VR1
Vr1 vr1 0 {0.25*vdd}
R3y vr1 y3 100
Rxy vr1 x 100

* fold nodes at their operating point
Vq1 q1 0 {vfold}
Vq2 q2 0 {vfold}
Vq3 q3 0 {vfold}
Vqx qx 0 {vfold}

* The shifter outputs come from VDD in the conveyor, so they must stay below it.
Vdd vdd 0 {vdd}

* Shifter servo, for the bench only. Each follower drain sinks its fold current, and an ideal
* amplifier moves the shifter output until that drain sits at vfold, as the FVF shunt does.
Vref nref 0 {vfold}
Vtop stop 0 1.0
I1 n1 0 {ishift}
I2 n2 0 {ishift}
I3 n3 0 {ishift}
Ix nx 0 {ishift}
Es1 s1 stop nref n1 1000
Es2 s2 stop nref n2 1000
Es3 s3 stop nref n3 1000
Esx sx stop nref nx 1000

* wells 0.3 V above their shifter nodes, as ddcc_fold lifts them
Vw1 w1 s1 0.3
Vw2 w2 s2 0.3
Vw3 w3 s3 0.3
Vwx wx sx 0.3

Xdut y1 y2 y3 x s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3 nx q1 q2 q3 qx vdd 0 ddcc_in

.control
set num_threads=1
save y1 y2 s1 s2 n1 n2 nref vdd i(vq1) i(vq2)
dc vd -50m 50m 2m

* least-squares line through I(Q1) - I(Q2) against V(Y1) - V(Y2)
let vin = v(y1) - v(y2)
let idiff = i(vq1) - i(vq2)
let points = length(vin)
let mx = mean(vin)
let my = mean(idiff)
let slope = mean((vin - mx)*(idiff - my))/mean((vin - mx)*(vin - mx))
let residual = abs(idiff - my - slope*(vin - mx))
let span = vecmax(idiff) - vecmin(idiff)

* the servo must hold both follower drains at vfold across the sweep
let servo_err = vecmax(abs(v(n1) - v(nref)))
if vecmax(abs(v(n2) - v(nref))) > servo_err
  let servo_err = vecmax(abs(v(n2) - v(nref)))
end

let headroom = vecmin(v(vdd) - v(s1))
if vecmin(v(vdd) - v(s2)) < headroom
  let headroom = vecmin(v(vdd) - v(s2))
end

if points = 51 and span > 0 and servo_err < 5m and headroom > 0
  let lin_err_pct = vecmax(residual)/span*100
  let gm_us = abs(slope)*1e6
  let shifter_headroom_mv = headroom*1000
  echo "lin_err_pct = $&lin_err_pct"
  echo "gm_us = $&gm_us"
  echo "shifter_headroom_mv = $&shifter_headroom_mv"
else
  echo "ddcc_in_lin: no figure, $&points points, span $&span A, servo off by $&servo_err V, VDD over S $&headroom V"
end
.endc
.end
