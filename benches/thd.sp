* kernelbridge thd: 100 kHz tone at 0.8 Vpp output, 4 periods after 1 of settling
.param vcm=0.2
.param vpk=0.0504
.include ../ip/kernelbridge.sp
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

* 0.4 V peak at OUT needs 50.4 mV peak between the inputs
VINP inp_src 0 dc {vcm} sin({vcm} {vpk/2} 100k 0 0 0)
VINN inn_src 0 dc {vcm} sin({vcm} {vpk/2} 100k 0 0 180)
RINP inp_src inp 100
RINN inn_src inn 100

VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out)
tran 5n 51u 9u 5n

set wr_singlescale
set wr_vecnames
wrdata thd.dat v(out)
.endc
.end
