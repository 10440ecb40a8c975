* kernelbridge ac: differential gain at 100 kHz and -3 dB bandwidth
.param vcm=0.2
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

* inputs through 100 ohm, differential AC split in halves
VINP inp_src 0 dc {vcm} ac 0.5
VINN inn_src 0 dc {vcm} ac 0.5 180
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
ac dec 40 1k 1G
let gain = vdb(out)
meas ac gain_db find gain at=100k
if gain_db > -100
  let g3 = gain_db - 3
  meas ac f3 when gain=g3 fall=1
  let bw = f3/1e6
  echo "gain_db = $&gain_db"
  echo "bw_mhz = $&bw"
end

set wr_singlescale
set wr_vecnames
wrdata ac.dat vdb(out)
.endc
.end
