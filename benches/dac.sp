* kernelbridge dac: trim span at codes 0 and 63 against code 32, referred to the input
.param vcm=0.2
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

VINP inp_src 0 dc {vcm}
VINN inn_src 0 dc {vcm}
RINP inp_src inp 100
RINN inn_src inn 100

* trim bits and HALF from DC sources, stepped with alter
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 {vdd}
VHALF half 0 0
VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi half d0 d1 d2 d3 d4 d5 vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1

* each op makes a new plot, so results travel in variables
op
let result = v(out)
set out32 = "$&result"
let result = v(hi)
set high = "$&result"

* gain from a 10 mV input step
alter vinp dc = 0.205
alter vinn dc = 0.195
op
let result = (v(out) - $out32)/(v(inp) - v(inn))
set gain = "$&result"
alter vinp dc = 0.2
alter vinn dc = 0.2

* HALF on at code 32
alter vhalf dc = $high
op
let result = v(out)
set outhalf = "$&result"
alter vhalf dc = 0

* code 0
alter vd5 dc = 0
op
let result = v(out)
set out0 = "$&result"

* code 63
alter vd0 dc = $high
alter vd1 dc = $high
alter vd2 dc = $high
alter vd3 dc = $high
alter vd4 dc = $high
alter vd5 dc = $high
op
let result = v(out)
set out63 = "$&result"

let up = abs($out0 - $out32)/$gain*1000
let down = abs($out63 - $out32)/$gain*1000
let range = up
if down < up
  let range = down
end
let lsb = ($out0 - $out63)/63*1000
let half_lsb = ($outhalf - $out32)*1000/lsb
echo "range_mv = $&range"
echo "trim_code0_mv = $&up"
echo "trim_code63_mv = $&down"
echo "dc_gain = $gain"
echo "out_lsb_mv = $&lsb"
echo "half_step_lsb = $&half_lsb"
.endc
.end
