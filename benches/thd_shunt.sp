* kernelbridge thd_shunt: 100 kHz tone at 0.8 Vpp output driven as a low-side shunt drives it,
* on INP alone with INN held at the shunt's grounded end; 4 periods after 1 of settling
.param vref_shunt=0.026
.param vpk=0.0504
.include ../ip/kernelbridge.sp
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

* INP runs from -24.4 to 76.4 mV, so the common mode moves from 0.8 to 51.2 mV with the signal
VINP inp_src 0 dc {vref_shunt} sin({vref_shunt} {vpk} 100k 0 0 0)
VINN inn_src 0 dc {vref_shunt}
RINP inp_src inp 100
RINN inn_src inn 100

* trim at mid code, calibration off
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
wrdata thd_shunt.dat v(out)
.endc
.end
