* kernelbridge supply_sweep: VDD from 0 to 1.98 V and back to 1.2 V, in DC and as a ramp, set as in ac
.param vcm=0.2
.include ../ip/kernelbridge.sp
.include host_sink.inc

* One sweep variable walks the supply up, then down. The grid is 60 mV from 1.2 to 1.62 V,
* where a second state would show, and coarse elsewhere. The corner's VDD is on it both ways.
* In the transient the same variable ramps in time: up to 1.98 V in 20 us, down to 1.2 V in 10 us.
VS s 0 dc 0 pwl(0 0 20u 12 22u 12 32u 21)
BVDD vdd 0 v=pwl(v(s), 0, 0, 2, 1.0, 3, 1.2, 10, 1.62, 11, 1.8, 12, 1.98, 13, 1.8, 14, 1.62, 21, 1.2)
VCORNER corner 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10

VINP inp_src 0 dc {vcm}
VINN inn_src 0 dc {vcm}
RINP inp_src inp 100
RINN inn_src inn 100

* trim at mid code, calibration off
XAMP inp inn vref ibias out 0 vdd 0 0 0 0 0 0 vdd vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out) v(vdd) v(ibias) v(corner)
dc vs 0 21 1
set wr_singlescale
set wr_vecnames
wrdata supply_sweep.dat v(out) v(vdd) v(ibias) v(corner)

* the same walk as a slow ramp, which follows the state from one instant to the next
tran 20n 32u
wrdata supply_ramp.dat v(out) v(vdd)
.endc
.end
