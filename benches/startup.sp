* kernelbridge startup: 1 us supply ramp with enable low, time to a settled operating point
.param vcm=0.2 en_at=1 tone=0 tone_at=0 vdd_start=0 ramp=1u
.include ../ip/kernelbridge.sp
.include whole_circuit.inc
.include host_sink.inc

.control
set num_threads=1
save v(out) v(vref)
tran 10n 12u
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(out) v(vref)
.endc
.end
