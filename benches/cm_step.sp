* kernelbridge cm_step: both inputs step 0 to 0.4 V and back with 20 ns edges, trim code held
.param vcm=0 cm_high=0.4 edge=20n
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

* a PWM edge on the shunt moves both pins together
VINP inp_src 0 dc {vcm} pwl(0 {vcm} 0.3u {vcm} {0.3u+edge} {cm_high} 1.3u {cm_high} {1.3u+edge} {vcm})
VINN inn_src 0 dc {vcm} pwl(0 {vcm} 0.3u {vcm} {0.3u+edge} {cm_high} 1.3u {cm_high} {1.3u+edge} {vcm})
RINP inp_src inp 100
RINN inn_src inn 100

* trim at mid code, calibration off
VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set edge_bench = cm_step
.endc
.include edge_recovery.inc
.end
