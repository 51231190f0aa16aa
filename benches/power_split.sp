power split bench: supply current of each block at the armed point
* ------------------------------------------------------------------
* power_split.sp  static supply current by block, armed and idle
* ------------------------------------------------------------------

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/dac.sp
.include $ROOT/circuits/refs.sp
.include $ROOT/circuits/amp.sp
.include $ROOT/circuits/fbamp.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/latch.sp
.include $ROOT/circuits/delay.sp
.include $ROOT/circuits/shunt.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------
* supplies, one sense source a block
* ------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vs_bias  vdd      vd_bias  0
Vs_dac   vdd      vd_dac   0
Vs_refs  vdd      vd_refs  0
Vs_amp   vdd      vd_amp   0
Vs_fb    vdd      vd_fb    0
Vs_cmp   vdd      vd_cmp   0
Vs_latch vdd      vd_latch 0
Vs_delay vdd      vd_delay 0
Vs_shunt vdd      vd_shunt 0
Xref     0        iref     benchref

* ------------------------------------------------------------------
* static inputs, armed and idle
* ------------------------------------------------------------------
Ren      vdd      en_bias  1k
Rarm     vdd      arm      1k
Rrep     replica  0        1k
Rpre     preset   0        1k
Rhold    hold     0        1k
Rqw1     qw1      0        1k
Rqw0     vdd      qw0      1k
Rd5      d5       0        1k
Rd4      vdd      d4       1k
Rd3      vdd      d3       1k
Rd2      vdd      d2       1k
Rd1      vdd      d1       1k
Rd0      d0       0        1k

* ------------------------------------------------------------------
* channel
* ------------------------------------------------------------------
Xbias    vd_bias  0 iref en_bias nb pb                             bias
Xrefs    vd_refs  0 pb en_bias vref_fb vref_cmp                    refs
Xdac     vd_dac   0 nb pb en_bias d5 d4 d3 d2 d1 d0 det            dac
Xamp     vd_amp   0 det nb pb vload vref_fb replica preset aout en_bias hold amp
Xfb      vd_fb    0 pb aout vref_fb preset vload                   fbamp
Xcmp     vd_cmp   0 pb aout vref_cmp fire                          comparator
Xlatch   vd_latch 0 fire rst arm hold count quench                 latch
Xdelay   vd_delay 0 nb pb count rst                                delay
Xsh      vd_shunt 0 det quench qw1 qw0                             shunt
Xdet     det photon 0                                              snspd
Rphoton  photon   0        1k
Xw_cnt   count    0        cparasitic c=20f

* idle latch
.nodeset v(count)=0 v(quench)=0 v(rst)=0

* The wire model also has a latched DC solution, so its hotspot state is
* held at zero for DC, as in jitter.sp.
Lclamp   xdet.rhs 0        1k

.options method=gear reltol=1e-4
.control
op
let i_bias_ua  = 1e6*i(vs_bias)
let i_dac_ua   = 1e6*i(vs_dac)
let i_refs_ua  = 1e6*i(vs_refs)
let i_amp_ua   = 1e6*i(vs_amp)
let i_fbamp_ua = 1e6*i(vs_fb)
let i_cmp_ua   = 1e6*i(vs_cmp)
let i_latch_ua = 1e6*i(vs_latch)
let i_delay_ua = 1e6*i(vs_delay)
let i_shunt_ua = 1e6*i(vs_shunt)
let i_iref_ua  = 1e6*i(v.xref.viref)
let i_wire_ua  = 1e6*i(v.xdet.vwire)
let v_aout     = v(aout)
let v_count    = v(count)
echo "i_bias_ua = $&i_bias_ua"
echo "i_dac_ua = $&i_dac_ua"
echo "i_refs_ua = $&i_refs_ua"
echo "i_amp_ua = $&i_amp_ua"
echo "i_fbamp_ua = $&i_fbamp_ua"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_latch_ua = $&i_latch_ua"
echo "i_delay_ua = $&i_delay_ua"
echo "i_shunt_ua = $&i_shunt_ua"
echo "i_iref_ua = $&i_iref_ua"
echo "i_wire_ua = $&i_wire_ua"
echo "v_aout = $&v_aout"
echo "v_count = $&v_count"
quit
.endc
.end
