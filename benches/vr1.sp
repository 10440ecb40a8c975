* vr1: VR1 level, load steps and output impedance, and the four IB lines
.include ../ip/bias.sp

VDD vdd 0 {vdd}
IBIAS ibias 0 10u

* IB lines into diode stand-ins at 0.6 V
VLD ld 0 0.6
VLO lo 0 0.6
VLB lb 0 0.6
VLC lc 0 0.6

* R1 load: +25 uA into VR1, then 25 uA out of it, 10 ns edges
ILOAD vr1 0 dc 0 ac 0 pwl(0 0 3u 0 3.01u -25u 5u -25u 5.01u 25u 7u 25u 7.01u 0)
CY3 vr1 0 50f

XB ibias vr1 ld lo lb lc vdd 0 bias

.control
set num_threads=1
save v(vr1) i(vdd) i(vld) i(vlo) i(vlb) i(vlc)
tran 2n 9u
meas tran v0 avg v(vr1) from=2u to=3u
meas tran vin avg v(vr1) from=4.5u to=5u
meas tran vout avg v(vr1) from=6.5u to=7u
meas tran idd avg i(vdd) from=2u to=3u
meas tran i1 avg i(vld) from=2u to=3u
meas tran i2 avg i(vlo) from=2u to=3u
meas tran i3 avg i(vlb) from=2u to=3u
meas tran i4 avg i(vlc) from=2u to=3u
meas tran vmax max v(vr1) from=2.9u to=8u
meas tran vmin min v(vr1) from=2.9u to=8u
let vr1_mv = v0*1000
let step_mv = 1000*max(abs(vin - v0), abs(vout - v0))
let peak_mv = 1000*max(vmax - v0, v0 - vmin)
let idd_ua = -idd*1e6
let ib_all = -1e6*vector(4)
let ib_all[0] = 1e6*i1
let ib_all[1] = 1e6*i2
let ib_all[2] = 1e6*i3
let ib_all[3] = 1e6*i4
let ib_min_ua = vecmin(ib_all)
let ib_max_ua = vecmax(ib_all)
echo "vr1_mv = $&vr1_mv"
echo "vr1_step_mv = $&step_mv"
echo "vr1_peak_mv = $&peak_mv"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "idd_ua = $&idd_ua"

alter iload acmag = 1
ac dec 20 10k 100meg
meas ac zdc find vm(vr1) at=100k
meas ac z10 find vm(vr1) at=10meg
echo "zout_100k_ohm = $&zdc"
echo "zout_10m_ohm = $&z10"
.endc
.end
