* kernelbridge model parameters on the whole netlist, the SAR replaced by param_sequence
.include header.spice
.include cells.spice
.include kernelbridge_param.sp
.param vcm=0.2 vd=0 en_at=1
.include sources.inc

.control
set num_threads=1
save v(out) v(vref)

* one step a microsecond, read 50 ns before the next CLK rise
tran 10n 11.5u
let error = (v(out) - v(vref))*1000
meas tran code32 find error at=2.45u
meas tran code0 find error at=3.45u
meas tran bit0 find error at=4.45u
meas tran bit1 find error at=5.45u
meas tran bit2 find error at=6.45u
meas tran bit3 find error at=7.45u
meas tran bit4 find error at=8.45u
meas tran bit5 find error at=9.45u
meas tran cal32 find error at=10.45u
meas tran code63 find error at=11.45u
echo "level code32 $&code32"
echo "level code0 $&code0"
echo "level bit0 $&bit0"
echo "level bit1 $&bit1"
echo "level bit2 $&bit2"
echo "level bit3 $&bit3"
echo "level bit4 $&bit4"
echo "level bit5 $&bit5"
echo "level cal32 $&cal32"
echo "level code63 $&code63"
.endc
.end
