* zcopy: incremental I_Z / I_X of ddcc_out across the X swing, with Z held at 0.8, 0.4 and 1.2 V
.param vdiff=0
.param vzq=0.8
.include ../ip/kernelbridge.sp
.include conveyor_loop.inc

* the conveyor loop sets X from a DC differential at Y1 and Y2
Vy1 y1s 0 dc {0.2 + vdiff/2} ac 0.5
Vy2 y2s 0 dc {0.2 - vdiff/2} ac 0.5 180
R1y y1s y1 100
R2y y2s y2 100

* X pin current through Vmx, Z pin current through Vz
Vmx xo x 0
Vz z 0 {vzq}

Xin y1 y2 y3 x outp outn ib_in vdd 0 conveyor
Xout outp outn xo z ib_out vdd 0 ddcc_out

.control
set num_threads=1
save x vr1 vmx#branch vz#branch
set worst = 0
set count = 0
foreach zq 0.8 0.4 1.2
  set zworst = 0
  set zcount = 0
  alterparam vzq = $zq
  foreach vd -0.05 -0.025 0 0.025 0.05
    alterparam vdiff = $vd
    reset
    op
    let over = (v(x) - v(vr1))*1000
    set x_over = "$&over"
    ac lin 1 1k 1k
    let ratio = vz#branch/vmx#branch
    let error = mag(ratio - 1)*100
    if mag(vmx#branch) > 1e-6
      if error > $worst
        set worst = "$&error"
      end
      if error > $zworst
        set zworst = "$&error"
      end
      let counted = $count + 1
      set count = "$&counted"
      let counted = $zcount + 1
      set zcount = "$&counted"
    end
    echo "zcopy point: Z $zq V, X over VR1 $x_over mV, I_Z/I_X error $&error %"
  end

  * the worst of each Z level as its own figure, once all five points have measured
  if $zcount = 5
    if $zq = 0.8
      echo "zcopy_z08_err_pct = $zworst"
    end
    if $zq = 0.4
      echo "zcopy_z04_err_pct = $zworst"
    end
    if $zq = 1.2
      echo "zcopy_z12_err_pct = $zworst"
    end
  end
end

* every point must have measured
if $count = 15
  echo "zcopy_err_pct = $worst"
else
  echo "zcopy: only $count of 15 points measured"
end
.endc
.end
