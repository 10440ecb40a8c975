* kernelbridge offset_dc: input-referred offset before trim, enable held low
.param vcm=0.2 en_at=1 tone=0 tone_at=0 vdd_start={vdd} ramp=1n
.include ../ip/kernelbridge.sp
.include whole_circuit.inc
IBIAS ibias 0 10u

.control
set num_threads=1
save v(out) v(vref)
tran 10n 2u
meas tran out_end find v(out) at=2u
meas tran vref_end find v(vref) at=2u
let pretrim = abs(out_end - vref_end)*1000/7.943
echo "pretrim_mv = $&pretrim"
.endc
.end
