* detector bench: hotspot collapse, shunt window and transistor shunt
* ------------------------------------------------------------------
* detector.sp  hotspot collapse and quench shunt window
* ------------------------------------------------------------------

.include $ROOT/benches/snspd.sp
.include $ROOT/circuits/shunt.sp

* ------------------------------------------------------------------
* bench settings
* ------------------------------------------------------------------
.param ibias = 15u      $ wire bias, DAC code 30
.param rl    = 10k      $ on-chip readout resistor
.param rpar  = 250      $ shunt in parallel with rl
.param td    = 4n       $ shunt closed time
.param ton   = 1u       $ shunt closing edge, set from the pad crossing
.param tedge = 100p     $ shunt edges
.param tph   = 1n       $ photon arrival
.param qcode = 1        $ shunt code qw
.param tq    = 1u       $ quench rising edge, transistor shunt
.param tdq   = 4n       $ quench width, transistor shunt
.param aph   = 0        $ photon into the transistor-shunt wire
.param ib0   = 15u      $ transistor-shunt wire bias before 1 ns

* ------------------------------------------------------------------
* detector, bias and readout
* ------------------------------------------------------------------
Ibias   vss   det    {ibias}
Iphoton vss   photon PULSE(0 1u {tph} 10p 10p 100p 1)
Xwire   det   photon vss snspd
Vss     vss   0      0

Rl      det   vss    {rl}

* The bench shunt is a conductance ramped by a PULSE, so its closing and
* opening edges stay finite and alike at every resistance.
Vctl    ctl   vss    PULSE(0 1 {ton} {tedge} {tedge} {td} 1)
Bshunt  det   vss    I = v(det)*v(ctl)*(1/{rpar} - 1/{rl})

* amplifier input, coupling capacitor and gate bias
Ccouple det   hp     1p
Rgate   hp    vss    5k

* ------------------------------------------------------------------
* second wire on the transistor shunt
* ------------------------------------------------------------------
* It idles, with no photon and quench low, while the ideal shunt is
* searched.
Vdd     vdd   vss    {vdd}
Ibias2  vss   det2   PWL(0 {ib0} 1n {ib0} 3n {ibias})
Iphot2  vss   photon2 PULSE(0 {aph} {tph} 10p 10p 100p 1)
Xwire2  det2  photon2 vss snspd
Ccoup2  det2  hp2    1p
Rgate2  hp2   vss    5k
Vprobe  det2  dets   0
Vqw1    qw1   vss    {vdd*floor(qcode/2)}
Vqw0    qw0   vss    {vdd*(qcode - 2*floor(qcode/2))}
Vquench qsrc  vss    PULSE(0 {vdd} {tq} 100p 100p {tdq} 1)
Rquench qsrc  quench 2k
Xshunt  vdd   vss    dets quench qw1 qw0 shunt

.options method=gear reltol=1e-4 noinit
.save v(det) v(hp) i(v.xwire.vwire) v(xwire.on) v(xwire.rhs)
+ v(det2) v(hp2) i(v.xwire2.vwire) v(xwire2.on) i(vprobe) v(quench)

.control
set num_threads=1

* ------------------------------------------------------------------
* search settings
* ------------------------------------------------------------------
* tlat stands for amplifier, comparator, latch and driver between the
* pad crossing and the shunt closing.
set vth    = 10m
set tlat   = 1.5n
set isw    = 18.5u
set tspan  = 25n
set rlow   = 20
set rhigh  = 2000
set steps  = 7
set tdpick = 4n
set rpick  = 250

* ------------------------------------------------------------------
* pad crossing with the shunt held open
* ------------------------------------------------------------------
tran 20p 8n
meas tran tcross when v(det)=$vth rise=1
let tonset = tcross + $tlat
set tonset = "$&tonset"
let pad_cross_ns = (tcross - 1n)*1e9
set pad_cross_ns = "$&pad_cross_ns"
alterparam ton = $tonset

* ------------------------------------------------------------------
* one quench cycle at the chosen point
* ------------------------------------------------------------------
alterparam rpar = $rpick
alterparam td = $tdpick
reset
let tstop = $tonset + $tdpick + $tspan
set tstop = "$&tstop"
let topen = $tonset + $tdpick + 100p
set topen = "$&topen"
tran 20p $tstop
meas tran tdead when v(xwire.on)=0.5 fall=1
meas tran pad_peak max v(det) from=0 to=$tonset
meas tran hp_peak max v(hp) from=0 to=$tonset
meas tran t20 when v(det)=0.2*pad_peak rise=1
meas tran t80 when v(det)=0.8*pad_peak rise=1
meas tran iwire_peak max i(v.xwire.vwire) from=$topen to=$tstop
meas tran iwire_low min i(v.xwire.vwire)
let tc_ns = (tdead - $tonset)*1e9
let pad_peak_mv = pad_peak*1e3
let hp_peak_mv = hp_peak*1e3
let pad_rise_mv_ns = 0.6*pad_peak/(t80 - t20)*1e-6
let headroom_ua = ($isw - iwire_peak)*1e6
let iwire_low_ua = iwire_low*1e6
echo "pad_cross_ns = $pad_cross_ns"
echo "tc_ns = $&tc_ns"
echo "pad_peak_mv = $&pad_peak_mv"
echo "hp_peak_mv = $&hp_peak_mv"
echo "pad_rise_mv_ns = $&pad_rise_mv_ns"
echo "release_headroom_ua = $&headroom_ua"
echo "iwire_low_ua = $&iwire_low_ua"

* waveform through the cycle, 0.5 ns steps
option interp
tran 0.5n $tstop 0 20p
let t_ns = time*1e9
let pad_mv = v(det)*1e3
let hp_mv = v(hp)*1e3
let iwire_ua = i(v.xwire.vwire)*1e6
let rhs_ohm = v(xwire.rhs)
echo "quench cycle at rpar $rpick ohm, T_d $tdpick, photon at 1 ns"
print t_ns pad_mv hp_mv iwire_ua rhs_ohm
unset interp

* ------------------------------------------------------------------
* window search
* ------------------------------------------------------------------
* Each edge is a log bisection on its own test. A run latches when the
* hotspot is still alive at release, and counts falsely when a new
* hotspot appears after release.
foreach tdv 3 4 8
  let tdsec = $tdv*1e-9
  set tdsec = "$&tdsec"
  alterparam td = $tdsec
  let tstop = $tonset + $tdsec + $tspan
  set tstop = "$&tstop"
  let topen = $tonset + $tdsec + 100p
  set topen = "$&topen"

  * latching edge
  set lo = $rlow
  set hi = $rhigh
  let i = 0
  while i < $steps
    let mid = sqrt($lo*$hi)
    set mid = "$&mid"
    alterparam rpar = $mid
    reset
    tran 100p $tstop
    meas tran alive find v(xwire.on) at=$topen
    if alive > 0.5
      set hi = $mid
    else
      set lo = $mid
    end
    let i = i + 1
  end
  let edge_latch = sqrt($lo*$hi)
  set edge_latch = "$&edge_latch"

  * release-overshoot edge
  set lo = $rlow
  set hi = $rhigh
  let i = 0
  while i < $steps
    let mid = sqrt($lo*$hi)
    set mid = "$&mid"
    alterparam rpar = $mid
    reset
    tran 100p $tstop
    meas tran alive find v(xwire.on) at=$topen
    meas tran relit max v(xwire.on) from=$topen to=$tstop
    if alive < 0.5 & relit > 0.5
      set lo = $mid
    else
      set hi = $mid
    end
    let i = i + 1
  end
  let edge_over = sqrt($lo*$hi)
  let ratio = $edge_latch/edge_over
  echo "latch_edge_ohm_td$tdv = $edge_latch"
  echo "overshoot_edge_ohm_td$tdv = $&edge_over"
  echo "window_ratio_td$tdv = $&ratio"
end

* ------------------------------------------------------------------
* transistor shunt, release in the dark
* ------------------------------------------------------------------
* As at wake, the shunt closes before the wire takes its bias and opens
* 20 ns later with no photon. The charge is what the block sends into
* det after quench falls, and the ring is half the wire's swing.
alterparam aph = 0
alterparam ib0 = 0
alterparam tq = 0
alterparam tdq = 20n
reset
tran 100p 40n 0 20p
meas tran qrel integ i(vprobe) from=20n to=40n
meas tran idark_peak max i(v.xwire2.vwire) from=20n to=40n
meas tran idark_low min i(v.xwire2.vwire) from=20n to=40n
meas tran hpdark max v(hp2) from=20n to=40n
let release_charge_fc = qrel*1e15
let dark_ring_ua = (idark_peak - idark_low)*0.5e6
let dark_headroom_ua = ($isw - idark_peak)*1e6
let dark_hp_mv = hpdark*1e3
echo "release_charge_fc = $&release_charge_fc"
echo "dark_ring_ua = $&dark_ring_ua"
echo "dark_headroom_ua = $&dark_headroom_ua"
echo "dark_hp_mv = $&dark_hp_mv"
alterparam ib0 = 15u

* ------------------------------------------------------------------
* transistor shunt, one photon at each code
* ------------------------------------------------------------------
* The quench source rises at the same instant as the ideal shunt did
* and stays high for T_d, so the shunt driver and its release edge are
* the only change.
set tdq = $tdpick
alterparam tdq = $tdq
alterparam aph = 1u
alterparam tq = $tonset
let tstop = $tonset + $tdq + $tspan
set tstop = "$&tstop"
let topen = $tonset + $tdq + 100p
set topen = "$&topen"
foreach code 0 1 2 3
  alterparam qcode = $code
  reset
  tran 20p $tstop
  meas tran tdead2 when v(xwire2.on)=0.5 fall=1
  meas tran alive2 find v(xwire2.on) at=$tstop
  meas tran relit2 max v(xwire2.on) from=$topen to=$tstop
  meas tran ipk2 max i(v.xwire2.vwire) from=$topen to=$tstop
  meas tran pad2 max v(det2) from=0 to=$tonset
  meas tran hp2pk max v(hp2) from=0 to=$tonset
  meas tran t20b when v(det2)=0.2*pad2 rise=1
  meas tran t80b when v(det2)=0.8*pad2 rise=1
  let tc2 = (tdead2 - $tonset)*1e9
  let head2 = ($isw - ipk2)*1e6
  let fail2 = (alive2 gt 0.5) + (relit2 gt 0.5)
  let pad2_mv = pad2*1e3
  let hp2_mv = hp2pk*1e3
  let rise2 = 0.6*pad2/(t80b - t20b)*1e-6
  echo "tc_ns_code$code = $&tc2"
  echo "pad_peak_mv_code$code = $&pad2_mv"
  echo "hp_peak_mv_code$code = $&hp2_mv"
  echo "pad_rise_mv_ns_code$code = $&rise2"
  echo "headroom_ua_code$code = $&head2"
  echo "failed_code$code = $&fail2"
end

.endc
.end
