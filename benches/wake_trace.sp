* urbeam wake trace: first wake under photons, waveforms for the datasheet
* ------------------------------------------------------------------
* wake_trace.sp  first wake at the typical corner, waveforms saved
* ------------------------------------------------------------------

.include $ROOT/circuits/urbeam.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

* photons every 80 ns, off the clock's grid
* The supply ramps up from zero and the run starts there, as in wake.sp.
* Only the first wake is run.
Vdd     vdd 0 pwl(0 0 5n {vdd})
Ven     en  0 pwl(0 0 20n 0 20.1n {vdd})
Iph     0   photon pulse(0 1u 13n 20p 20p 100p 80n)

Xh      vdd 0 en photon det count arm harness

.param tmax = 0.25n
* Trapezoidal integration, as in the train deck (design notes, section
* 4.3.1).
.options method=trap reltol=1e-3
.save v(en) v(xh.en_bias) v(xh.replica) v(xh.preset) v(xh.hold) v(arm)
+     v(xh.xdut.aout) v(xh.xdut.vload) v(det) v(count) i(v.xh.xdet.vphoton)
+     i(v.xh.xdet.vwire)
.tran 1n 1.1u 0 {tmax} uic

.control
run

* raw waveforms, decimated by tools/wake_trace.py
let en      = v(en)
let en_bias = v(xh.en_bias)
let replica = v(xh.replica)
let preset  = v(xh.preset)
let hold    = v(xh.hold)
let arm     = v(arm)
let aout    = v(xh.xdut.aout)
let vload   = v(xh.xdut.vload)
let det     = v(det)
let count   = v(count)
let photon  = i(v.xh.xdet.vphoton)
let wire    = i(v.xh.xdet.vwire)
set wr_singlescale
set wr_vecnames
wrdata trace.txt en en_bias replica preset hold arm aout vload det count photon wire
* The deck has its own .tran, which batch mode would run again.
quit
.endc
.end
