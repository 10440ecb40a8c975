* dac_blk: trim_dac static transfer into Z held at 0.8 V
.include ../ip/trim_dac.sp

VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IIB vddb ib 10u
VZ z 0 0.8

VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 0
VHALF half 0 0

XDAC d0 d1 d2 d3 d4 d5 half z vref ib vdd 0 trim_dac

.control
set num_threads=1
save i(vz) i(vdd) v(vdd)
op
let vsup = v(vdd)
set vs = "$&vsup"

* supply current at code 32 from a short transient
alter vd5 dc = $&vsup
tran 10n 2u
meas tran idd avg i(vdd) from=1u to=2u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

set ilist = ( )
set ncode = 0
repeat 64
  let rest = $ncode
  let lev0 = $vs*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  let lev1 = $vs*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  let lev2 = $vs*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  let lev3 = $vs*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  let lev4 = $vs*(rest - 2*floor(rest/2))
  let rest = floor(rest/2)
  let lev5 = $vs*(rest - 2*floor(rest/2))
  alter vd0 dc = $&lev0
  alter vd1 dc = $&lev1
  alter vd2 dc = $&lev2
  alter vd3 dc = $&lev3
  alter vd4 dc = $&lev4
  alter vd5 dc = $&lev5
  op
  let iv = i(vz)
  set ilist = ( $ilist "$&iv" )
  let nxt = $ncode + 1
  set ncode = "$&nxt"
end

let vsup = $vs
alter vd5 dc = $&vsup
alter vd0 dc = 0
alter vd1 dc = 0
alter vd2 dc = 0
alter vd3 dc = 0
alter vd4 dc = 0
alter vhalf dc = $&vsup
op
let ihalf = i(vz)
set ihalf_s = "$&ihalf"

* output impedance at code 63 and capacitance at Z
let vsup = $vs
alter vhalf dc = 0
alter vd0 dc = $&vsup
alter vd1 dc = $&vsup
alter vd2 dc = $&vsup
alter vd3 dc = $&vsup
alter vd4 dc = $&vsup
alter vz dc = 0.75
op
let ilo = i(vz)
set ilo_s = "$&ilo"
alter vz dc = 0.85
op
let ihi = i(vz)
set ihi_s = "$&ihi"
alter vz dc = 0.8
alter vz acmag = 1
ac lin 1 1meg 1meg
let cz = abs(imag(i(vz)))/(2*pi*1e6)
set cz_s = "$&cz"

let icode = vector(64)
let k = 0
foreach val $ilist
  let icode[k] = $val
  let k = k + 1
end
let ihalf = $ihalf_s

let lsb = (icode[63] - icode[0])/63
let dnl = 0
let k = 0
while k < 63
  let d = abs((icode[k+1] - icode[k])/lsb - 1)
  if d > dnl
    let dnl = d
  end
  let k = k + 1
end
let lsb_ua = lsb*1e6
let i_code0_ua = icode[0]*1e6
let i_code32_ua = icode[32]*1e6
let i_code63_ua = icode[63]*1e6
let half_ua = (icode[32] - ihalf)*1e6
echo "lsb_ua = $&lsb_ua"
echo "i_code0_ua = $&i_code0_ua"
echo "i_code32_ua = $&i_code32_ua"
echo "i_code63_ua = $&i_code63_ua"
echo "half_ua = $&half_ua"
echo "dnl_lsb = $&dnl"
let zout_mohm = 0.1/abs($ihi_s - $ilo_s)/1e6
let cz_ff = $cz_s*1e15
echo "zout_mohm = $&zout_mohm"
echo "cz_ff = $&cz_ff"
.endc
.end
