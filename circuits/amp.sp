* ------------------------------------------------------------------
* amp.sp  cascoded common-source main amplifier
* ------------------------------------------------------------------

.subckt amp vdd vss det nb pb vload vref_fb preset aout

* ------------------------------------------------------------------
* input coupling
* ------------------------------------------------------------------
Xcc      gate     det      cap_cmim w=25.8u l=25.8u                          $ 1 pF, bottom plate on det
Xw_plate det      vss      cparasitic c=6f                                   $ Cc bottom plate to substrate
Xrb      gate     gbias    vss rppd w=1u l=18.4u b=0                         $ 5 kOhm, 5 ns with Cc

* ------------------------------------------------------------------
* gate and cascode bias
* ------------------------------------------------------------------
Xgb_p    gbias    pb       vdd vdd sg13_lv_pmos w=3u   l=2u   as=0.87p  ad=0.87p  ps=6.58u pd=6.58u    $ 3 uA
Xgb_n    gbias    gbias    vss vss sg13_lv_nmos w=4u   l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u     $ quarter of the input

* preset booster
* Cc has to charge to the gate bias within the preset time. While preset
* is high a second branch at the density of Xgb_n adds 9 uA to gbias, so
* its level is unchanged and the charge time drops by four.
Xbst_p   boost_p  pb       vdd vdd sg13_lv_pmos w=9u   l=2u ng=3 as=0.87p ad=0.87p ps=6.58u pd=6.58u  $ three times Xgb_p
Xbst_ps  gbias    preset_n boost_p vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ switch
Xbst_n   gbias    gbias    boost_n vss sg13_lv_nmos w=12u l=0.26u ng=3 as=1.16p ad=1.16p ps=9.16u pd=9.16u $ three times Xgb_n
Xbst_ns  boost_n  preset   vss vss sg13_lv_nmos w=16u  l=0.13u ng=4 as=1.16p ad=1.16p ps=10.3u pd=10.3u $ switch, 1 mV drop

* cascode bias
* vcas sits one strong-inversion VGS above ground, so the Vds left to
* Xin rises with temperature roughly as its weak-inversion Vdsat does.
Xcb_p    vcas     pb       vdd vdd sg13_lv_pmos w=1u   l=2u   as=0.29p  ad=0.29p  ps=2.58u pd=2.58u    $ 1 uA
Xcb_n    vcas     vcas     vss vss sg13_lv_nmos w=0.3u l=16u  as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ VGS of Xcas plus the Vds of Xin
Xw_gb    gbias    vss      cparasitic c=2f
Xw_cb    vcas     vss      cparasitic c=2f

* ------------------------------------------------------------------
* gain stage
* ------------------------------------------------------------------
Xin      x        gate     vss vss sg13_lv_nmos w=16u  l=0.26u ng=4 as=1.16p ad=1.16p ps=10.3u pd=10.3u  $ gm 270 uS at 12 uA
Xcas     aout     vcas     x   vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ keeps Cgd of the input off aout
Xload_f  aout     pb       vdd vdd sg13_lv_pmos w=3.6u l=1u   as=1.04p  ad=1.04p  ps=7.78u pd=7.78u    $ fixed 7 uA
Xload_v  aout     vload    vdd vdd sg13_lv_pmos w=1u   l=2u   as=0.29p  ad=0.29p  ps=2.58u pd=2.58u    $ 5 uA trim, strong inversion
Xw_aout  aout     vss      cparasitic c=5f

* ------------------------------------------------------------------
* preset
* ------------------------------------------------------------------
* While preset is high aout is tied to vref_fb and vload to the replica
* below. The fbamp sees no input then, so it does not fight the switch.
Xpre_ip  preset_n preset   vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
Xpre_in  preset_n preset   vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum
Xpa_n    aout     preset   vref_fb vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ transmission gate
Xpa_p    aout     preset_n vref_fb vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ transmission gate
Xpv_n    vload    preset   vreplica vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ transmission gate
Xpv_p    vload    preset_n vreplica vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ transmission gate

* load replica, four times full scale, on during preset only
* The replica copies the whole gain stage at four times its size, so that
* it pulls vload and the compensation capacitor from either rail within
* the preset time. Xr_f is 4% wider than four Xload_f, which brings the
* replica to within 1 mV of the free-running vload at tt.
Xr_in    xr       gbias    rsrc vss sg13_lv_nmos w=64u  l=0.26u ng=16 as=1.16p ad=1.16p ps=10.3u pd=10.3u $ four Xin
Xr_cas   vreplica vcas     xr   vss sg13_lv_nmos w=16u  l=0.13u ng=4  as=1.16p ad=1.16p ps=9.16u pd=9.16u  $ four Xcas
Xr_en    rsrc     preset   vss  vss sg13_lv_nmos w=64u  l=0.13u ng=16 as=1.16p ad=1.16p ps=10.3u pd=10.3u $ 5 mV drop
Xr_f     vreplica pb       vdd  vdd sg13_lv_pmos w=15u  l=1u  ng=2  as=2.18p ad=2.18p ps=15.6u pd=15.6u  $ four Xload_f, trimmed
Xr_v     vreplica vreplica vdd  vdd sg13_lv_pmos w=4u   l=2u         as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ four Xload_v

.ends amp
