* ------------------------------------------------------------------
* fbamp.sp  load-bias feedback amplifier
* ------------------------------------------------------------------

.subckt fbamp vdd vss nb pb aout vref_fb preset vload

* ------------------------------------------------------------------
* tail bias
* ------------------------------------------------------------------
* The tails take their gate from a local diode in weak inversion, so
* that they keep their Vds with the pair at vref_fb on a 1.08 V supply.
* Each pair device sits in its own well tied to its source for the same
* reason. The diode carries one nb unit and each tail an eighth of it.
Xref_n   pdiode   nb       sref  vss sg13_lv_nmos w=0.5u  l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ nb unit, 1 uA
Xref_r   sref     vss      vss   rppd w=0.5u l=288u b=0                                                $ 150k, nb unit degeneration
Xref_p   pdiode   pdiode   vdd   vdd sg13_lv_pmos w=16u   l=1u as=4.64p  ad=4.64p  ps=32.6u pd=32.6u  $ weak inversion
Xtail_a  src_a    pdiode   vdd   vdd sg13_lv_pmos w=2u    l=1u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u  $ 0.125 uA, an eighth of the diode
Xtail_r  src_r    pdiode   vdd   vdd sg13_lv_pmos w=2u    l=1u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u  $ 0.125 uA, an eighth of the diode

* ------------------------------------------------------------------
* degenerated pair and mirror
* ------------------------------------------------------------------
* The resistor between the split tails carries no current at balance,
* so it costs no headroom, and it brings the pair down to about 1 uS.
Xdeg     src_a    src_r    vss   rppd w=0.35u l=2000u b=0                                                $ 1.5 MOhm between the tails
Xin_a    mirror   aout     src_a src_a sg13_lv_pmos w=4u  l=0.3u as=1.16p  ad=1.16p  ps=8.58u pd=8.58u  $ weak inversion, own well
Xin_r    vload    vref_fb  src_r src_r sg13_lv_pmos w=4u  l=0.3u as=1.16p  ad=1.16p  ps=8.58u pd=8.58u  $ weak inversion, own well
Xmir_d   mirror   mirror   vss   vss sg13_lv_nmos w=0.5u  l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ strong inversion, long for matching
Xmir_o   vload    mirror   vss   vss sg13_lv_nmos w=0.5u  l=8u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ strong inversion, long for matching

* ------------------------------------------------------------------
* preset loop
* ------------------------------------------------------------------
* While preset is high aout is tied to vpre, a tap that copies vref_fb,
* through Rcl, and a fast amplifier drives vload until no current flows
* in Rcl. The load is then balanced against the input device at vpre.
* At release the offset of the fast amplifier leaves a current in Rcl,
* which the 0.5 MOhm at aout turns into a step of about three times that
* offset, so Rcl is 150 kOhm rather than tens of kOhm.
Xpre_ip  preset_n preset   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
Xpre_in  preset_n preset   vss    vss    sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum

* preset tap, same ratio as the reference ladder
Xtap_t   vdd      vpre     vss    rppd w=0.5u l=87.1u b=0                                              $ 45.3k, 20k Thevenin
Xtap_b   vpre     tap_f    vss    rppd w=0.5u l=66.7u b=0                                              $ 34.7k
Xtap_en  tap_f    preset   vss    vss    sg13_lv_nmos w=7.5u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ same share of the leg as the ladder switch

* clamp
Xcl_n    aout     preset   clamp  vss    sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small injection
Xcl_p    aout     preset_n clamp  vdd    sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small injection
Xrcl     clamp    vpre     vss    rppd w=0.5u l=288u b=0                                               $ 150 kOhm

* fast amplifier
* The tails are switched at their gates, so that no gate charge is moved
* onto pb at release. 14 kOhm between the split tails holds the pair near
* 45 uS for a stable preset loop, and the full 20 uA still slews Ccomp
* once the error exceeds about 0.2 V.
Xfg_n    pfast    preset   pb     vss    sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ gate switch
Xfg_p    pfast    preset_n pb     vdd    sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ gate switch
Xfg_off  pfast    preset   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the tails off
Xftail_a fsrc_a   pfast    vdd    vdd    sg13_lv_pmos w=6u   l=1u    as=1.74p ad=1.74p ps=13.2u pd=13.2u $ about 10 uA, preset only
Xftail_r fsrc_r   pfast    vdd    vdd    sg13_lv_pmos w=6u   l=1u    as=1.74p ad=1.74p ps=13.2u pd=13.2u $ about 10 uA, preset only
Xfdeg    fsrc_a   fsrc_r   vss    rppd w=0.5u l=27u b=0                                                $ 14 kOhm
Xfast_a  fast_m   clamp    fsrc_a fsrc_a sg13_lv_pmos w=4u   l=0.5u  as=1.16p ad=1.16p ps=8.58u pd=8.58u $ weak inversion, own well
Xfast_r  fast_o   vpre     fsrc_r fsrc_r sg13_lv_pmos w=4u   l=0.5u  as=1.16p ad=1.16p ps=8.58u pd=8.58u $ weak inversion, own well
Xfast_md fast_m   fast_m   vss    vss    sg13_lv_nmos w=2u   l=1u    as=0.58p ad=0.58p ps=4.58u pd=4.58u $ moderate inversion
Xfast_mo fast_o   fast_m   vss    vss    sg13_lv_nmos w=2u   l=1u    as=0.58p ad=0.58p ps=4.58u pd=4.58u $ moderate inversion
Xfast_dm fast_m   preset_n vss    vss    sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds the mirror off

* The output switch keeps the well charge of the pair off vload as the
* tails turn off.
Xfo_n    fast_o   preset   vload  vss    sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ output switch
Xfo_p    fast_o   preset_n vload  vdd    sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ output switch

* ------------------------------------------------------------------
* compensation
* ------------------------------------------------------------------
* The capacitor returns to vdd, never to aout. Tied to aout it would
* make Xload_v a diode above the crossover and drop the stage gain to
* about gm_n/gm_p at the photon edge.
Xcomp    vload    zero     cap_cmim w=25u l=25u                                                        $ 0.94 pF, crossover near 2 MHz
Xzero    zero     vdd      vss   rppd w=0.5u l=10u b=0                                                 $ 5 kOhm, small zero
Xw_vl    vload    vss      cparasitic c=3f

.ends fbamp
