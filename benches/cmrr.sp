* kernelbridge cmrr: differential and common-mode gain at 10 kHz on one mismatch draw
.param vcm=0.2
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

VINP inp_src 0 dc {vcm} ac 0.5
VINN inn_src 0 dc {vcm} ac 0.5 180
RINP inp_src inp 100
RINN inn_src inn 100

VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo lo lo lo lo lo hi vdd 0 kb_amp
CL out 0 2p

.control
set num_threads=1
save v(out)
ac lin 1 10k 10k
let result = mag(v(out))
set adm = "$&result"

* same draw, both inputs in phase at 1 V
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 0
ac lin 1 10k 10k
let acm = mag(v(out))

let cmrr = 20*log10($adm/acm)
let gdm = 20*log10($adm)
echo "cmrr_db = $&cmrr"
echo "gain_dm_db = $&gdm"
.endc
.end
