* ------------------------------------------------------------------
* fbamp.sp  load-bias feedback amplifier with two gears
* ------------------------------------------------------------------

.subckt fbamp vdd vss pb aout vref_fb preset vload

* ------------------------------------------------------------------
* tails
* ------------------------------------------------------------------
* pb units at four times the length, so each tail carries a quarter of a
* unit and the pair matches in strong inversion.
Xtail_a  src_a    pb       vdd     vdd  sg13_lv_pmos w=1u  l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ 0.25 uA
Xtail_r  src_r    pb       vdd     vdd  sg13_lv_pmos w=1u  l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ 0.25 uA

* ------------------------------------------------------------------
* degenerated pair and mirror
* ------------------------------------------------------------------
* The pair shares the vdd well, so its sources carry no well capacitance
* of their own. The degeneration between the split tails carries no
* current at balance, so shorting its middle part for the fast gear moves
* the balance point only by the tail mismatch across that part.
Xdeg_a   src_a    mid_a    vss     rppd w=0.5u  l=288u b=0                                              $ 150k
Xdeg_m   mid_a    mid_r    vss     rppd w=0.5u  l=866u b=0                                              $ 450k, shorted in the fast gear
Xdeg_r   mid_r    src_r    vss     rppd w=0.5u  l=288u b=0                                              $ 150k
Xin_a    mirror   aout     src_a   vdd  sg13_lv_pmos w=8u  l=0.5u as=2.32p ad=2.32p ps=16.6u pd=16.6u   $ weak inversion, small gate on aout
Xin_r    vload    vref_fb  src_r   vdd  sg13_lv_pmos w=8u  l=0.5u as=2.32p ad=2.32p ps=16.6u pd=16.6u   $ weak inversion
Xmir_d   mirror   mirror   vss     vss  sg13_lv_nmos w=1u  l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ long for matching, pole near 20 MHz
Xmir_o   vload    mirror   vss     vss  sg13_lv_nmos w=1u  l=4u as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ long for matching, pole near 20 MHz

* ------------------------------------------------------------------
* gear switch
* ------------------------------------------------------------------
Xpre_ip  preset_n preset   vdd     vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum
Xpre_in  preset_n preset   vss     vss  sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum

* The sources sit a few hundred mV below vdd, where only a PMOS conducts.
Xgear    mid_a    preset_n mid_r   vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ small, charge splits evenly

* ------------------------------------------------------------------
* compensation
* ------------------------------------------------------------------
* The capacitor returns to vdd, never to aout. Tied to aout it would
* make the load a diode above the crossover and drop the stage gain to
* about gm_n/gm_p at the photon edge.
Xcomp    vload    zero     cap_cmim w=38u l=38u                                                         $ 2.2 pF, crossover near 2 MHz
Xzero    zero     vdd      vss     rppd w=0.5u l=20u b=0                                                $ 10 kOhm, lead near the fast crossover

.ends fbamp
