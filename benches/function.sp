* kernelbridge function: power-up calibration, then a 100 kHz tone at 0.8 Vpp out
.param vcm=0.2 en_at=1u tone=0.0504 tone_at=16u vdd_start={vdd} ramp=1n
.include ../ip/kernelbridge.sp
.include whole_circuit.inc
IBIAS ibias 0 10u

.control
set num_threads=1
save v(vdd) v(out) v(vref) v(inp) v(inn) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 10n 40u

set wr_singlescale
set wr_vecnames
wrdata function.dat v(out) v(vref) v(inp) v(inn) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
