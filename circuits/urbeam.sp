* ------------------------------------------------------------------
* urbeam.sp  SNSPD readout channel, analog top
* ------------------------------------------------------------------

.include bias.sp
.include dac.sp
.include refs.sp
.include amp.sp
.include fbamp.sp
.include comparator.sp
.include latch.sp
.include delay.sp
.include shunt.sp

.subckt urbeam vdd vss det iref dac5 dac4 dac3 dac2 dac1 dac0 qw1 qw0
+              en_bias replica preset hold arm count

* bias and references
Xbias   vdd vss iref en_bias nb pb                              bias
Xdac    vdd vss nb pb en_bias dac5 dac4 dac3 dac2 dac1 dac0 det dac
Xrefs   vdd vss pb en_bias vref_fb vref_cmp                      refs

* amplifier and load loop
Xamp    vdd vss det nb pb vload vref_fb replica preset aout en_bias hold amp
Xfbamp  vdd vss pb aout vref_fb preset vload                     fbamp

* count and quench
Xcmp    vdd vss pb aout vref_cmp fire                            comparator
Xlatch  vdd vss fire rst arm hold count quench                   latch
Xdelay  vdd vss nb pb count rst                                  delay
Xshunt  vdd vss det quench qw1 qw0                               shunt

* wire loads
Xw_fb    vref_fb  vss cparasitic c=5f
Xw_cmp   vref_cmp vss cparasitic c=5f
Xw_fire  fire     vss cparasitic c=2f
Xw_rst   rst      vss cparasitic c=3f
Xw_q     quench   vss cparasitic c=5f
Xw_rep   replica  vss cparasitic c=5f

* Wire loads of the drawn blocks' ports, kept here since a drawn block's
* own schematic must hold only what its layout draws.
Xw_det   det      vss cparasitic c=6f
Xw_aout  aout     vss cparasitic c=5f
Xw_vl    vload    vss cparasitic c=3f

.ends urbeam
