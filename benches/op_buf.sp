* op_buf: miller_buf operating point with the loop closed, tail headroom and supply current
.include ../ip/miller_buf.sp
.include ../ip/rgain.sp

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IIB vddb ib 10u

VR1 vr1 0 {0.25*vdd}
XBUF vref z out ib vdd 0 miller_buf
XRG vr1 vr1 z out 0 rgain
CL out 0 2p
CZ z 0 0.4p
RZ z zq 200k
VZQ zq 0 0.8

.control
set num_threads=1
save v(xbuf.tail) v(out) i(vdd)
tran 5n 3u
meas tran vtail avg v(xbuf.tail) from=2u to=3u
meas tran vout avg v(out) from=2u to=3u
meas tran idd avg i(vdd) from=2u to=3u
if vtail > 0
  let tail_vds_mv = vtail*1000
  echo "tail_vds_mv = $&tail_vds_mv"
end
let out_mv = vout*1000
echo "out_mv = $&out_mv"
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
