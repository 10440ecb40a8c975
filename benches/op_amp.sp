* kernelbridge op_amp: the whole amplifier's operating point with a real bias sink
.param vcm=0.2
.include ../ip/kernelbridge.sp
.include host_sink.inc

VDD vdd 0 {vdd}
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
op
if abs(v(out) - v(vref)) gt 0.3
  echo "error: OUT is far from VREF, no working operating point"
end

* the pin and the current that the host's mirror sinks
let pin_mv = v(ibias)*1000
let sink_ua = @m.xsink.msky130_fd_pr__nfet_01v8[id]*1e6
echo "ibias_pin_mv = $&pin_mv"
echo "ibias_sink_ua = $&sink_ua"

* idle current of one output unit of each half, X at rest
let p_ua = abs(@m.xamp.xout.xopx0.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let n_ua = abs(@m.xamp.xout.xonx0.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
let idle = min(p_ua, n_ua)
echo "classab_idle_ua = $&idle"
echo "classab_p_ua = $&p_ua"
echo "classab_n_ua = $&n_ua"

* trim DAC: the cascode bias, the cascodes and the units, VDS less VDSAT
let sat = vector(8)
let sat[0] = abs(@m.xamp.xdac.xmc.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xamp.xdac.xmc.msky130_fd_pr__nfet_01v8[vdsat])
let sat[1] = abs(@m.xamp.xdac.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xdac.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat[2] = abs(@m.xamp.xdac.xc5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xdac.xc5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat[3] = abs(@m.xamp.xdac.xcr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xdac.xcr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat[4] = abs(@m.xamp.xdac.xck.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xamp.xdac.xck.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat[5] = abs(@m.xamp.xdac.xp5_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xdac.xp5_0.msky130_fd_pr__pfet_01v8[vdsat])
let sat[6] = abs(@m.xamp.xdac.xpr0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xdac.xpr0.msky130_fd_pr__pfet_01v8[vdsat])
let sat[7] = abs(@m.xamp.xdac.xpk0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xamp.xdac.xpk0.msky130_fd_pr__pfet_01v8[vdsat])
let dac_sat = vecmin(sat)*1000
let vcp_mv = v(xamp.xdac.vcp)*1000
echo "dac_sat_min_mv = $&dac_sat"
echo "dac_vcp_mv = $&vcp_mv"
.endc
.end
