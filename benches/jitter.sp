jitter bench: count jitter from .noise over the slope at threshold
* ------------------------------------------------------------------
* jitter.sp  count jitter at the armed operating point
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
* load-bias amplifier
* ------------------------------------------------------------------
* The channel and the noise replica below both use this wrapper, so a
* new fbamp needs only the instance line changed.
.subckt loadamp vdd vss nb pb aout vref_fb replica preset vload
Xfb      vdd vss pb aout vref_fb preset vload                     fbamp
.ends loadamp

* ------------------------------------------------------------------
* supplies, reference and static inputs
* ------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vhigh    high     0        {vdd}
Xref     0        iref     benchref

Ren      high     en_bias  1k
Rrep     replica  0        1k
Rpre     preset   0        1k
Rhold    hold     0        1k
Rquench  quench   0        1k
Rqw1     qw1      0        1k
Rqw0     high     qw0      1k
Rd5      d5       0        1k
Rd4      high     d4       1k
Rd3      high     d3       1k
Rd2      high     d2       1k
Rd1      high     d1       1k
Rd0      d0       0        1k

* ------------------------------------------------------------------
* front end, armed and idle
* ------------------------------------------------------------------
Xbias    vdd 0 iref en_bias nb pb                           bias
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                  refs
Xdac     vdd 0 nb pb en_bias d5 d4 d3 d2 d1 d0 det          dac
Xsh      vdd 0 det quench qw1 qw0                           shunt
Xamp     vdd 0 det nb pb vload vref_fb replica preset aout en_bias hold amp
Xfb      vdd 0 nb pb aout vref_fb replica preset vload      loadamp
Xcmp     vdd 0 pb aout vref_cmp fire                        comparator
Xdet     det photon 0                                       snspd
Xw_fire  fire     0        cparasitic c=2f
Xw_vfb   vref_fb  0        cparasitic c=5f
Xw_vcmp  vref_cmp 0        cparasitic c=5f

* photon, 1 uA for 100 ps into the detector model
Iphoton  0        photon   dc 0 pulse(0 1u 2n 10p 10p 100p 1)
Rphoton  photon   0        1k

* noise reference input, and a probe current into vload for the
* transfer of the fbamp's output noise to aout
Ihot     0        det      dc 0 ac 1u
Iprobe   0        vload    dc 0 ac 0

* ------------------------------------------------------------------
* fbamp noise replica
* ------------------------------------------------------------------
* A second fbamp whose pins are held at the channel's DC levels and
* shorted for AC, so that the voltage across the 1 Ohm of Rsense is the
* short-circuit noise current of everything inside the fbamp. The copies
* are filtered far below the band, so no other noise reaches the replica.
* A current-controlled source in place of Rsense stopped the transient at
* ff_cold with a time step too small.
Ehold_a  hold_a   0        aout     0   1
Ehold_f  hold_f   0        vref_fb  0   1
Ehold_p  hold_p   0        pb       0   1
Ehold_n  hold_n   0        nb       0   1
Ehold_v  hold_v   0        vload    0   1
Rhold_a  hold_a   r_aout   1meg     noisy=0
Rhold_f  hold_f   r_vfb    1meg     noisy=0
Rhold_p  hold_p   r_pb     1meg     noisy=0
Rhold_n  hold_n   r_nb     1meg     noisy=0
Rhold_v  hold_v   r_vl     1meg     noisy=0
Chold_a  r_aout   0        1u
Chold_f  r_vfb    0        1u
Chold_p  r_pb     0        1u
Chold_n  r_nb     0        1u
Chold_v  r_vl     0        1u
Rsense   r_vl     r_vload  1        noisy=0
Xfbr     vdd 0 r_nb r_pb r_aout r_vfb replica preset r_vload    loadamp

* ------------------------------------------------------------------
* comparator noise replica
* ------------------------------------------------------------------
* The comparator alone, with its reference and tail bias copied from
* the channel, and its input set by Vtrip to the trip point that a DC
* sweep finds. A .noise whose input source has no AC value stops with
* no convergence, hence ac 1.
Ehold_c  hold_c   0        vref_cmp 0   1
Rhold_c  hold_c   r_vcmp   1meg     noisy=0
Chold_c  r_vcmp   0        1u
Vtrip    c_in     0        dc 0.35 ac 1
Xcmpr    vdd 0 r_pb c_in r_vcmp c_fire                     comparator
Xw_cfire c_fire   0        cparasitic c=2f

* ------------------------------------------------------------------
* operating point
* ------------------------------------------------------------------
* The wire model also has a latched DC solution at code 30, which gmin
* stepping finds at every corner. The inductor holds the hotspot state
* of the model at zero for DC only, so the wire's one DC state is the
* superconducting one. Over the 12 ns transient it carries under 1 uA
* against the amperes that charge the state node.
Lclamp   xdet.rhs 0        1k

.options method=gear reltol=1e-4 noinit

.control
set sqrnoise

* gate on its bias
* A failed operating point falls back to a transient one, which leaves
* Cc and Cf uncharged. The gate must then sit on its bias within 2 mV,
* or no figure is given.
op
let op_gate_mv = 1000*abs(v(xamp.gate) - v(xamp.gbias))
let op_gate_v = v(xamp.gate)
let op_gbias_v = v(xamp.gbias)
let op_aout = v(aout)
let op_vload = v(vload)
let op_wire_ua = 1e6*i(v.xdet.vwire)
echo "op_gate_v = $&op_gate_v"
echo "op_gbias_v = $&op_gbias_v"
echo "op_gate_mv = $&op_gate_mv"
echo "op_aout_v = $&op_aout"
echo "op_vload_v = $&op_vload"
echo "op_wire_ua = $&op_wire_ua"
let op_good = op_gate_mv lt 2
set op_good = $&op_good

* ------------------------------------------------------------------
* comparator trip point and its input-referred noise
* ------------------------------------------------------------------
let vlow = v(vref_cmp) - 0.1
let vhigh = v(vref_cmp) + 0.1
set vlow = "$&vlow"
set vhigh = "$&vhigh"
* The sweep runs down, as aout does when it fires, so it finds the trip
* point that fires a count, and the noise is taken there.
dc Vtrip $vhigh $vlow -0.2m
let half = v(vdd)/2
meas dc cmp_trip when v(c_fire)=half cross=1
let cmp_offset_mv = 1000*(cmp_trip - v(r_vcmp)[0])
echo "cmp_offset_mv = $&cmp_offset_mv"
alter Vtrip dc = $&cmp_trip

* The band runs from 100 kHz, where the load loop already holds aout,
* to 1 GHz, well above the amplifier. The output is the first inverter's,
* so that the stage and the inverter it drives both count. Above the
* stage's pole the gain falls, so the input-referred figure errs high.
noise v(xcmpr.stage_n) Vtrip dec 20 100k 1g 1
set cmp_v2 = "$&inoise_total"
alter Vtrip dc = 0.35

* ------------------------------------------------------------------
* noise at the comparator input, armed
* ------------------------------------------------------------------
noise v(aout,vref_cmp) Ihot dec 20 100k 1g 1
set aout_v2 = "$&onoise_total"
setplot previous
let input    = integ(onoise_n.xamp.xin.nsg13_lv_nmos)
let cascode  = integ(onoise_n.xamp.xcas.nsg13_lv_nmos) + integ(onoise_n.xamp.xcb_n.nsg13_lv_nmos)
+            + integ(onoise_n.xamp.xcb_p.nsg13_lv_pmos)
let load     = integ(onoise_n.xamp.xload_f.nsg13_lv_pmos) + integ(onoise_n.xamp.xload_v.nsg13_lv_pmos)
+            + integ(onoise_n.xamp.xlb_n.nsg13_lv_nmos) + integ(onoise_n.xamp.xlb_c.nsg13_lv_nmos)
+            + integ(onoise_n.xamp.xlb_p.nsg13_lv_pmos) + integ(onoise_n.xamp.xrp.nr1)
let rb       = integ(onoise_n.xamp.xrb.nr1)
let rl       = integ(onoise_n.xsh.xread.nr1)
let gatebias = integ(onoise_n.xamp.xgb_n.nsg13_lv_nmos) + integ(onoise_n.xamp.xgb_p.nsg13_lv_pmos)
+            + integ(onoise_n.xamp.xrf.nr1)
let last     = length(input) - 1
let input_v2    = input[last]
let cascode_v2  = cascode[last]
let load_v2     = load[last]
let rb_v2       = rb[last]
let rl_v2       = rl[last]
let gatebias_v2 = gatebias[last]
set input_v2    = "$&input_v2"
set cascode_v2  = "$&cascode_v2"
set load_v2     = "$&load_v2"
set rb_v2       = "$&rb_v2"
set rl_v2       = "$&rl_v2"
set gatebias_v2 = "$&gatebias_v2"

* fbamp, its short-circuit output noise through the channel's transfer
alter @Ihot[acmag] = 0
alter @Iprobe[acmag] = 1
ac dec 20 100k 1g
let transfer = mag(v(aout) - v(vref_cmp))^2
set transfer_plot = $curplot
alter @Iprobe[acmag] = 0
alter @Ihot[acmag] = 1u
noise v(r_vload,r_vl) Ihot dec 20 100k 1g 1
setplot previous
let fb_at_aout = onoise_spectrum*{$transfer_plot}.transfer
let fb_band = integ(fb_at_aout)
let fb_last = fb_band[length(fb_band) - 1]
set fbamp_v2 = "$&fb_last"

* shares of sigma_v squared
let aout_v2  = $aout_v2
let cmp_v2   = $cmp_v2
let sum_v2   = aout_v2 + cmp_v2
let named_v2 = $input_v2 + $cascode_v2 + $load_v2 + $rb_v2 + $rl_v2 + $gatebias_v2
let sigma_mv = 1000*sqrt(sum_v2)
let aout_mv  = 1000*sqrt(aout_v2)
let cmp_mv   = 1000*sqrt(cmp_v2)
let share_input_pct    = 100*$input_v2/sum_v2
let share_cascode_pct  = 100*$cascode_v2/sum_v2
let share_load_pct     = 100*$load_v2/sum_v2
let share_rb_pct       = 100*$rb_v2/sum_v2
let share_rl_pct       = 100*$rl_v2/sum_v2
let share_gatebias_pct = 100*$gatebias_v2/sum_v2
let share_fbamp_pct    = 100*$fbamp_v2/sum_v2
let share_cmp_pct      = 100*cmp_v2/sum_v2
let share_rest_pct     = 100*(aout_v2 - named_v2 - $fbamp_v2)/sum_v2
echo "aout_mv = $&aout_mv"
echo "cmp_mv = $&cmp_mv"
echo "sigma_mv = $&sigma_mv"
echo "share_input_pct = $&share_input_pct"
echo "share_cascode_pct = $&share_cascode_pct"
echo "share_load_pct = $&share_load_pct"
echo "share_rb_pct = $&share_rb_pct"
echo "share_rl_pct = $&share_rl_pct"
echo "share_gatebias_pct = $&share_gatebias_pct"
echo "share_fbamp_pct = $&share_fbamp_pct"
echo "share_cmp_pct = $&share_cmp_pct"
echo "share_rest_pct = $&share_rest_pct"
set sigma_mv = "$&sigma_mv"

* ------------------------------------------------------------------
* slope of aout at the threshold, one photon
* ------------------------------------------------------------------
tran 5p 12n
meas tran threshold find v(vref_cmp) at=1.9n
meas tran t_cross when v(aout)=threshold fall=1
let aout_rate = deriv(v(aout))
meas tran slope find aout_rate at=t_cross
let slope_v_per_ns = abs(slope)*1e-9
echo "slope_v_per_ns = $&slope_v_per_ns"

* jitter, sigma over slope
let jitter_ps = $sigma_mv/slope_v_per_ns
if $op_good
  echo "jitter_ps = $&jitter_ps"
else
  echo "jitter_ps = failed"
end
.endc

.end
