* op_ddcc: conveyor headroom with X at its top, shifter sources and fold sinks
.param vcm=0.2
.param vdiff=0.05
.include ../ip/ddcc_in.sp
.include ../ip/ddcc_out.sp
.include conveyor_loop.inc

* inputs through 100 ohm, split differential that drives X up
Vy1 y1s 0 {vcm + vdiff/2}
Vy2 y2s 0 {vcm - vdiff/2}
R1y y1s y1 100
R2y y2s y2 100

* Z into the 0.8 V virtual ground
Vz z 0 0.8

Xin y1 y2 y3 x outp outn ib_in vdd 0 ddcc_in
Xout outp outn x z ib_out vdd 0 ddcc_out

.control
set num_threads=1
op

* shifter top sources, VDD to each shifter output
let vsd_s1 = v(vdd) - v(xin.s1)
let vsd_s2 = v(vdd) - v(xin.s2)
let vsd_s3 = v(vdd) - v(xin.s3)
let vsd_sx = v(vdd) - v(xin.sx)
let shifter = vsd_s1
if vsd_s2 < shifter
  let shifter = vsd_s2
end
if vsd_s3 < shifter
  let shifter = vsd_s3
end
if vsd_sx < shifter
  let shifter = vsd_sx
end

* fold sinks under the pairs
let fold = v(xin.f1)
if v(xin.f2) < fold
  let fold = v(xin.f2)
end
if v(xin.f3) < fold
  let fold = v(xin.f3)
end
if v(xin.fx) < fold
  let fold = v(xin.fx)
end

* X must sit near VR1 + vdiff, or the loop did not settle and no figure is printed
let x_over_mv = (v(x) - v(vr1))*1000
let follow = (v(x) - v(y3))/(v(y1) - v(y2))
if abs(follow - 1) < 0.1
  let shifter_vsd_min_mv = shifter*1000
  let fold_vds_min_mv = fold*1000
  let x_sink_vds_mv = v(xout.nx)*1000
  let x_cascode_vds_mv = (v(x) - v(xout.nx))*1000
  echo "shifter_vsd_min_mv = $&shifter_vsd_min_mv"
  echo "fold_vds_min_mv = $&fold_vds_min_mv"
  echo "x_over_vr1_mv = $&x_over_mv"
  echo "x_sink_vds_mv = $&x_sink_vds_mv"
  echo "x_cascode_vds_mv = $&x_cascode_vds_mv"
else
  echo "op_ddcc: X is $&x_over_mv mV over VR1, the loop did not follow"
end
.endc
.end
