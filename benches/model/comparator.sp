* kernelbridge model parameters: the comparator's threshold on the whole netlist, the SAR
* replaced by fixed levels (code 32, CAL low, comparator clocked)
.include header.spice
.include cells.spice
.include kernelbridge_fixed.sp
.param vcm=0.2 vd=0 en_at=1
.csparam vsupply={vdd}
.include sources.inc

.control
set num_threads=1
save v(out) v(vref) v(xdut.q)

* OUT - VREF at rest, read just before the comparator's first decision
tran 10n 1.46u
let error = (v(out) - v(vref))*1000
meas tran rest find error at=0.99u
echo "level rest $&rest"

* bisect the input until OUT - VREF at the decision brackets the flip. Every tran makes a new
* plot, so the search state travels in variables.
set vos = "$&rest"
set low = -24
set high = 24
repeat 12
  let middle = ($low + $high)/2
  let vd_new = (middle - $vos)/7.943/1000
  alterparam vd = $&vd_new
  set middle = "$&middle"
  reset
  tran 10n 1.46u
  let error = (v(out) - v(vref))*1000
  meas tran level find error at=0.99u
  meas tran answer find v(xdut.q) at=1.45u
  echo "trial $&level $&answer"
  if answer gt vsupply/2
    set high = "$middle"
  else
    set low = "$middle"
  end
end
.endc
.end
