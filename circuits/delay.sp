* ------------------------------------------------------------------
* delay.sp  current-starved delay of both edges
* ------------------------------------------------------------------

.subckt delay vdd vss nb pb in out

* Starve current of each ramp in uA. T_d falls as it rises, and 3.0 gives
* 4.0 ns at tt and 5.3 ns at ss_cold.
.param starve=3.0

* ------------------------------------------------------------------
* starve bias
* ------------------------------------------------------------------
Xbias_p      bias_n   pb       vdd      vdd    sg13_lv_pmos w=1u    l=2u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ pb unit, 1 uA
Xbias_n      bias_n   bias_n   vss      vss    sg13_lv_nmos w=1u    l=4u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ nb unit size, long for mirroring

* ------------------------------------------------------------------
* sleep clamps
* ------------------------------------------------------------------
* In sleep both starve devices are off and the ramp nodes would float to
* mid-rail, so the restoring inverters would draw crowbar current. A unit
* mirror against a weak pull-up flags sleep and clamps each ramp to its
* idle level (in is low while the latch is held reset).
Xflag_n      sleep    bias_n   vss      vss    sg13_lv_nmos w=1u    l=4u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ unit mirror, 1 uA when awake
Xflag_p      sleep    vss      vdd      vdd    sg13_lv_pmos w=0.15u l=20u   as=0.0435p ad=0.0435p ps=0.88u pd=0.88u        $ weak pull-up, about 0.1 uA
Xflag_ip     sleep_n  sleep    vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum
Xflag_in     sleep_n  sleep    vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum
Xclamp1      slow1    sleep_n  vdd      vdd    sg13_lv_pmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ holds the first ramp high
Xclamp2      slow2    sleep    vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ holds the second ramp low

* ------------------------------------------------------------------
* first ramp and restoring inverters
* ------------------------------------------------------------------
* Each edge passes one ramp charged from pb and one discharged from the
* local sink, so both edges see the same delay. Starve devices are
* short and switches small, so the charge their nodes share with the ramp
* stays small against the ramp capacitor.
Xramp1_ps    ramp1_p  pb       vdd      vdd    sg13_lv_pmos w={starve*0.5u} l=1u as={starve*0.145p} ad={starve*0.145p} ps={2*(starve*0.5u+0.29u)} pd={2*(starve*0.5u+0.29u)}   $ starve source, half-length pb units
Xramp1_p     slow1    in       ramp1_p  vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ switch, small drain on the ramp
Xramp1_n     slow1    in       ramp1_n  vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ switch, small drain on the ramp
Xramp1_ns    ramp1_n  bias_n   vss      vss    sg13_lv_nmos w={starve*0.5u} l=2u as={starve*0.145p} ad={starve*0.145p} ps={2*(starve*0.5u+0.29u)} pd={2*(starve*0.5u+0.29u)}   $ starve sink, half-length local units
Xramp1_c     slow1    vss      cap_cmim w=2u l=2u                                            $ ramp capacitor, 6 fF

Xinv1_p      fast1    slow1    vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum
Xinv1_n      fast1    slow1    vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum
Xinv2_p      fast2    fast1    vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum
Xinv2_n      fast2    fast1    vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum

* ------------------------------------------------------------------
* second ramp and output
* ------------------------------------------------------------------
Xramp2_ps    ramp2_p  pb       vdd      vdd    sg13_lv_pmos w={starve*0.5u} l=1u as={starve*0.145p} ad={starve*0.145p} ps={2*(starve*0.5u+0.29u)} pd={2*(starve*0.5u+0.29u)}   $ starve source, half-length pb units
Xramp2_p     slow2    fast2    ramp2_p  vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ switch, small drain on the ramp
Xramp2_n     slow2    fast2    ramp2_n  vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ switch, small drain on the ramp
Xramp2_ns    ramp2_n  bias_n   vss      vss    sg13_lv_nmos w={starve*0.5u} l=2u as={starve*0.145p} ad={starve*0.145p} ps={2*(starve*0.5u+0.29u)} pd={2*(starve*0.5u+0.29u)}   $ starve sink, half-length local units
Xramp2_c     slow2    vss      cap_cmim w=2u l=2u                                            $ ramp capacitor, 6 fF

Xinv3_p      fast3    slow2    vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum
Xinv3_n      fast3    slow2    vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum
Xinv4_p      out      fast3    vdd      vdd    sg13_lv_pmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ drives the latch reset
Xinv4_n      out      fast3    vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ drives the latch reset

.ends delay
