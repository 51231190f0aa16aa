* ------------------------------------------------------------------
* comparator.sp  asymmetric 4:1 PMOS-input comparator
* ------------------------------------------------------------------

.subckt comparator vdd vss pb aout vref_cmp fire

* ------------------------------------------------------------------
* tail, 8 uA
* ------------------------------------------------------------------
Xtail1       source   pb       vdd      vdd    sg13_lv_pmos w=2u    l=2u    as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ two pb units, against the stage wiring
Xtail2       source   pb       vdd      vdd    sg13_lv_pmos w=2u    l=2u    as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ two pb units, against the stage wiring
Xtail3       source   pb       vdd      vdd    sg13_lv_pmos w=2u    l=2u    as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ two pb units, against the stage wiring
Xtail4       source   pb       vdd      vdd    sg13_lv_pmos w=2u    l=2u    as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ two pb units, against the stage wiring

* ------------------------------------------------------------------
* input pair and load, 1:4
* ------------------------------------------------------------------
* The pair sits in its own well tied to the common source, so that its
* threshold carries no body effect and the tail keeps its headroom at
* ss_cold with aout near 0.35 V.
Xref         mirror   vref_cmp source   source sg13_lv_pmos w=0.6u  l=0.2u  as=0.174p ad=0.174p ps=1.78u pd=1.78u          $ small side, sets the offset
Xin1         stage    aout     source   source sg13_lv_pmos w=0.6u  l=0.2u  as=0.174p ad=0.174p ps=1.78u pd=1.78u          $ four copies, small drain on stage
Xin2         stage    aout     source   source sg13_lv_pmos w=0.6u  l=0.2u  as=0.174p ad=0.174p ps=1.78u pd=1.78u          $ four copies, small drain on stage
Xin3         stage    aout     source   source sg13_lv_pmos w=0.6u  l=0.2u  as=0.174p ad=0.174p ps=1.78u pd=1.78u          $ four copies, small drain on stage
Xin4         stage    aout     source   source sg13_lv_pmos w=0.6u  l=0.2u  as=0.174p ad=0.174p ps=1.78u pd=1.78u          $ four copies, small drain on stage

Xdiode       mirror   mirror   vss      vss    sg13_lv_nmos w=0.5u  l=0.5u  as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ small gate, fast release of the mirror
Xload1       stage    mirror   vss      vss    sg13_lv_nmos w=0.5u  l=0.5u  as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ four copies of the diode
Xload2       stage    mirror   vss      vss    sg13_lv_nmos w=0.5u  l=0.5u  as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ four copies of the diode
Xload3       stage    mirror   vss      vss    sg13_lv_nmos w=0.5u  l=0.5u  as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ four copies of the diode
Xload4       stage    mirror   vss      vss    sg13_lv_nmos w=0.5u  l=0.5u  as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ four copies of the diode

* ------------------------------------------------------------------
* output inverters
* ------------------------------------------------------------------
Xinv1_p      stage_n  stage    vdd      vdd    sg13_lv_pmos w=0.3u  l=0.3u  as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ weak, trips low on the rising stage
Xinv1_n      stage_n  stage    vss      vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ strong, trips low on the rising stage
Xinv2_p      fire     stage_n  vdd      vdd    sg13_lv_pmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ drives the latch set gate
Xinv2_n      fire     stage_n  vss      vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ drives the latch set gate

.ends comparator
