* loop_buf: miller_buf transimpedance loop gain (Middlebrook double injection at VM)
.param temp=27
.include ../ip/miller_buf.sp
.include ../ip/rgain.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IIB vdd ib 10u

* R1 held at VR1, carries no current
VR1 vr1 0 {0.25*vdd}

XBUF vref vm out ib vdd 0 miller_buf
XRG vr1 vr1 z out 0 rgain
CL out 0 2p

* Z stand-in for the conveyor copy and the DAC
CZ z 0 0.4p
RZ z zq 200k
VZQ zq 0 0.8

* loop break between Z and VM
VFB z bk 0
VINJ vm bk dc 0 ac 0
IINJ 0 bk dc 0 ac 0

.control
set num_threads=1
save v(bk) v(vm) i(vfb) i(vinj)
alter vinj acmag=1
ac dec 40 1k 1g
let tv = -v(bk)/v(vm)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let ti = i(vfb)/i(vinj)
let tl = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let pm = 0
let ugf = 0
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let ugf_mhz = ugf/1e6
  echo "pm_deg = $&pm"
  echo "ugf_mhz = $&ugf_mhz"
end
let dc_db = tdb[0]
echo "loop_dc_db = $&dc_db"
.endc
.end
