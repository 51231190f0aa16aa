* urbeam dark: wake, then 2 us with no photon and circuit noise
* ------------------------------------------------------------------
* dark.sp  dark counts after wake with seeded noise
* ------------------------------------------------------------------
*
* Transistors make no noise in a transient, so a seeded white current at
* the pad stands in for all of it. Its size is set from .noise on a
* biased copy of the channel, so that the noise at aout has the rms that
* .noise gives. This is an estimate, and the figure says so.

.include $ROOT/circuits/urbeam.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

* supplies and stimulus
Vdd     vdd    0 {vdd}
Ven     en     0 pwl(0 0 20n 0 20.1n {vdd})
Rph     photon 0 1k

Xh      vdd 0 en photon det count arm harness

* seeded pad noise, 50 ps samples (as in the sizing below)
Vunit   unit   0 trrandom(2 50p 0 1 0)
Vsigma  sigma  0 dc 0
Bnoise  0      det I = v(sigma)*v(unit)

* biased copy for .noise
Vq      vq     0 {vdd}
Xq      vq 0 qdet qphoton qcount biased
Rqph    qphoton 0 1k
Iac     0      qdet dc 0 ac 1

.options method=gear reltol=1e-4
.save v(count) v(arm) v(en) i(v.xh.xdet.vwire) v(xh.xdut.aout) v(photon)

.control
* noise at aout and the gain from a pad current
noise v(xq.xdut.aout) Iac dec 20 1k 20G
setplot noise2
let vn_aout = onoise_total
ac dec 20 1k 20G
let h2 = mag(v(xq.xdut.aout))^2
let fr = real(frequency)
let last = length(fr) - 1
let width = fr[1,last] - fr[0,last - 1]
let middle = 0.5*(h2[1,last] + h2[0,last - 1])
let gain_band = mean(width*middle)*last
let sigma_i = sqrt(noise2.vn_aout^2/gain_band/(2*50p))
let vn_aout_mv = 1e3*noise2.vn_aout
let noise_na = 1e9*sigma_i
print vn_aout_mv noise_na
alter vsigma dc = $&sigma_i

tran 20p 2.62u
let count  = v(count)
let photon = v(photon)
let wire   = i(v.xh.xdet.vwire)
let en     = v(en)
let arm    = v(arm)
set wr_singlescale
set wr_vecnames
wrdata events.txt count photon wire en arm
.endc
.end
