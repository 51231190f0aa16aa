* ------------------------------------------------------------------
* amp.sp  cascoded common-source main amplifier
* ------------------------------------------------------------------

.subckt amp vdd vss det nb pb vload vref_fb replica preset aout en_bias hold

* ------------------------------------------------------------------
* input coupling
* ------------------------------------------------------------------
Xcc      gate     det      cap_cmim w=25.8u l=25.8u                          $ 1 pF, bottom plate on det
Xrb      gate     gfilt    vss rppd w=1u l=55.2u b=0                         $ 15 kOhm, 15 ns with Cc

* gate bias filter
* The bias chain up to gbias is noisier than the input device, so the
* gate returns to a 530 kHz low-pass of gbias. The switch shorts Rf while
* replica is high, so that Cc and Cf charge early in the wake. It opens
* with replica, not preset, because the comparator tail couples aout into
* pb at ss, 1.08 V and -40 C. Through a shorted Rf that ripple reached the
* gate by way of gbias and cut the fast gear's margin to 33 deg.
Xrf      gfilt    gbias    vss rppd w=0.5u l=385u b=0                        $ 200 kOhm, corner 530 kHz with Cf and Cc
Xcf      gfilt    vss      cap_cmim w=18u l=18u                              $ 0.5 pF
Xbyp_g   gfilt    replica  gbias vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u   $ 5 kOhm at ss_cold, gate settles in 10 ns
Xbyp_d   gfilt    replica_n gfilt vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ dummy, takes back the switch charge

* Rb is shorted too while replica is high, so the gate follows gbias
* without lag. Its switch charge leaves the gate through Rb within 15 ns
* of release.
Xbyp_rb  gate     replica  gfilt vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ small, little charge on the gate

* ------------------------------------------------------------------
* gate and cascode bias
* ------------------------------------------------------------------
Xgb_p    gbias    pb       vdd vdd sg13_lv_pmos w=3u   l=2u   as=0.87p  ad=0.87p  ps=6.58u pd=6.58u    $ 3 uA
Xgb_n    gbias    gbias    vss vss sg13_lv_nmos w=4u   l=0.26u as=1.16p ad=1.16p ps=8.58u pd=8.58u     $ quarter of the input

* wake booster
* A second branch at the density of Xgb_n adds 9 uA to gbias while replica
* is high, so that Cc and Cf charge early in the preset. It stops as the
* bypass opens, and at the density of Xgb_n it leaves gbias within 1 mV
* of its level on Xgb_n alone (ss_cold), which gfilt follows through Rf.
* Xbst_p is switched at its gate. Switched at its drain, it moved its
* gate charge onto pb, which kicked aout by 170 mV at release.
Xbg_n    pboost   replica   pb  vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ gate switch
Xbg_p    pboost   replica_n pb  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ gate switch
Xbg_off  pboost   replica   vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the booster off
Xbst_p   gbias    pboost   vdd vdd sg13_lv_pmos w=9u   l=2u ng=3 as=0.87p ad=0.87p ps=6.58u pd=6.58u   $ three times Xgb_p, same length
Xbst_ns  gbias    replica  boost_n vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u      $ switch, 1 mV drop
Xbst_n   boost_n  gbias    vss     vss sg13_lv_nmos w=12u l=0.26u ng=3 as=1.16p ad=1.16p ps=8.58u pd=8.58u $ three times Xgb_n

* cascode bias
* vcas sits one strong-inversion VGS above ground, so the Vds left to
* Xin rises with temperature roughly as its weak-inversion Vdsat does.
Xcb_p    vcas     pb       vdd vdd sg13_lv_pmos w=2u   l=2u   as=0.58p  ad=0.58p  ps=4.58u pd=4.58u    $ 2 uA, charges Ccas in time
Xcb_n    vcas     vcas     vss vss sg13_lv_nmos w=0.3u l=8u   as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ VGS of Xcas plus the Vds of Xin, small gate
Xccas    vcas     vss      cap_cmim w=8.2u l=8.2u                            $ 0.1 pF, 10 ns with the diode

* fixed-load bias
* Xload_f mirrors a quarter-size copy of the input device, so it carries
* 0.6 of the input current at every corner and Xload_v the rest. Taken
* from pb, its share of a 12 uA stage moved from 2 to 9 uA over corners.
Xlb_n    lb_x     gbias    vss vss sg13_lv_nmos w=4u   l=0.26u as=1.16p  ad=1.16p  ps=8.58u pd=8.58u    $ quarter of Xin, density of Xgb_n
Xlb_c    pload    vcas     lb_x vss sg13_lv_nmos w=1u  l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u    $ quarter of Xcas, same Vds as Xin
Xlb_p    pload    pload    vdd vdd sg13_lv_pmos w=1.5u l=1u   as=0.44p  ad=0.44p  ps=3.58u pd=3.58u    $ 3 uA, Xload_f at 2.4 times

* load gate filter
* The bias copy is noisier than Xload_f itself, so Xload_f takes its gate
* from a 320 kHz low-pass of pload. The gate shorts the filter while hold
* is high, so that pload_f follows pload through the whole wake, however
* late gbias comes, and the filter holds only once the channel is armed.
Xrp      pload_f  pload    vss rppd w=0.5u l=1920u b=0                       $ 1 MOhm
Xcp      pload_f  vdd      cap_cmim w=18u l=18u                              $ 0.5 pF, to vdd with the source
Xbyp_pn  pload_f  hold     pload vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ transmission gate, small
Xbyp_pp  pload_f  hold_n   pload vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ transmission gate, small

* ------------------------------------------------------------------
* gain stage
* ------------------------------------------------------------------
Xin      x        gate     vss vss sg13_lv_nmos w=16u  l=0.26u ng=4 as=1.16p ad=1.16p ps=10.3u pd=10.3u  $ gm 270 uS at 12 uA
Xcas     aout     vcas     x   vss sg13_lv_nmos w=4u   l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u  $ keeps Cgd of the input off aout
Xload_f  aout     pload_f  vdd vdd sg13_lv_pmos w=3.6u l=1u   as=1.04p  ad=1.04p  ps=7.78u pd=7.78u    $ fixed, 0.6 of Xin
Xload_v  aout     vload    vdd vdd sg13_lv_pmos w=2u   l=2u   as=0.58p  ad=0.58p  ps=4.58u pd=4.58u    $ trim, wide so vload stays in the fbamp range at ss_hot

* ------------------------------------------------------------------
* vload replica
* ------------------------------------------------------------------
* While replica is high a copy of the gain stage at its own size, with
* its Xload_v copy diode-connected, draws vload toward the balance of the
* stage once gbias is up, with a time constant of about 70 ns on the
* compensation capacitor, instead of leaving the fbamp to slew it from a
* rail. The copy tracks the share of Xload_v over corners,
* which a fixed current cannot. Both sides are switched at the rails,
* since a switch at vload's level barely conducts at ss_cold.
Xr_in    rep_x    gbias    rep_g   vss sg13_lv_nmos w=16u l=0.26u ng=4 as=1.16p ad=1.16p ps=10.3u pd=10.3u  $ copy of Xin
Xr_sn    rep_g    replica  vss     vss sg13_lv_nmos w=40u l=0.13u ng=8 as=1.45p ad=1.45p ps=12.9u pd=12.9u  $ 0.3 mV at 12 uA
Xr_cas   vload    vcas     rep_x   vss sg13_lv_nmos w=4u  l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u       $ copy of Xcas
Xr_lf    vload    pload    rep_s   vdd sg13_lv_pmos w=3.6u l=1u       as=1.04p ad=1.04p ps=7.78u pd=7.78u    $ copy of Xload_f
Xr_lv    vload    vload    rep_s   vdd sg13_lv_pmos w=2u  l=2u        as=0.58p ad=0.58p ps=4.58u pd=4.58u    $ copy of Xload_v, diode
Xr_sp    rep_s    replica_n vdd    vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=1.45p ad=1.45p ps=12.9u pd=12.9u  $ 0.8 mV at 12 uA

* ------------------------------------------------------------------
* replica, hold and sleep controls
* ------------------------------------------------------------------
Xrep_ip  replica_n replica vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
Xrep_in  replica_n replica vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum
Xhold_ip hold_n   hold     vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
Xhold_in hold_n   hold     vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum

* Cf would hold Xin on for microseconds after en_bias falls, so it is
* emptied in sleep.
Xen_p    en_n     en_bias  vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
Xen_n    en_n     en_bias  vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum
Xoff_g   gfilt    en_n     vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum

* vload is held at vss in sleep, so the replica starts it from below,
* where its diode pulls hard. From vdd only the load's share of the input
* current pulls it down, which took 250 ns.
Xoff_vl  vload    en_n     vss vss sg13_lv_nmos w=10u  l=0.26u ng=2 as=1.45p ad=1.45p ps=12.9u pd=12.9u $ empties Ccomp within 10 ns at ss, long against leakage

.ends amp
