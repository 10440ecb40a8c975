* dac_ref: closed-loop response of the trim reference, VREF to the replica string's top
.include ../ip/trim_dac.sp

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref_src 0 dc 0.8 ac 1
RREF vref_src vref 10
IIB vddb ib 10u
VZ z 0 0.8

* code 32, HALF off
VLO lo 0 0
VHI hi 0 {vdd}
XDAC lo lo lo lo lo hi lo z vref ib vdd 0 trim_dac

.control
set num_threads=1
save v(xdac.rt) v(vref)
ac dec 40 1k 1G
let response = db(v(xdac.rt)/v(vref))
meas ac flat find response at=1k
meas ac top max response
if flat gt -1
  let peaking = top - flat
  let follow = mag(v(xdac.rt)[0]/v(vref)[0])
  meas ac f3 when response=-3 fall=1
  let bw = f3/1e6
  echo "peaking_db = $&peaking"
  echo "ref_bw_mhz = $&bw"
  echo "ref_follow = $&follow"
end
.endc
.end
