* kernelbridge model bench: gain at 100 kHz and the closed-loop pole of the amplifier
.include header.spice
.include cells.spice
.include kernelbridge_sar.sp
.param vcm=0.2

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u
VINP inp_src 0 dc {vcm} ac 0.5
VINN inn_src 0 dc {vcm} ac 0.5 180
RINP inp_src inp 100
RINN inn_src inn 100

* code 32, CAL low
VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out)
ac dec 40 1k 1G
let gain = mag(v(out))
meas ac gain_low find gain at=100k
let corner = gain_low/sqrt(2)
meas ac pole when gain=corner fall=1
echo "level gain $&gain_low"
echo "level pole $&pole"
.endc
.end
