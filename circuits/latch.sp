* ------------------------------------------------------------------
* latch.sp  reset-dominant NAND latch with count and quench drivers
* ------------------------------------------------------------------

.subckt latch vdd vss fire rst arm hold count quench

* ------------------------------------------------------------------
* input inverters
* ------------------------------------------------------------------
Xarm_inv_p   arm_n    arm      vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xarm_inv_n   arm_n    arm      vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ logic size
Xfire_inv_p  fire_n   fire     vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xfire_inv_n  fire_n   fire     vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ logic size

* ------------------------------------------------------------------
* ready flag
* ------------------------------------------------------------------
* Ready is cleared with the latch by reset_n (blanking or arm low) and set
* again only by fire low once the reset has ended. One crossing of aout
* thus gives one count however long fire stays high, and a count is never
* taken at arm while aout is still below the threshold. Ready is not
* cleared by the latch's own output, so it cannot race a count that is
* still setting. Hazard: a photon that makes a hotspot while fire is still
* high after the blanking is not counted, the shunt stays open and the
* wire latches (a second photon 10 ns after the first at tt).
Xrearm_p1    rearm_n  fire_n   vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xrearm_p2    rearm_n  reset_n  vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xrearm_n1    rearm_n  fire_n   rearm_a  vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xrearm_n2    rearm_a  reset_n  vss      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xready_p1    ready    rearm_n  vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xready_p2    ready    ready_n  vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xready_n1    ready    rearm_n  ready_a  vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xready_n2    ready_a  ready_n  vss      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xnready_p1   ready_n  reset_n  vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xnready_p2   ready_n  ready    vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xnready_n1   ready_n  reset_n  nready_a vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xnready_n2   nready_a ready    vss      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series

* ------------------------------------------------------------------
* set and reset gates
* ------------------------------------------------------------------
* Set is gated by reset_n, so that a reset wins whenever both are
* asserted and fire cannot set the latch during blanking.
Xset_p1      set_n    fire     vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xset_p2      set_n    ready    vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xset_p3      set_n    reset_n  vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xset_n1      set_n    fire     set_a    vss    sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u        $ three in series
Xset_n2      set_a    ready    set_b    vss    sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u        $ three in series
Xset_n3      set_b    reset_n  vss      vss    sg13_lv_nmos w=0.75u l=0.13u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u        $ three in series

Xres_p1      res_a    rst      vdd      vdd    sg13_lv_pmos w=1.6u  l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u          $ two in series
Xres_p2      reset_n  arm_n    res_a    vdd    sg13_lv_pmos w=1.6u  l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u          $ two in series
Xres_n1      reset_n  rst      vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ logic size
Xres_n2      reset_n  arm_n    vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ logic size

* ------------------------------------------------------------------
* NAND latch
* ------------------------------------------------------------------
Xq_p1        q        set_n    vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xq_p2        q        q_n      vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xq_n1        q        set_n    q_a      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xq_n2        q_a      q_n      vss      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xqn_p1       q_n      reset_n  vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xqn_p2       q_n      q        vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xqn_n1       q_n      reset_n  qn_a     vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series
Xqn_n2       qn_a     q        vss      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ two in series

* ------------------------------------------------------------------
* count driver
* ------------------------------------------------------------------
Xcount1_p    count_n  q        vdd      vdd    sg13_lv_pmos w=0.8u  l=0.13u as=0.232p ad=0.232p ps=2.18u pd=2.18u          $ logic size
Xcount1_n    count_n  q        vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ logic size
Xcount2_p    count    count_n  vdd      vdd    sg13_lv_pmos w=2.4u  l=0.13u as=0.696p ad=0.696p ps=5.38u pd=5.38u          $ pin and buffer load, 25 fF
Xcount2_n    count    count_n  vss      vss    sg13_lv_nmos w=1.2u  l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u          $ pin and buffer load, 25 fF

* ------------------------------------------------------------------
* quench driver
* ------------------------------------------------------------------
Xor_p1       or_a     q        vdd      vdd    sg13_lv_pmos w=1.6u  l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u          $ two in series
Xor_p2       quench_n hold     or_a     vdd    sg13_lv_pmos w=1.6u  l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u          $ two in series
Xor_n1       quench_n q        vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ logic size
Xor_n2       quench_n hold     vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ logic size
Xquench_p    quench   quench_n vdd      vdd    sg13_lv_pmos w=3.2u  l=0.13u as=0.928p ad=0.928p ps=6.98u pd=6.98u          $ shunt driver input, 30 fF
Xquench_n    quench   quench_n vss      vss    sg13_lv_nmos w=1.6u  l=0.13u as=0.464p ad=0.464p ps=3.78u pd=3.78u          $ shunt driver input, 30 fF

* ------------------------------------------------------------------
* wire loads
* ------------------------------------------------------------------
* About 1 fF a net, as a drawn cell of this size carries. Without them
* the internal edges ran in a few picoseconds, and the transient at
* ff_cold stopped with a time step too small as the reset set in.
Xw_setn      set_n    vss      cparasitic c=1f
Xw_resetn    reset_n  vss      cparasitic c=1f
Xw_q         q        vss      cparasitic c=1f
Xw_qn        q_n      vss      cparasitic c=1f
Xw_rearm     rearm_n  vss      cparasitic c=1f
Xw_ready     ready    vss      cparasitic c=1f
Xw_readyn    ready_n  vss      cparasitic c=1f
Xw_firen     fire_n   vss      cparasitic c=1f
Xw_armn      arm_n    vss      cparasitic c=1f
Xw_countn    count_n  vss      cparasitic c=1f
Xw_quenchn   quench_n vss      cparasitic c=1f

.ends latch
