* urbeam wake_step: one photon inside the wake window, then one after arm
* ------------------------------------------------------------------
* wake_step.sp  photon stepped through the wake window
* ------------------------------------------------------------------
*
* Run with --at tphoton=... to step the first photon from en's rise to
* past arm. The wire must recover from it, and the photon at 880 ns must
* be counted.

.include $ROOT/circuits/urbeam.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

.param tphoton = 300n

* The supply ramps up from zero and the run starts there, since an
* operating point of the sleeping channel does not converge at ss_cold.
Vdd     vdd 0 pwl(0 0 5n {vdd})
Ven     en  0 pwl(0 0 20n 0 20.1n {vdd})
Iph     0   photon pwl(0 0 {tphoton} 0 {tphoton + 20p} 1u {tphoton + 120p} 1u {tphoton + 140p} 0
+                      880n 0 880.02n 1u 880.12n 1u 880.14n 0)

Xh      vdd 0 en photon det count arm harness

* The pad rings near 560 MHz after the shunt opens, so the step is held
* to 0.25 ns, where halving it leaves count, latency and latching as they
* are. A 1 ns step let the wire nucleate again on the undersampled ring,
* and met 'timestep too small' at the bench reference.
.param tmax = 0.25n
* Trapezoidal integration, as in the train deck (design notes, section
* 4.3.1).
.options method=trap reltol=1e-3
.save v(count) v(arm) i(v.xh.xdet.vwire)
.tran 1n 980n 0 {tmax} uic

.meas tran wire_ua   avg par('1e6*i(v.xh.xdet.vwire)') from=840n to=875n
.meas tran t_arm     when v(arm)=0.6 rise=1
.meas tran t_count   when v(count)=0.6 rise=1 from=880n
.meas tran late_ns   param='1e9*(t_count - 880n)'
.end
