* kernelbridge step: 5 mV differential step, ringing left at OUT 1 us later
.param vcm=0.2
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

* 1 ns step on INP at 0.3 us
VINP inp_src 0 dc {vcm} pwl(0 {vcm} 0.3u {vcm} 0.301u {vcm+0.005})
VINN inn_src 0 dc {vcm}
RINP inp_src inp 100
RINN inn_src inn 100

VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out)
tran 1n 1.5u
meas tran before find v(out) at=0.29u
meas tran after find v(out) at=1.5u
meas tran high max v(out) from=1.2u to=1.5u
meas tran low min v(out) from=1.2u to=1.5u
let ring_mv = (high - low)*1000
let step_mv = (after - before)*1000
echo "step_ring_mv = $&ring_mv"
echo "step_out_mv = $&step_mv"
.endc
.end
