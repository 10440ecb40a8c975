* kernelbridge offset_hold: offset at a held trim code over -40 to 125 C
.param vcm=0.2
.include ../ip/kernelbridge.sp

VDD vdd 0 {vdd}
VREF vref_src 0 0.8
RREF vref_src vref 10
IBIAS ibias 0 10u

VINP inp_src 0 dc {vcm}
VINN inn_src 0 dc {vcm}
RINP inp_src inp 100
RINN inn_src inn 100

* trim bits from the code on VCODE, stepped with alter; CAL and HALF off
VCODE code 0 dc 0
BD0 d0 0 v={vdd}*(floor(v(code)) - 2*floor(v(code)/2))
BD1 d1 0 v={vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
BD2 d2 0 v={vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
BD3 d3 0 v={vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
BD4 d4 0 v={vdd}*(floor(v(code)/16) - 2*floor(v(code)/32))
BD5 d5 0 v={vdd}*floor(v(code)/32)
VLO lo 0 0
VHI hi 0 {vdd}
XAMP inp inn vref ibias out lo hi lo d0 d1 d2 d3 d4 d5 vdd 0 kb_amp
CL out 0 2p

* the corner's temperature, read back in the control block
Btemp tsense 0 v=temper
Rtemp tsense 0 1meg

.control
set num_threads=1

op
let result = v(tsense)
set home = "$&result"

* search MSB first as the SAR does: a bit stays set while OUT is above VREF
set code = 0
foreach weight 32 16 8 4 2 1
  let trial = $code + $weight
  set trial = "$&trial"
  alter vcode dc = $trial
  op
  if v(out) gt v(vref)
    set code = $trial
  end
end

* the search truncates, so the next code up may be nearer
alter vcode dc = $code
op
let result = (v(out) - v(vref))*1000/7.943
set at_home = "$&result"
set best = $code
if $code lt 63
  let trial = $code + 1
  set trial = "$&trial"
  alter vcode dc = $trial
  op
  let result = (v(out) - v(vref))*1000/7.943
  if abs(result) lt abs($at_home)
    set best = $trial
    set at_home = "$&result"
  end
end

* the nearest code, held at both ends of the range
alter vcode dc = $best
option temp = -40
op
let result = (v(out) - v(vref))*1000/7.943
set cold = "$&result"
option temp = 125
op
let result = (v(out) - v(vref))*1000/7.943
set hot = "$&result"

* the far end of the range, both ends at a corner inside it
let hold = max(abs($cold), abs($hot))
let drift = ($hot - $cold)/165*1000
if $home lt -20
  let hold = abs($hot)
  let drift = ($hot - $at_home)/(125 - $home)*1000
end
if $home gt 100
  let hold = abs($cold)
  let drift = ($cold - $at_home)/(-40 - $home)*1000
end

echo "offset_hold_mv = $&hold"
echo "drift_uv_c = $&drift"
echo "hold_code = $best"
echo "offset_home_mv = $at_home"
echo "offset_cold_mv = $cold"
echo "offset_hot_mv = $hot"
.endc
.end
