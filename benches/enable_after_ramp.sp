* kernelbridge enable after power-up: 1 us VDD ramp from 0 V, EN 5 us after the ramp, 26 us
.param vcm=0.2 en_at=6u tone=0 tone_at=0 vdd_start=0 ramp=1u
.include ../ip/kernelbridge.sp
.include whole_circuit.inc
IBIAS ibias 0 10u

.control
set num_threads=1
save v(vdd) v(en) v(out) v(vref) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 10n 26u
set wr_singlescale
set wr_vecnames
wrdata enable_after_ramp.dat v(out) v(vref) v(done) v(vdd) v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
