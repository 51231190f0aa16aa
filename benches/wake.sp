* urbeam wake: enable, count, sleep and enable again under photons
* ------------------------------------------------------------------
* wake.sp  enable to first valid count, worst of two wakes
* ------------------------------------------------------------------

.include $ROOT/circuits/urbeam.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

* photons every 80 ns, off the clock's grid
* The supply ramps up from zero and the run starts there, since an
* operating point of the sleeping channel does not converge at ss_cold.
Vdd     vdd 0 pwl(0 0 5n {vdd})
Ven     en  0 pwl(0 0 20n 0 20.1n {vdd} 1100n {vdd} 1100.1n 0 1400n 0 1400.1n {vdd})
Iph     0   photon pulse(0 1u 13n 20p 20p 100p 80n)

Xh      vdd 0 en photon det count arm harness

* The pad rings near 560 MHz after the shunt opens, so the step is held
* to 0.25 ns, where halving it leaves count, latency and latching as they
* are. A 1 ns step let the wire nucleate again on the undersampled ring,
* and met 'timestep too small' at the bench reference.
.param tmax = 0.25n
* Trapezoidal integration, as in the train deck (design notes, section
* 4.3.1).
.options method=trap reltol=1e-3
* A wake that never counts scores the whole time en was high, so the
* second enable runs past 1000 ns. With a 2.4 us stop such a wake scored
* 999.95 ns, inside the row's limit.
.save v(count) v(arm) v(en) i(v.xh.xdet.vphoton) i(v.xh.xdet.vwire)
.tran 1n 2.42u 0 {tmax} uic

.control
run
let count  = v(count)
let photon = i(v.xh.xdet.vphoton)
let wire   = i(v.xh.xdet.vwire)
let en     = v(en)
let arm    = v(arm)
set wr_singlescale
set wr_vecnames
wrdata events.txt count photon wire en arm
* The deck has its own .tran, which batch mode would run again.
quit
.endc
.end
