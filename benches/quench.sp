quench bench: comparator, latch and delay on an aout ramp
* ------------------------------------------------------------------
* quench.sp  comparator, latch and delay through one quench cycle
* ------------------------------------------------------------------

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/latch.sp
.include $ROOT/circuits/delay.sp

* ------------------------------------------------------------------
* bench settings
* ------------------------------------------------------------------
.param vcmp  = 0.35      $ comparator threshold
.param vbase = 0.50      $ aout baseline
.param vlow  = 0.20      $ aout floor during a pulse
.param fall  = 3n        $ 100 mV/ns through the threshold
.param rise  = 3n
.param t1    = 400n      $ counted photon
.param t2    = 406.5n    $ second crossing during blanking
.param t3    = 500n      $ counted photon after blanking
.param t4    = 620n      $ photon with arm low

* ------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vbench   vbench   0        {vdd}

* The bench mirror's diode runs at ten times its output, so the step of
* the iref line at wake does not hold nb high.
Iset     rgate    0        10u
Xrdiode  rgate    rgate    vbench vbench sg13_lv_pmos w=40u l=16u ng=10 as=2.9p ad=2.9p ps=60u pd=60u
Xrout    iref     rgate    vbench vbench sg13_lv_pmos w=4u l=16u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ------------------------------------------------------------------
* sequence, through kit buffers
* ------------------------------------------------------------------
Ven      enable   0   PWL(0 0 20n 0 21n {vdd})
Varm     arming   0   PWL(0 0 300n 0 301n {vdd} 580n {vdd} 581n 0)
Vhold    holding  0   PWL(0 {vdd} 320n {vdd} 321n 0)
Xenbuf   en_bias  enable   vdd 0 sg13g2_buf_1
Xarmbuf  arm      arming   vdd 0 sg13g2_buf_1
Xholdbuf hold     holding  vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------
* aout and threshold
* ------------------------------------------------------------------
* aout comes from a source of 10 kOhm rppd into the amplifier's 40 fF
* load budget, less the comparator's own input.
Vaout    drive    0   PWL(0 {vbase}
+                         {t1} {vbase} {t1+fall} {vlow} {t1+fall+rise} {vbase}
+                         {t2} {vbase} {t2+2.33n} {vlow-50m} {t2+4.67n} {vbase}
+                         {t3} {vbase} {t3+fall} {vlow} {t3+fall+1n} {vlow} {t3+fall+1n+rise} {vbase}
+                         {t4} {vbase} {t4+fall} {vlow} {t4+fall+1n} {vlow} {t4+fall+1n+rise} {vbase})
Xrsrc    drive    aout     0 rppd w=1u l=38u b=0
Xcaout   aout     0        cparasitic c=30f
Vref     refsrc   0        {vcmp}
Xrref    refsrc   vref_cmp 0 rppd w=1u l=38u b=0
Xcref    vref_cmp 0        cparasitic c=20f

* ------------------------------------------------------------------
* blocks
* ------------------------------------------------------------------
Xbias    vdd 0 iref en_bias nb pb bias
Xcmp     vdd 0 pb aout vref_cmp fire comparator
Xlatch   vdd 0 fire rst arm hold count quench latch
Xdelay   vdd 0 nb pb count rst delay

* ------------------------------------------------------------------
* loads
* ------------------------------------------------------------------
Xcpin    count    0        cparasitic c=20f
Xcbuf    count_out count   vdd 0 sg13g2_buf_1
Xqload   quench   0        cparasitic c=30f

.options method=gear reltol=1e-4
.save v(aout) v(fire) v(count) v(quench) v(rst) v(arm) v(hold) v(xlatch.q) i(vdd)
.tran 10p 700n

.param vhalf={vdd/2}
.meas tran cross1   when v(aout)={vcmp} fall=1 from={t1-10n}
.meas tran fire1    when v(fire)={vhalf} rise=1 from={t1-10n}
.meas tran quench1  when v(quench)={vhalf} rise=1 from={t1-10n}
.meas tran count1r  when v(count)={vhalf} rise=1 from={t1-10n}
.meas tran count1f  when v(count)={vhalf} fall=1 from={t1-10n}
.meas tran rst1f    when v(rst)={vhalf} fall=1 from={t1-10n}
.meas tran cross2   when v(aout)={vcmp} fall=1 from={t2-1n}
.meas tran count2r  when v(count)={vhalf} rise=2 from={t1-10n}
.meas tran fire2    when v(fire)={vhalf} rise=2 from={t1-10n}
.meas tran fire2f   when v(fire)={vhalf} fall=2 from={t1-10n}
.meas tran cross3   when v(aout)={vcmp} fall=1 from={t3-5n}
.meas tran count3r  when v(count)={vhalf} rise=1 from={t3-5n}
.meas tran disarmed max v(count) from={t4-10n} to=700n
.meas tran fire4    when v(fire)={vhalf} rise=1 from={t4-5n}
.meas tran t_fire_ns       param='(fire1-cross1)*1e9'
.meas tran t_q_ns          param='(quench1-cross1)*1e9'
.meas tran width_ns        param='(count1f-count1r)*1e9'
.meas tran blank_ns        param='(rst1f-count1f)*1e9'
.meas tran dead_ns         param='(rst1f-cross1)*1e9'
.meas tran blank_fire_ns   param='(fire2-count1f)*1e9'
.meas tran blank_margin_ns param='(rst1f-fire2f)*1e9'
.meas tran recount_ns      param='(count3r-cross3)*1e9'
.meas tran blanked_counts  param='count2r < t3'
.meas tran disarmed_counts param='disarmed > vhalf'
.meas tran disarmed_fire_ns param='(fire4-t4)*1e9'

.end
