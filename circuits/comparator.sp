* ------------------------------------------------------------------
* comparator.sp  asymmetric 4:1 PMOS-input comparator
* ------------------------------------------------------------------

.subckt comparator vdd vss pb aout vref_cmp fire

* ------------------------------------------------------------------
* tail, 12 uA
* ------------------------------------------------------------------
Xtail1       source   pb       vdd      vdd    sg13_lv_pmos w=3u    l=2u    as=0.87p ad=0.87p ps=6.58u pd=6.58u            $ three pb units, for the stage and mirror wiring
Xtail2       source   pb       vdd      vdd    sg13_lv_pmos w=3u    l=2u    as=0.87p ad=0.87p ps=6.58u pd=6.58u            $ three pb units, for the stage and mirror wiring
Xtail3       source   pb       vdd      vdd    sg13_lv_pmos w=3u    l=2u    as=0.87p ad=0.87p ps=6.58u pd=6.58u            $ three pb units, for the stage and mirror wiring
Xtail4       source   pb       vdd      vdd    sg13_lv_pmos w=3u    l=2u    as=0.87p ad=0.87p ps=6.58u pd=6.58u            $ three pb units, for the stage and mirror wiring

* ------------------------------------------------------------------
* input pair and load, 1:4
* ------------------------------------------------------------------
* The pair sits in its own well tied to the common source, so that its
* threshold carries no body effect and the tail keeps its headroom at
* ss_cold with aout near 0.35 V. The pair and the load are each built
* from one unit, so the 1:4 split holds over the corners. The load's
* mismatch sets most of the offset, so its unit is narrow and long,
* with two thirds of the pair's gm.
Xref         mirror   vref_cmp source   source sg13_lv_pmos w=1u    l=0.3u  as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ 0.3 um2 for matching, wide for gm/Id
Xin1         stage    aout     source   source sg13_lv_pmos w=1u    l=0.3u  as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ pair unit, 1.5 fF each at aout idle
Xin2         stage    aout     source   source sg13_lv_pmos w=1u    l=0.3u  as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ pair unit
Xin3         stage    aout     source   source sg13_lv_pmos w=1u    l=0.3u  as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ pair unit
Xin4         stage    aout     source   source sg13_lv_pmos w=1u    l=0.3u  as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ pair unit

Xdiode       mirror   mirror   vss      vss    sg13_lv_nmos w=0.3u  l=1u    as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ load unit, 0.3 um2
Xload1       stage    mirror   vss      vss    sg13_lv_nmos w=0.3u  l=1u    as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ load unit
Xload2       stage    mirror   vss      vss    sg13_lv_nmos w=0.3u  l=1u    as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ load unit
Xload3       stage    mirror   vss      vss    sg13_lv_nmos w=0.3u  l=1u    as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ load unit
Xload4       stage    mirror   vss      vss    sg13_lv_nmos w=0.3u  l=1u    as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ load unit

* ------------------------------------------------------------------
* output inverters
* ------------------------------------------------------------------
* The first inverter trips near 0.42 V, where stage balances the load
* at tt, so the trip point sits on vref_cmp there and within 5 mV of it
* at the other corners.
Xinv1_p      stage_n  stage    vdd      vdd    sg13_lv_pmos w=0.3u  l=1u    as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ weak, sets the trip level
Xinv1_n      stage_n  stage    vss      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ strong, sets the trip level
Xinv2_p      fire     stage_n  vdd      vdd    sg13_lv_pmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ drives the latch set gates
Xinv2_n      fire     stage_n  vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ drives the latch set gates

.ends comparator
