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

* trim bits on plain level sources, set by alter. Bits decoded by B-sources with floor() sent
* the operating point at code 32 into ngspice's transient fallback at ss_cold.
VD0 d0 0 dc 0
VD1 d1 0 dc 0
VD2 d2 0 dc 0
VD3 d3 0 dc 0
VD4 d4 0 dc 0
VD5 d5 0 dc 0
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
let result = v(vdd)
set supply = "$&result"

* Six trials MSB first as the SAR does (a bit stays set while OUT is above VREF), then the code
* found (100), the next one up (101) and the nearer of the two (102), solved at -40 C. A $& inside
* a nested block found no vector that the same pass had just set, so every $& sits at loop level.
set code = 0
set best = 0
set at_home = 0
foreach weight 32 16 8 4 2 1 100 101 102
  let target = ($weight lt 64)*($code + $weight) + ($weight eq 100)*$code
  let target = target + ($weight eq 101)*min($code + 1, 63) + ($weight eq 102)*$best
  set target_s = "$&target"

  let rest = target
  let level = $supply*(rest - 2*floor(rest/2))
  alter vd0 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vd1 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vd2 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vd3 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vd4 dc = $&level
  let rest = floor(rest/2)
  let level = $supply*(rest - 2*floor(rest/2))
  alter vd5 dc = $&level

  * the held code's first solve is already the cold end
  if $weight eq 102
    option temp = -40
  end
  op
  let result = (v(out) - v(vref))*1000/7.943
  set result_s = "$&result"
  if $weight lt 64
    if $result_s gt 0
      set code = $target_s
    end
  end
  if $weight eq 100
    set at_home = $result_s
    set best = $target_s
  end
  if $weight eq 101
    if abs($result_s) lt abs($at_home)
      set best = $target_s
      set at_home = $result_s
    end
  end
end

* the nearest code, held at both ends of the range
set cold = $result_s
option temp = 125
op
let result = (v(out) - v(vref))*1000/7.943
set hot = "$&result"

* the far end of the range, both ends at a corner inside it; far keeps the sign of the end that
* hold judges, so that its spread over seeds can be read at three sigma
let far = $cold + (abs($hot) gt abs($cold))*($hot - $cold)
let drift = ($hot - $cold)/165*1000
if $home lt -20
  let far = $hot
  let drift = ($hot - $at_home)/(125 - $home)*1000
end
if $home gt 100
  let far = $cold
  let drift = ($cold - $at_home)/(-40 - $home)*1000
end
let hold = abs(far)

echo "offset_hold_mv = $&hold"
echo "offset_far_mv = $&far"
echo "drift_uv_c = $&drift"
echo "hold_code = $best"
echo "offset_home_mv = $at_home"
echo "offset_cold_mv = $cold"
echo "offset_hot_mv = $hot"
.endc
.end
