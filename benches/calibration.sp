* kernelbridge calibration: enable at 1 us with the inputs at rest, 24 us
.param vcm=0.2 en_at=1u tone=0 tone_at=0 vdd_start={vdd} ramp=1n
.include ../ip/kernelbridge.sp
.include whole_circuit.inc
IBIAS ibias 0 10u

.control
set num_threads=1
save v(vdd) v(out) v(vref) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) i(vdd)
tran 10n 24u

meas tran out_pre find v(out) at=0.9u
meas tran vref_pre find v(vref) at=0.9u
let pretrim = abs(out_pre - vref_pre)*1000/7.943
echo "pretrim_mv = $&pretrim"

* supply current after calibration, IBIAS included
meas tran idd_avg avg i(vdd) from=20u to=24u
let idd = -idd_avg*1000
echo "idd_ma = $&idd"

set wr_singlescale
set wr_vecnames
wrdata calibration.dat v(out) v(vref) v(done) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
