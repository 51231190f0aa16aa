levels bench: saturation margins of the front end
* ------------------------------------------------------------------
* levels.sp  Vds above saturation for every front-end device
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
Rphoton  photon   0        1k
Xw_fire  fire     0        cparasitic c=2f

* thermal voltage for the weak-inversion saturation voltage
Bthermal ut       0        V = 8.617e-5*(temper + 273.15)

* idle operating point
* The wire model also has a latched solution at code 30. Source stepping
* brings the DAC current up from zero, so the operating point is the
* superconducting one.
.options noopiter gminsteps=0

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let ut    = v(ut)
let worst = 1e3

* ------------------------------------------------------------------
* margins, Vds - Vdsat - 100 mV
* ------------------------------------------------------------------
* Vdsat is the model's in strong inversion and 4 UT + 50 mV below
* threshold. Switches and the preset replica are left out. Diodes are
* printed but kept out of the worst case, since a diode is saturated by
* its connection and a weak-inversion diode sits below 4 UT + 150 mV.

* bias
let vds  = @n.xbias.xleg1.nsg13_lv_nmos[vds]
let wi   = @n.xbias.xleg1.nsg13_lv_nmos[vgs] lt @n.xbias.xleg1.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xbias.xleg1.nsg13_lv_nmos[vdss]
let m_bias_leg1 = 1000*(vds - sat - 0.1)
echo "margin_bias_leg1_mv = $&m_bias_leg1"
let worst = (m_bias_leg1 lt worst)*m_bias_leg1 + (m_bias_leg1 ge worst)*worst
let vds  = @n.xbias.xdiode.nsg13_lv_nmos[vds]
let wi   = @n.xbias.xdiode.nsg13_lv_nmos[vgs] lt @n.xbias.xdiode.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xbias.xdiode.nsg13_lv_nmos[vdss]
let m_bias_diode = 1000*(vds - sat - 0.1)
echo "margin_bias_diode_mv = $&m_bias_diode"
let vds  = @n.xbias.xpd1.nsg13_lv_pmos[vds]
let wi   = @n.xbias.xpd1.nsg13_lv_pmos[vgs] lt @n.xbias.xpd1.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xbias.xpd1.nsg13_lv_pmos[vdss]
let m_bias_pd1 = 1000*(vds - sat - 0.1)
echo "margin_bias_pd1_mv = $&m_bias_pd1"

* amp
let vds  = @n.xamp.xgb_p.nsg13_lv_pmos[vds]
let wi   = @n.xamp.xgb_p.nsg13_lv_pmos[vgs] lt @n.xamp.xgb_p.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xgb_p.nsg13_lv_pmos[vdss]
let m_amp_gb_p = 1000*(vds - sat - 0.1)
echo "margin_amp_gb_p_mv = $&m_amp_gb_p"
let worst = (m_amp_gb_p lt worst)*m_amp_gb_p + (m_amp_gb_p ge worst)*worst
let vds  = @n.xamp.xcb_p.nsg13_lv_pmos[vds]
let wi   = @n.xamp.xcb_p.nsg13_lv_pmos[vgs] lt @n.xamp.xcb_p.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xcb_p.nsg13_lv_pmos[vdss]
let m_amp_cb_p = 1000*(vds - sat - 0.1)
echo "margin_amp_cb_p_mv = $&m_amp_cb_p"
let worst = (m_amp_cb_p lt worst)*m_amp_cb_p + (m_amp_cb_p ge worst)*worst
let vds  = @n.xamp.xin.nsg13_lv_nmos[vds]
let wi   = @n.xamp.xin.nsg13_lv_nmos[vgs] lt @n.xamp.xin.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xin.nsg13_lv_nmos[vdss]
let m_amp_in = 1000*(vds - sat - 0.1)
echo "margin_amp_in_mv = $&m_amp_in"
let worst = (m_amp_in lt worst)*m_amp_in + (m_amp_in ge worst)*worst
let vds  = @n.xamp.xcas.nsg13_lv_nmos[vds]
let wi   = @n.xamp.xcas.nsg13_lv_nmos[vgs] lt @n.xamp.xcas.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xcas.nsg13_lv_nmos[vdss]
let m_amp_cas = 1000*(vds - sat - 0.1)
echo "margin_amp_cas_mv = $&m_amp_cas"
let worst = (m_amp_cas lt worst)*m_amp_cas + (m_amp_cas ge worst)*worst
let vds  = @n.xamp.xload_f.nsg13_lv_pmos[vds]
let wi   = @n.xamp.xload_f.nsg13_lv_pmos[vgs] lt @n.xamp.xload_f.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xload_f.nsg13_lv_pmos[vdss]
let m_amp_load_f = 1000*(vds - sat - 0.1)
echo "margin_amp_load_f_mv = $&m_amp_load_f"
let worst = (m_amp_load_f lt worst)*m_amp_load_f + (m_amp_load_f ge worst)*worst
let vds  = @n.xamp.xload_v.nsg13_lv_pmos[vds]
let wi   = @n.xamp.xload_v.nsg13_lv_pmos[vgs] lt @n.xamp.xload_v.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xload_v.nsg13_lv_pmos[vdss]
let m_amp_load_v = 1000*(vds - sat - 0.1)
echo "margin_amp_load_v_mv = $&m_amp_load_v"
let worst = (m_amp_load_v lt worst)*m_amp_load_v + (m_amp_load_v ge worst)*worst
let vds  = @n.xamp.xgb_n.nsg13_lv_nmos[vds]
let wi   = @n.xamp.xgb_n.nsg13_lv_nmos[vgs] lt @n.xamp.xgb_n.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xgb_n.nsg13_lv_nmos[vdss]
let m_amp_gb_n = 1000*(vds - sat - 0.1)
echo "margin_amp_gb_n_mv = $&m_amp_gb_n"
let vds  = @n.xamp.xcb_n.nsg13_lv_nmos[vds]
let wi   = @n.xamp.xcb_n.nsg13_lv_nmos[vgs] lt @n.xamp.xcb_n.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xamp.xcb_n.nsg13_lv_nmos[vdss]
let m_amp_cb_n = 1000*(vds - sat - 0.1)
echo "margin_amp_cb_n_mv = $&m_amp_cb_n"

* fbamp
let vds  = @n.xfb.xref_n.nsg13_lv_nmos[vds]
let wi   = @n.xfb.xref_n.nsg13_lv_nmos[vgs] lt @n.xfb.xref_n.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xref_n.nsg13_lv_nmos[vdss]
let m_fbamp_ref_n = 1000*(vds - sat - 0.1)
echo "margin_fbamp_ref_n_mv = $&m_fbamp_ref_n"
let worst = (m_fbamp_ref_n lt worst)*m_fbamp_ref_n + (m_fbamp_ref_n ge worst)*worst
let vds  = @n.xfb.xtail_a.nsg13_lv_pmos[vds]
let wi   = @n.xfb.xtail_a.nsg13_lv_pmos[vgs] lt @n.xfb.xtail_a.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xtail_a.nsg13_lv_pmos[vdss]
let m_fbamp_tail_a = 1000*(vds - sat - 0.1)
echo "margin_fbamp_tail_a_mv = $&m_fbamp_tail_a"
let worst = (m_fbamp_tail_a lt worst)*m_fbamp_tail_a + (m_fbamp_tail_a ge worst)*worst
let vds  = @n.xfb.xtail_r.nsg13_lv_pmos[vds]
let wi   = @n.xfb.xtail_r.nsg13_lv_pmos[vgs] lt @n.xfb.xtail_r.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xtail_r.nsg13_lv_pmos[vdss]
let m_fbamp_tail_r = 1000*(vds - sat - 0.1)
echo "margin_fbamp_tail_r_mv = $&m_fbamp_tail_r"
let worst = (m_fbamp_tail_r lt worst)*m_fbamp_tail_r + (m_fbamp_tail_r ge worst)*worst
let vds  = @n.xfb.xin_a.nsg13_lv_pmos[vds]
let wi   = @n.xfb.xin_a.nsg13_lv_pmos[vgs] lt @n.xfb.xin_a.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xin_a.nsg13_lv_pmos[vdss]
let m_fbamp_in_a = 1000*(vds - sat - 0.1)
echo "margin_fbamp_in_a_mv = $&m_fbamp_in_a"
let worst = (m_fbamp_in_a lt worst)*m_fbamp_in_a + (m_fbamp_in_a ge worst)*worst
let vds  = @n.xfb.xin_r.nsg13_lv_pmos[vds]
let wi   = @n.xfb.xin_r.nsg13_lv_pmos[vgs] lt @n.xfb.xin_r.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xin_r.nsg13_lv_pmos[vdss]
let m_fbamp_in_r = 1000*(vds - sat - 0.1)
echo "margin_fbamp_in_r_mv = $&m_fbamp_in_r"
let worst = (m_fbamp_in_r lt worst)*m_fbamp_in_r + (m_fbamp_in_r ge worst)*worst
let vds  = @n.xfb.xmir_o.nsg13_lv_nmos[vds]
let wi   = @n.xfb.xmir_o.nsg13_lv_nmos[vgs] lt @n.xfb.xmir_o.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xmir_o.nsg13_lv_nmos[vdss]
let m_fbamp_mir_o = 1000*(vds - sat - 0.1)
echo "margin_fbamp_mir_o_mv = $&m_fbamp_mir_o"
let worst = (m_fbamp_mir_o lt worst)*m_fbamp_mir_o + (m_fbamp_mir_o ge worst)*worst
let vds  = @n.xfb.xref_p.nsg13_lv_pmos[vds]
let wi   = @n.xfb.xref_p.nsg13_lv_pmos[vgs] lt @n.xfb.xref_p.nsg13_lv_pmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xref_p.nsg13_lv_pmos[vdss]
let m_fbamp_ref_p = 1000*(vds - sat - 0.1)
echo "margin_fbamp_ref_p_mv = $&m_fbamp_ref_p"
let vds  = @n.xfb.xmir_d.nsg13_lv_nmos[vds]
let wi   = @n.xfb.xmir_d.nsg13_lv_nmos[vgs] lt @n.xfb.xmir_d.nsg13_lv_nmos[vth]
let sat  = wi*(4*ut + 0.05) + (1 - wi)*@n.xfb.xmir_d.nsg13_lv_nmos[vdss]
let m_fbamp_mir_d = 1000*(vds - sat - 0.1)
echo "margin_fbamp_mir_d_mv = $&m_fbamp_mir_d"


* ------------------------------------------------------------------
* vload against the fbamp output range
* ------------------------------------------------------------------
let vload_v = v(vload)
let mo      = @n.xfb.xmir_o.nsg13_lv_nmos[vgs] lt @n.xfb.xmir_o.nsg13_lv_nmos[vth]
let low     = mo*(4*ut + 0.05) + (1 - mo)*@n.xfb.xmir_o.nsg13_lv_nmos[vdss] + 0.1
let mi      = @n.xfb.xin_r.nsg13_lv_pmos[vgs] lt @n.xfb.xin_r.nsg13_lv_pmos[vth]
let high    = v(xfb.src_r) - (mi*(4*ut + 0.05) + (1 - mi)*@n.xfb.xin_r.nsg13_lv_pmos[vdss]) - 0.1
let vload_low_v  = low
let vload_high_v = high
let m_vload      = 1000*((vload_v - low lt high - vload_v)*(vload_v - low) + (vload_v - low ge high - vload_v)*(high - vload_v))
echo "vload_v = $&vload_v"
echo "vload_low_v = $&vload_low_v"
echo "vload_high_v = $&vload_high_v"
echo "margin_vload_mv = $&m_vload"

* ------------------------------------------------------------------
* levels
* ------------------------------------------------------------------
let aout_v     = v(aout)
let vref_fb_v  = v(vref_fb)
let vref_cmp_v = v(vref_cmp)
let worst_mv   = worst
echo "aout_v = $&aout_v"
echo "vref_fb_v = $&vref_fb_v"
echo "vref_cmp_v = $&vref_cmp_v"
echo "margin_worst_mv = $&worst_mv"
.endc

.end
