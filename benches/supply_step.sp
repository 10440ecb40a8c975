* kernelbridge supply_step: a 100 mV sag on VDD with 20 ns edges, trim code held
.param vcm=0.2 sag=0.1 edge=20n
.include ../ip/kernelbridge.sp

VDD vdd 0 dc {vdd} pwl(0 {vdd} 0.3u {vdd} {0.3u+edge} {vdd-sag} 1.3u {vdd-sag} {1.3u+edge} {vdd})
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u
VINP inp_src 0 {vcm}
VINN inn_src 0 {vcm}
RINP inp_src inp 100
RINN inn_src inn 100
VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set edge_bench = supply_step
.endc
.include edge_recovery.inc
.end
