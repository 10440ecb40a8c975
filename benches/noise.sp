* kernelbridge noise: input-referred noise at 100 kHz from .noise, and R1's own 4kTR
.param vcm=0.2
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

* the differential source is VD, in series with the INP side
VINP inp_cm 0 dc {vcm}
VD inp_src inp_cm dc 0 ac 1
VINN inn_src 0 dc {vcm}
RINP inp_src inp 100
RINN inn_src inn 100

VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
noise v(out) vd lin 1 100k 100k 1
setplot noise1
let vn = inoise_spectrum*1e9
let gain = onoise_spectrum/inoise_spectrum

* R1's two units, referred to the input; 4kTR of 2 kOhm is 5.75 nV/rtHz at 27 C
let r1_out = sqrt(onoise_r.xamp.xr.xr1a.x0.rbody^2 + onoise_r.xamp.xr.xr1a.x0.rhead^2 + onoise_r.xamp.xr.xr1b.x0.rbody^2 + onoise_r.xamp.xr.xr1b.x0.rhead^2)
let r1 = r1_out/gain*1e9
echo "vn_nv = $&vn"
echo "r1_noise_nv = $&r1"
echo "noise_gain = $&gain"
.endc
.end
