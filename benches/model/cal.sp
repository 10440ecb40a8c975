* kernelbridge model bench: the whole circuit's own calibration, EN rising at 1 us
.include header.spice
.include cells.spice
.include kernelbridge_sar.sp
.param vcm=0.2 vd=0 en_at=1u
.include sources.inc

.control
set num_threads=1
save v(out) v(vref) v(done) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
tran 10n 16u
let error = (v(out) - v(vref))*1000
meas tran pretrim find error at=0.95u
meas tran residual find error at=16u
echo "level pretrim $&pretrim"
echo "level residual $&residual"
set wr_singlescale
set wr_vecnames
wrdata cal.dat v(out) v(vref) v(done) v(vdd) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)
.endc
.end
