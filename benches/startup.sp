startup bench: load-bias loop from the four rail pairs
* ------------------------------------------------------------------
* startup.sp  front-end wake from each rail pair of aout and vload
* ------------------------------------------------------------------

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/dac.sp
.include $ROOT/circuits/refs.sp
.include $ROOT/circuits/amp.sp
.include $ROOT/circuits/fbamp.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/shunt.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------
* one front end with its own reference and detector
* ------------------------------------------------------------------
.subckt frontend vdd en_bias replica preset hold aout vload
Xref     0 iref benchref
Xbias    vdd 0 iref en_bias nb pb                                 bias
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                        refs
Xdac     vdd 0 nb pb en_bias vdd0 vdd vdd vdd vdd vdd0 det        dac
Xsh      vdd 0 det hold vss0 vdd                                  shunt
Xamp     vdd 0 det nb pb vload vref_fb replica preset aout en_bias hold amp
Xfb      vdd 0 pb aout vref_fb preset vload                       fbamp
Xcmp     vdd 0 pb aout vref_cmp fire                              comparator
Xdet     det photon 0                                             snspd
Rphoton  photon   0        1k
Rvdd0    vdd0     0        1k
Rvss0    vss0     0        1k
Xw_fire  fire     0        cparasitic c=2f
.ends frontend

* ------------------------------------------------------------------
* supplies and sequence
* ------------------------------------------------------------------
* en_bias, replica and preset rise together at 10 ns. replica falls
* after 11 cycles and preset after 16, as the sequencer drives them. hold
* stays high for the whole run, and arm would rise after 20 cycles.
.param cycle   = 20n
.param ton     = 10n
.param treplica = {ton + 11*cycle}
.param tpreset  = {ton + 16*cycle}
.param tarm     = {ton + 20*cycle}
Vdd      vdd      0        {vdd}
Ven      en_src   0        pwl(0 0 {ton} 0 {ton + 0.1n} {vdd})
Vrep     rep_src  0        pwl(0 0 {ton} 0 {ton + 0.1n} {vdd} {treplica} {vdd} {treplica + 0.1n} 0)
Vpre     pre_src  0        pwl(0 0 {ton} 0 {ton + 0.1n} {vdd} {tpreset} {vdd} {tpreset + 0.1n} 0)
Vhold    hold_src 0        {vdd}
Xbuf_en  en_bias  en_src   vdd 0 sg13g2_buf_1
Xbuf_rep replica  rep_src  vdd 0 sg13g2_buf_1
Xbuf_pre preset   pre_src  vdd 0 sg13g2_buf_1
Xbuf_hld hold     hold_src vdd 0 sg13g2_buf_1
Xw_en    en_bias  0        cparasitic c=20f
Xw_rep   replica  0        cparasitic c=20f
Xw_pre   preset   0        cparasitic c=20f
Xw_hold  hold     0        cparasitic c=20f
Bhalf    half     0        V = {vdd}/2

* ------------------------------------------------------------------
* front end and its start point
* ------------------------------------------------------------------
* One copy is run four times, once from each rail pair of aout and
* vload. Four copies in one deck stall the timestep while the bias
* settles, so the pairs are stepped with alterparam instead. The upper
* rail is read from the first run as a number, since a reset loses vdd
* when alterparam names it.
.param astart = 0
.param lstart = 0
Xfe      vdd en_bias replica preset hold aout vload frontend

* The wire model also has a latched DC solution, and at ss, 1.32 V and
* -40 C Newton reached it as NaN, so the run stopped before it began.
* The inductor holds the model's hotspot state at zero for DC only, as
* in the loop and jitter decks; no photon comes, and over the 1 us run
* it carries under a nanoampere.
Lclamp   xfe.xdet.rhs 0    1k
.ic v(aout)={astart} v(vload)={lstart}

.options method=gear reltol=1e-4
.save v(aout) v(vload) v(preset) v(en_bias) v(half) v(vdd)

.control
set num_threads=1

* aout 0, vload 0
alterparam astart = 0
alterparam lstart = 0
reset
tran 1n 1000n
meas tran ten when v(en_bias)=v(half) rise=1
meas tran tfall when v(preset)=v(half) fall=1
meas tran afinal find v(aout) at=1000n
meas tran lfinal find v(vload) at=1000n
let outside = (abs(v(aout) - afinal) gt 5m) + (abs(v(vload) - lfinal) gt 5m)
let late    = (time gt tfall)*(outside gt 0)*time
let last    = (vecmax(late) gt tfall)*vecmax(late) + (vecmax(late) le tfall)*tfall
let settle  = 1e9*(last - ten)
let dip     = 1000*vecmax((time gt tfall)*abs(v(aout) - afinal))
let rail = v(vdd)[length(v(vdd)) - 1]
set rail = $&rail
set settle1 = "$&settle"
set dip1 = "$&dip"
echo "settle_ns_1 = $&settle"
echo "dip_mv_1 = $&dip"

* aout 0, vload vdd
alterparam astart = 0
alterparam lstart = $rail
reset
tran 1n 1000n
meas tran ten when v(en_bias)=v(half) rise=1
meas tran tfall when v(preset)=v(half) fall=1
meas tran afinal find v(aout) at=1000n
meas tran lfinal find v(vload) at=1000n
let outside = (abs(v(aout) - afinal) gt 5m) + (abs(v(vload) - lfinal) gt 5m)
let late    = (time gt tfall)*(outside gt 0)*time
let last    = (vecmax(late) gt tfall)*vecmax(late) + (vecmax(late) le tfall)*tfall
let settle  = 1e9*(last - ten)
let dip     = 1000*vecmax((time gt tfall)*abs(v(aout) - afinal))
set settle2 = "$&settle"
set dip2 = "$&dip"
echo "settle_ns_2 = $&settle"
echo "dip_mv_2 = $&dip"

* aout vdd, vload 0
alterparam astart = $rail
alterparam lstart = 0
reset
tran 1n 1000n
meas tran ten when v(en_bias)=v(half) rise=1
meas tran tfall when v(preset)=v(half) fall=1
meas tran afinal find v(aout) at=1000n
meas tran lfinal find v(vload) at=1000n
let outside = (abs(v(aout) - afinal) gt 5m) + (abs(v(vload) - lfinal) gt 5m)
let late    = (time gt tfall)*(outside gt 0)*time
let last    = (vecmax(late) gt tfall)*vecmax(late) + (vecmax(late) le tfall)*tfall
let settle  = 1e9*(last - ten)
let dip     = 1000*vecmax((time gt tfall)*abs(v(aout) - afinal))
set settle3 = "$&settle"
set dip3 = "$&dip"
echo "settle_ns_3 = $&settle"
echo "dip_mv_3 = $&dip"

* aout vdd, vload vdd
alterparam astart = $rail
alterparam lstart = $rail
reset
tran 1n 1000n
meas tran ten when v(en_bias)=v(half) rise=1
meas tran tfall when v(preset)=v(half) fall=1
meas tran afinal find v(aout) at=1000n
meas tran lfinal find v(vload) at=1000n
let outside = (abs(v(aout) - afinal) gt 5m) + (abs(v(vload) - lfinal) gt 5m)
let late    = (time gt tfall)*(outside gt 0)*time
let last    = (vecmax(late) gt tfall)*vecmax(late) + (vecmax(late) le tfall)*tfall
let settle  = 1e9*(last - ten)
let dip     = 1000*vecmax((time gt tfall)*abs(v(aout) - afinal))
set settle4 = "$&settle"
set dip4 = "$&dip"
echo "settle_ns_4 = $&settle"
echo "dip_mv_4 = $&dip"

* worst of the four
let settle_ns = $settle1
let settle_ns = (settle_ns ge $settle2)*settle_ns + (settle_ns lt $settle2)*$settle2
let settle_ns = (settle_ns ge $settle3)*settle_ns + (settle_ns lt $settle3)*$settle3
let settle_ns = (settle_ns ge $settle4)*settle_ns + (settle_ns lt $settle4)*$settle4
let dip_mv    = $dip1
let dip_mv    = (dip_mv ge $dip2)*dip_mv + (dip_mv lt $dip2)*$dip2
let dip_mv    = (dip_mv ge $dip3)*dip_mv + (dip_mv lt $dip3)*$dip3
let dip_mv    = (dip_mv ge $dip4)*dip_mv + (dip_mv lt $dip4)*$dip4
echo "settle_ns = $&settle_ns"
echo "dip_mv = $&dip_mv"
.endc

.end
