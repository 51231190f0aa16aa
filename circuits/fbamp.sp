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
* reason. nb carries a quarter unit here.
Xref_n   pdiode   nb       vss   vss sg13_lv_nmos w=0.25u l=4u as=0.073p ad=0.073p ps=1.08u pd=1.08u  $ quarter unit, 0.25 uA
Xref_p   pdiode   pdiode   vdd   vdd sg13_lv_pmos w=4u    l=1u as=1.16p  ad=1.16p  ps=8.58u pd=8.58u  $ weak inversion
Xtail_a  src_a    pdiode   vdd   vdd sg13_lv_pmos w=2u    l=1u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u  $ 0.125 uA, half the diode
Xtail_r  src_r    pdiode   vdd   vdd sg13_lv_pmos w=2u    l=1u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u  $ 0.125 uA, half the diode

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
* compensation
* ------------------------------------------------------------------
* The capacitor returns to vdd, never to aout. Tied to aout it would
* make Xload_v a diode above the crossover and drop the stage gain to
* about gm_n/gm_p at the photon edge.
Xcomp    vload    zero     cap_cmim w=25u l=25u                                                        $ 0.94 pF, crossover near 2 MHz
Xzero    zero     vdd      vss   rppd w=0.5u l=10u b=0                                                 $ 5 kOhm, small zero
Xw_vl    vload    vss      cparasitic c=3f

.ends fbamp
