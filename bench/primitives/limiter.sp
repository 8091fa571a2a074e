* limiter knees: Vgs of each extracted diode at the knee current, one diode at a time, source and body at 0 V
* knee_delta = Vgs(D1) - Vgs(D2), D1 from out to lo and D2 from hi to out

* knee_ua of sizing/params.tcl, the knee current at the 20 MHz bias
.param iknee = 0.8313u

Vdd vdd 0 {vdd}
Vlo lo 0 0
Vb b 0 0

* first point: the knee current into out, hi tied to out so that D2 is idle
Iout 0 out {iknee}
Ihi 0 hi 0
Rtie hi out 1
Rhold out 0 1e12

Xdut out lo hi b limiter_w4_l0p5_f60

.control
set num_threads=1
* the default gmin across the many junctions on out takes current from D1 at
* the first point only, which reads as 2 uV of knee difference at tt
option gmin=1e-16
op
set first = $curplot
let iknee = @iout[dc]
let vgs_lo = v(out) - v(lo)

* second point: the knee current into hi, out held at 0 V so that D1 is idle
alter @iout[dc] = 0
alter @ihi[dc] = iknee
alter @rtie[resistance] = 1e12
alter @rhold[resistance] = 1
op
let vgs_hi = v(hi) - v(out)
let iknee = {$first}.iknee
let vgs_lo = {$first}.vgs_lo

* a diode that held the knee current only above the supply is open or missing
let vdd_v = v(vdd)
if iknee > 0
  if vgs_lo > 0 & vgs_lo < vdd_v & vgs_hi > 0 & vgs_hi < vdd_v
    let vgs_lo_mv = vgs_lo * 1000
    let vgs_hi_mv = vgs_hi * 1000
    let knee_delta_signed_mv = (vgs_lo - vgs_hi) * 1000
    let knee_delta_mv = abs(knee_delta_signed_mv)
    print knee_delta_mv
    print knee_delta_signed_mv
    print vgs_lo_mv
    print vgs_hi_mv
  end
end
.endc

.end
