* op_ddcc: conveyor headroom, each stack device's VDS against its own VDSAT, X at both ends
.param vcm=0.2
.param vdiff=0.05
.csparam vcm_c={vcm}
.csparam vdiff_c={vdiff}
.include ../ip/kernelbridge.sp
.include conveyor_loop.inc

* inputs through 100 ohm, split differential, swapped in the control block
Vy1 y1s 0 {vcm + vdiff/2}
Vy2 y2s 0 {vcm - vdiff/2}
R1y y1s y1 100
R2y y2s y2 100

* Z into the 0.8 V virtual ground
Vz z 0 0.8

* the conveyor as in kernelbridge, with its inner nets at the top
Xcore y1 y2 y3 x s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3 nx q1 q2 q3 qx vdd 0 ddcc_in
Xfold s1 s2 s3 sx w1 w2 w3 wx n1 n2 n3 nx q1 q2 q3 qx x outp outn ib_in vdd 0 ddcc_fold
Xout outp outn x z ib_out vdd 0 ddcc_out

* Replica stacks of the core, one for each shifter follower and pair half. Ideal copies of the
* core's port voltages drive them, so they load nothing. A drawn core has renumbered devices
* that cannot be probed, and these read the same operating point from its node voltages.
En1 cn1 0 n1 0 1
En2 cn2 0 n2 0 1
En3 cn3 0 n3 0 1
Enx cnx 0 nx 0 1
Eq1 cq1 0 q1 0 1
Eq2 cq2 0 q2 0 1
Eq3 cq3 0 q3 0 1
Eqx cqx 0 qx 0 1
Es1 cs1 0 s1 0 1
Es2 cs2 0 s2 0 1
Es3 cs3 0 s3 0 1
Esx csx 0 sx 0 1
Ew1 cw1 0 w1 0 1
Ew2 cw2 0 w2 0 1
Ew3 cw3 0 w3 0 1
Ewx cwx 0 wx 0 1
Ex cx 0 x 0 1
Ey1 cy1 0 y1 0 1
Ey2 cy2 0 y2 0 1
Ey3 cy3 0 y3 0 1

XRf1 cs1 ef1 0 sky130_fd_pr__res_high_po_1p41 l=30
XUf1 mf1 cy1 ef1 cw1 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCf1 cn1 cy1 mf1 cw1 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
XRf2 cs2 ef2 0 sky130_fd_pr__res_high_po_1p41 l=30
XUf2 mf2 cy2 ef2 cw2 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCf2 cn2 cy2 mf2 cw2 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
XRf3 cs3 ef3 0 sky130_fd_pr__res_high_po_1p41 l=30
XUf3 mf3 cy3 ef3 cw3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCf3 cn3 cy3 mf3 cw3 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
XRfx csx efx 0 sky130_fd_pr__res_high_po_1p41 l=30
XUfx mfx cx efx cwx sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCfx cnx cx mfx cwx sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
XRp1 cs2 ep1 0 sky130_fd_pr__res_high_po_1p41 l=30
XUp1 mp1 cy1 ep1 cw2 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCp1 cq1 cy1 mp1 cw2 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
XRp2 cs1 ep2 0 sky130_fd_pr__res_high_po_1p41 l=30
XUp2 mp2 cy2 ep2 cw1 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCp2 cq2 cy2 mp2 cw1 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
XRp3 csx ep3 0 sky130_fd_pr__res_high_po_1p41 l=30
XUp3 mp3 cy3 ep3 cwx sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCp3 cq3 cy3 mp3 cwx sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38
XRpx cs3 epx 0 sky130_fd_pr__res_high_po_1p41 l=30
XUpx mpx cx epx cw3 sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCpx cqx cx mpx cw3 sky130_fd_pr__pfet_01v8_lvt w=300 l=0.7 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.38

.control
set num_threads=1
let unit = 1e3
let cascode = 1e3
let sink = 1e3
let shifter = 1e3
let shifter_vsd = 1e3
let fold_node = 1e3
let x_sink = 1e3
let x_cascode = 1e3
let load = 1e3
let follower_dev = 0
let followed = 1
foreach side 1 -1
  let y1dc = vcm_c + $side*vdiff_c/2
  let y2dc = vcm_c - $side*vdiff_c/2
  alter vy1 dc = y1dc
  alter vy2 dc = y2dc
  op

* X must follow, or the loop did not settle and no figure is printed
  let follow = (v(x) - v(y3))/(v(y1) - v(y2))
  if abs(follow - 1) gt 0.1
    let followed = 0
  end

* replica units and cascodes, fold sinks and shunts
  let m = (abs(@m.xuf1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xuf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcf1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xuf2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xuf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcf2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xuf3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xuf3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcf3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcf3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xufx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xufx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcfx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcfx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xup1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xup2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xup3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xup3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcp3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcp3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xupx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xupx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt unit
    let unit = m
  end
  let m = (abs(@m.xcpx.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcpx.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt cascode
    let cascode = m
  end
  let m = (abs(@m.xfold.xfk10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xfk10.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xpk10.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xpk10.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xfs1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfold.xfs1.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  if m lt shifter
    let shifter = m
  end
  let m = (abs(@m.xfold.xfk20.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xfk20.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xpk20.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xpk20.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xfs2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfold.xfs2.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  if m lt shifter
    let shifter = m
  end
  let m = (abs(@m.xfold.xfk30.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xfk30.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xpk30.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xpk30.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xfs3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfold.xfs3.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  if m lt shifter
    let shifter = m
  end
  let m = (abs(@m.xfold.xfkx0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xfkx0.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xpkx0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xfold.xpkx0.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt sink
    let sink = m
  end
  let m = (abs(@m.xfold.xfsx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xfold.xfsx.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  if m lt shifter
    let shifter = m
  end

* shifter loads on their degenerated line
  let m = (abs(@m.xfold.xfi1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfold.xfi1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt load
    let load = m
  end
  let m = (abs(@m.xfold.xfi2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfold.xfi2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt load
    let load = m
  end
  let m = (abs(@m.xfold.xfi3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfold.xfi3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt load
    let load = m
  end
  let m = (abs(@m.xfold.xfix.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xfold.xfix.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
  if m lt load
    let load = m
  end

* The four follower currents against their mean. A loop whose sink or load sits on the wrong
* line, or whose load resistor is off, moves its own follower by tenths of a microamp or more.
  let i1 = abs(@m.xuf1.msky130_fd_pr__pfet_01v8_lvt[id])
  let i2 = abs(@m.xuf2.msky130_fd_pr__pfet_01v8_lvt[id])
  let i3 = abs(@m.xuf3.msky130_fd_pr__pfet_01v8_lvt[id])
  let ix = abs(@m.xufx.msky130_fd_pr__pfet_01v8_lvt[id])
  let imean = (i1 + i2 + i3 + ix)/4
  let m = abs(i1/imean - 1)*100
  if m gt follower_dev
    let follower_dev = m
  end
  let m = abs(i2/imean - 1)*100
  if m gt follower_dev
    let follower_dev = m
  end
  let m = abs(i3/imean - 1)*100
  if m gt follower_dev
    let follower_dev = m
  end
  let m = abs(ix/imean - 1)*100
  if m gt follower_dev
    let follower_dev = m
  end
  let follower_ua = imean*1e6

* shifter top sources and fold nodes as voltages
  foreach node s1 s2 s3 sx
    let m = (v(vdd) - v($node))*1000
    if m lt shifter_vsd
      let shifter_vsd = m
    end
  end
  foreach node q1 q2 q3 qx
    let m = v($node)*1000
    if m lt fold_node
      let fold_node = m
    end
  end

* X sink and cascode in ddcc_out
  let m = (abs(@m.xout.xonx0.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xout.xonx0.msky130_fd_pr__nfet_01v8_lvt[vdsat]))*1000
  if m lt x_sink
    let x_sink = m
  end
  let m = (abs(@m.xout.xcnx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xout.xcnx.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  if m lt x_cascode
    let x_cascode = m
  end
end

if followed
  let sat_min = unit
  if cascode lt sat_min
    let sat_min = cascode
  end
  if sink lt sat_min
    let sat_min = sink
  end
  if shifter lt sat_min
    let sat_min = shifter
  end
  if load lt sat_min
    let sat_min = load
  end
  let x_sat_min = x_sink
  if x_cascode lt x_sat_min
    let x_sat_min = x_cascode
  end
  echo "sat_min_mv = $&sat_min"
  echo "x_sat_min_mv = $&x_sat_min"
  echo "unit_sat_mv = $&unit"
  echo "cascode_sat_mv = $&cascode"
  echo "sink_sat_mv = $&sink"
  echo "shunt_sat_mv = $&shifter"
  echo "shifter_vsd_min_mv = $&shifter_vsd"
  echo "fold_vds_min_mv = $&fold_node"
  echo "x_sink_sat_mv = $&x_sink"
  echo "x_cascode_sat_mv = $&x_cascode"
  echo "load_sat_mv = $&load"
else
  echo "op_ddcc: X does not follow a 50 mV step within 10 %"
end

* printed either way, since a loop with a broken setter can also stop X from following
echo "follower_dev_pct = $&follower_dev"
echo "follower_mean_ua = $&follower_ua"
.endc
.end
