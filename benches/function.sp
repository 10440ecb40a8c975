* kernelbridge function: power-up calibration, then a 100 kHz tone at 0.8 Vpp out
.param vcm=0.2 en_at=1u tone=0.0504 tone_at=16u vdd_start={vdd} ramp=1n
.include ../ip/kernelbridge.sp
.include whole_circuit.inc

.control
set num_threads=1
save v(vdd) v(out) v(inp) v(inn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 10n 40u

let vhalf = v(vdd)[0]/2
let code = 0
let weight = 1
foreach pin trim0 trim1 trim2 trim3 trim4 trim5
  meas tran level find v($pin) at=40u
  if level > vhalf
    let code = code + weight
  end
  let weight = weight*2
end
echo "code = $&code"

set wr_singlescale
set wr_vecnames
wrdata function.dat v(out) v(inp) v(inn)
.endc
.end
