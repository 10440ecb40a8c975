* kernelbridge psrr: input-referred supply rejection, differential gain over the gain from VDD
.param vcm=0.2
.include ../ip/kernelbridge.sp

VDD vdd 0 dc {vdd} ac 0
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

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

* differential input, supply quiet
ac dec 20 5k 2meg
let gain = mag(v(out))
let adm_10k = -1
let adm_100k = -1
let adm_1m = -1
meas ac adm_10k find gain at=10k
meas ac adm_100k find gain at=100k
meas ac adm_1m find gain at=1meg
set dm_10k = "$&adm_10k"
set dm_100k = "$&adm_100k"
set dm_1m = "$&adm_1m"

* supply source alone, inputs quiet
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 20 5k 2meg
let gain = mag(v(out))
let avdd_10k = -1
let avdd_100k = -1
let avdd_1m = -1
meas ac avdd_10k find gain at=10k
meas ac avdd_100k find gain at=100k
meas ac avdd_1m find gain at=1meg

if $dm_10k > 0
  if avdd_10k > 0
    let psrr = 20*log10($dm_10k/avdd_10k)
    echo "psrr_10k_db = $&psrr"
  end
end
if $dm_100k > 0
  if avdd_100k > 0
    let psrr = 20*log10($dm_100k/avdd_100k)
    echo "psrr_100k_db = $&psrr"
  end
end
if $dm_1m > 0
  if avdd_1m > 0
    let psrr = 20*log10($dm_1m/avdd_1m)
    echo "psrr_1m_db = $&psrr"
  end
end
.endc
.end
