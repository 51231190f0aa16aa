jitter bench: count jitter from .noise over the slope at threshold
* ------------------------------------------------------------------
* jitter.sp  count jitter estimate at the armed operating point
* ------------------------------------------------------------------

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/dac.sp
.include $ROOT/circuits/refs.sp
.include $ROOT/circuits/amp.sp
.include $ROOT/circuits/fbamp.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/shunt.sp
.include $ROOT/benches/snspd.sp

* ------------------------------------------------------------------
* supplies and static inputs
* ------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vhigh    high     0        {vdd}
Ren      high     en_bias  1k
Rpre     preset   0        1k
Rquench  quench   0        1k
Rqw1     qw1      0        1k
Rqw0     high     qw0      1k
Rd5      d5       0        1k
Rd4      high     d4       1k
Rd3      high     d3       1k
Rd2      high     d2       1k
Rd1      high     d1       1k
Rd0      d0       0        1k

* bench reference, PMOS mirror from its own supply
Vbench   bench    0        {vdd}
Iset     ref_g    0        1u
Xref_d   ref_g    ref_g    bench bench sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xref_m   iref     ref_g    bench bench sg13_lv_pmos w=4u l=4u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------
* front end, armed and idle
* ------------------------------------------------------------------
Xbias    vdd 0 iref en_bias nb pb                           bias
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                  refs
Xdac     vdd 0 nb pb en_bias d5 d4 d3 d2 d1 d0 det          dac
Xsh      vdd 0 det quench qw1 qw0                           shunt
Xamp     vdd 0 det nb pb vload vref_fb preset aout en_bias  amp
Xfb      vdd 0 nb pb aout vref_fb preset vload              fbamp
Xcmp     vdd 0 pb aout vref_cmp fire                        comparator
Xdet     det photon 0                                       snspd
Xw_fire  fire     0        cparasitic c=2f

* photon, 1 uA for 100 ps into the detector model
Iphoton  0        photon   dc 0 pulse(0 1u 2n 10p 10p 100p 1)
Rphoton  photon   0        1k

* noise reference input
Ihot     0        det      dc 0 ac 1u

* idle operating point
* The wire model also has a latched solution at code 30. Source stepping
* brings the DAC current up from zero, so the operating point is the
* superconducting one.
.options noopiter gminsteps=0

.options method=gear reltol=1e-4

.control
set num_threads=1
set sqrnoise

* operating point check
* Where source stepping fails, ngspice falls back to a transient operating
* point that leaves Cc and Cf uncharged, and every figure after it is
* wrong. The gate must sit on its bias, so the figures are withheld when
* the two differ by more than 2 mV.
op
let op_gate_mv = 1000*abs(v(xamp.gate) - v(xamp.gbias))
echo "op_gate_mv = $&op_gate_mv"
let op_good = op_gate_mv lt 2
set op_good = $&op_good

* ------------------------------------------------------------------
* noise at aout
* ------------------------------------------------------------------
* Noise runs first, from the idle operating point. After the photon the
* wire stays latched, since the bench leaves the shunt open.
* The band runs from 100 kHz, where the load loop already holds aout,
* to 1 GHz, well above the amplifier. The comparator is not simulated
* for noise here. Its input noise is taken as 0.3 mV rms, the thermal
* noise of a 4 uA PMOS pair over a 300 MHz band, and added in power.
noise v(aout,vref_cmp) ihot dec 20 100k 1g 1
setplot noise1
let last    = length(onoise_spectrum) - 1
let total   = integ(onoise_spectrum)
let input   = integ(onoise_n.xamp.xin.nsg13_lv_nmos)
let cascode = integ(onoise_n.xamp.xcas.nsg13_lv_nmos)
let load    = integ(onoise_n.xamp.xload_f.nsg13_lv_pmos) + integ(onoise_n.xamp.xload_v.nsg13_lv_pmos)
let rb      = integ(onoise_n.xamp.xrb.nr1)
let rl      = integ(onoise_n.xsh.xread.nr1)
let gatebias = integ(onoise_n.xamp.xgb_n.nsg13_lv_nmos) + integ(onoise_n.xamp.xgb_p.nsg13_lv_pmos)
let fbamp   = integ(onoise_n.xfb.xin_a.nsg13_lv_pmos) + integ(onoise_n.xfb.xin_r.nsg13_lv_pmos)
+           + integ(onoise_n.xfb.xmir_d.nsg13_lv_nmos) + integ(onoise_n.xfb.xmir_o.nsg13_lv_nmos)
let aout_v2 = total[last]
let cmp_v2  = 0.3m^2
let sigma_mv = 1000*sqrt(aout_v2 + cmp_v2)
let share_input_pct    = 100*input[last]/(aout_v2 + cmp_v2)
let share_cascode_pct  = 100*cascode[last]/(aout_v2 + cmp_v2)
let share_load_pct     = 100*load[last]/(aout_v2 + cmp_v2)
let share_rb_pct       = 100*rb[last]/(aout_v2 + cmp_v2)
let share_rl_pct       = 100*rl[last]/(aout_v2 + cmp_v2)
let share_gatebias_pct = 100*gatebias[last]/(aout_v2 + cmp_v2)
let share_fbamp_pct    = 100*fbamp[last]/(aout_v2 + cmp_v2)
let share_cmp_pct      = 100*cmp_v2/(aout_v2 + cmp_v2)
let share_rest_pct     = 100 - share_input_pct - share_cascode_pct - share_load_pct - share_rb_pct
+                      - share_rl_pct - share_gatebias_pct - share_fbamp_pct - share_cmp_pct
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
let jitter_ps = noise1.sigma_mv/slope_v_per_ns
if $op_good
  echo "jitter_ps = $&jitter_ps"
else
  echo "jitter_ps = failed"
end
.endc

.end
