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

* a lone rgain to read R1's thermal noise across a short on VR1
XRCHK rx 0 rz ro 0 rgain
VRZ rz 0 0
VRO ro 0 0

.control
set num_threads=1
noise v(out) vd dec 10 10k 1meg
meas noise vn_in find inoise_spectrum at=100k
let vn_nv = vn_in*1e9
echo "vn_nv = $&vn_nv"

noise v(rx) vrz dec 10 10k 1meg
meas noise vr1 find onoise_spectrum at=100k
let r1_nv = vr1*1e9
echo "r1_noise_nv = $&r1_nv"
.endc
.end
