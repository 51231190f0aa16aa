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
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------
* supplies and static inputs
* ------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vhigh    high     0        {vdd}
Ren      high     en_bias  1k
Vpre     preset   0        0
Vhold    hold     0        0
Rrep     replica  0        1k
Rquench  quench   0        1k
Rqw1     qw1      0        1k
Rqw0     high     qw0      1k
Rd5      d5       0        1k
Rd4      high     d4       1k
Rd3      high     d3       1k
Rd2      high     d2       1k
Rd1      high     d1       1k
Rd0      d0       0        1k

* bench reference
Xref     0 iref benchref

* ------------------------------------------------------------------
* front end, armed and idle
* ------------------------------------------------------------------
* Instances carry their block's name, since the margin names and the
* device paths are both built from it.
Xbias    vdd 0 iref en_bias nb pb                                  bias
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                         refs
Xdac     vdd 0 nb pb en_bias d5 d4 d3 d2 d1 d0 det                 dac
Xsh      vdd 0 det quench qw1 qw0                                  shunt
Xamp     vdd 0 det nb pb vload vref_fb replica preset aout en_bias hold amp
Xfbamp   vdd 0 pb aout vref_fb preset vload                        fbamp
Xcomparator vdd 0 pb aout vref_cmp fire                            comparator
Xdet     det photon 0                                              snspd
Rphoton  photon   0        1k
Xw_fire  fire     0        cparasitic c=2f

* thermal voltage for the weak-inversion saturation voltage
Bthermal ut       0        V = 8.617e-5*(temper + 273.15)

* idle operating point
* The wire model also has a latched DC solution at code 30. The inductor
* holds its hotspot state at zero, so the one DC state is the
* superconducting one, and the nodeset starts Newton at the settled
* levels, as in the loop bench.
Lclamp   xdet.rhs 0        1k
.nodeset v(det)=0 v(aout)={0.434*vdd} v(vload)=0.44

.options method=gear reltol=1e-4

.control
set num_threads=1
op
let rail = v(vdd)
set rail = "$&rail"

* Vdsat is the model's in strong inversion and 4 UT + 50 mV below
* threshold. The list names a block, then the type, then its devices.
* A device that shares all four nodes with a listed one (the comparator
* tails, inputs and loads) is not listed again. Switches, the booster (off once replica falls), the
* replica copy, Xoff_vl and the comparator's inverters are left out.
* Devices after the word printed are kept out of the worst case: the
* diodes, saturated by their connection, and the comparator's stage side,
* which sits at a rail while aout idles above vref_cmp.
set devices = ( bias nmos leg1 leg2 leg3 leg4
+ dac nmos sink1 sink2 sink3 sink4 casc_n pmos rep_src unit5 unit4 unit3 unit2 unit1 unit0 casc_p
+ amp nmos lb_n lb_c in cas pmos gb_p cb_p load_f load_v
+ fbamp nmos mir_o pmos tail_a tail_r in_a in_r
+ comparator pmos tail1 ref
+ printed
+ bias nmos diode pmos pd1
+ dac nmos rep_up pmos diode
+ amp nmos gb_n cb_n pmos lb_p
+ fbamp nmos mir_d
+ comparator nmos diode load1 pmos in1 )

* ------------------------------------------------------------------
* both gears, slow then fast
* ------------------------------------------------------------------
* Both gears print under the same figure names.
foreach gear slow fast
  strcmp slow $gear slow
  if $slow <> 0
    alter vpre dc = $rail
    alter vhold dc = $rail
    op
  end
  echo "gear = $gear"
  let op_det_mv = 1000*v(det)
  echo "op_det_mv = $&op_det_mv"
  let ut    = v(ut)
  let worst = 1e3
  set counted = 1

* ------------------------------------------------------------------
* margins, Vds - Vdsat - 100 mV
* ------------------------------------------------------------------
  foreach word $devices
    set kind = device
    foreach name bias dac amp fbamp comparator
      strcmp other $word $name
      if $other = 0
        set block = $word
        set kind = block
      end
    end
    strcmp other $word nmos
    if $other = 0
      set model = nsg13_lv_nmos
      set kind = type
    end
    strcmp other $word pmos
    if $other = 0
      set model = nsg13_lv_pmos
      set kind = type
    end
    strcmp other $word printed
    if $other = 0
      set counted = 0
      set kind = marker
    end
    strcmp other $kind device
    if $other = 0
      let vds    = @n.x{$block}.x{$word}.{$model}[vds]
      let wi     = @n.x{$block}.x{$word}.{$model}[vgs] lt @n.x{$block}.x{$word}.{$model}[vth]
      let sat    = wi*(4*ut + 0.05) + (1 - wi)*@n.x{$block}.x{$word}.{$model}[vdss]
      let margin = 1000*(vds - sat - 0.1)
      echo "margin_{$block}_{$word}_mv = $&margin"
      if $counted = 1
        let worst = (margin lt worst)*margin + (margin ge worst)*worst
      end
    end
  end

* ------------------------------------------------------------------
* vload against the fbamp output range
* ------------------------------------------------------------------
  let vload_v = v(vload)
  let mo      = @n.xfbamp.xmir_o.nsg13_lv_nmos[vgs] lt @n.xfbamp.xmir_o.nsg13_lv_nmos[vth]
  let low     = mo*(4*ut + 0.05) + (1 - mo)*@n.xfbamp.xmir_o.nsg13_lv_nmos[vdss] + 0.1
  let mi      = @n.xfbamp.xin_r.nsg13_lv_pmos[vgs] lt @n.xfbamp.xin_r.nsg13_lv_pmos[vth]
  let high    = v(xfbamp.src_r) - (mi*(4*ut + 0.05) + (1 - mi)*@n.xfbamp.xin_r.nsg13_lv_pmos[vdss]) - 0.1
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
end
.endc

.end
