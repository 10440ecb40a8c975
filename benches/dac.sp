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

* trim bits from DC sources, stepped with alter
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 {vdd}
VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo d0 d1 d2 d3 d4 d5 vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out) v(inp) v(inn)

* code 32, then the gain from a 10 mV input step
op
let out32 = v(out)
let vhigh = v(hi)
alter vinp dc = 0.205
alter vinn dc = 0.195
op
let gain = (v(out) - out32)/(v(inp) - v(inn))
alter vinp dc = 0.2
alter vinn dc = 0.2

* code 0
alter vd5 dc = 0
op
let out0 = v(out)

* code 63
alter vd0 dc = $&vhigh
alter vd1 dc = $&vhigh
alter vd2 dc = $&vhigh
alter vd3 dc = $&vhigh
alter vd4 dc = $&vhigh
alter vd5 dc = $&vhigh
op
let out63 = v(out)

let up = abs(out0 - out32)/gain*1000
let down = abs(out63 - out32)/gain*1000
let range = up
if down < up
  let range = down
end
echo "range_mv = $&range"
echo "trim_code0_mv = $&up"
echo "trim_code63_mv = $&down"
echo "dc_gain = $&gain"
.endc
.end
