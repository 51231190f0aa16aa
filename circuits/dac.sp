* ------------------------------------------------------------------
* dac.sp  6-bit PMOS current DAC for the detector bias
* ------------------------------------------------------------------

.subckt dac vdd vss nb pb en_bias d5 d4 d3 d2 d1 d0 det

* ------------------------------------------------------------------
* local reference, 4 uA
* ------------------------------------------------------------------
Xsink1       tail     nb       ssink1   vss    sg13_lv_nmos w=0.5u  l=2u    as=0.145p ad=0.145p ps=1.58u pd=1.58u            $ nb unit, separate for averaging
Xrsink1      ssink1   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration
Xsink2       tail     nb       ssink2   vss    sg13_lv_nmos w=0.5u  l=2u    as=0.145p ad=0.145p ps=1.58u pd=1.58u            $ nb unit, separate for averaging
Xrsink2      ssink2   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration
Xsink3       tail     nb       ssink3   vss    sg13_lv_nmos w=0.5u  l=2u    as=0.145p ad=0.145p ps=1.58u pd=1.58u            $ nb unit, separate for averaging
Xrsink3      ssink3   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration
Xsink4       tail     nb       ssink4   vss    sg13_lv_nmos w=0.5u  l=2u    as=0.145p ad=0.145p ps=1.58u pd=1.58u            $ nb unit, separate for averaging
Xrsink4      ssink4   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration

* The nb units show strong drain-induced barrier lowering (13% more current
* at 0.8 V than at the diode's 0.34 V, ff_cold), so their drains are
* cascoded to the diode's level. The cascode gate sits one replica
* gate-source drop above a copy of the nb diode.
Xcasc_n      ref      cgate    tail     vss    sg13_lv_nmos w=2u    l=1u    as=0.58p ad=0.58p ps=4.58u pd=4.58u            $ four replicas, same density
Xrep_src     cgate    pb       vdd      vdd    sg13_lv_pmos w=1u    l=2u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ pb unit, 1 uA
Xrep_up      cgate    cgate    mid      vss    sg13_lv_nmos w=0.5u  l=1u    as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ replica of the cascode
Xrep_low     mid      mid      srep     vss    sg13_lv_nmos w=0.5u  l=2u    as=0.145p ad=0.145p ps=1.58u pd=1.58u            $ copy of the nb diode
Xrrep        srep     vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, as the nb diode

Xdiode1      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xdiode2      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xdiode3      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xdiode4      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xdiode5      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xdiode6      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xdiode7      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xdiode8      ref      ref      vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ DAC unit, eight make 4 uA
Xsleep       ref      en_bias  vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds every unit off in sleep

* ------------------------------------------------------------------
* code switches
* ------------------------------------------------------------------
* Codes switch the unit gates, so no switch carries the bias current.

* bit 5
Xbit5_ip     bit5_n   d5       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit5_in     bit5_n   d5       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit5_tn     ref      d5       gate5    vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit5_tp     ref      bit5_n   gate5    vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit5_off    gate5    d5       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* bit 4
Xbit4_ip     bit4_n   d4       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit4_in     bit4_n   d4       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit4_tn     ref      d4       gate4    vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit4_tp     ref      bit4_n   gate4    vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit4_off    gate4    d4       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* bit 3
Xbit3_ip     bit3_n   d3       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit3_in     bit3_n   d3       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit3_tn     ref      d3       gate3    vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit3_tp     ref      bit3_n   gate3    vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit3_off    gate3    d3       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* bit 2
Xbit2_ip     bit2_n   d2       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit2_in     bit2_n   d2       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit2_tn     ref      d2       gate2    vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit2_tp     ref      bit2_n   gate2    vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit2_off    gate2    d2       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* bit 1
Xbit1_ip     bit1_n   d1       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit1_in     bit1_n   d1       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit1_tn     ref      d1       gate1    vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit1_tp     ref      bit1_n   gate1    vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit1_off    gate1    d1       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* bit 0
Xbit0_ip     bit0_n   d0       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit0_in     bit0_n   d0       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit0_tn     ref      d0       gate0    vss    sg13_lv_nmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit0_tp     ref      bit0_n   gate0    vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ gate charge only
Xbit0_off    gate0    d0       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* ------------------------------------------------------------------
* binary units, 0.5 uA each
* ------------------------------------------------------------------
* Separate instances, not m, so that every unit draws its own offset.

* bit 5, 32 units
Xunit5_1     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_2     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_3     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_4     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_5     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_6     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_7     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_8     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_9     sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_10    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_11    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_12    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_13    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_14    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_15    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_16    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_17    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_18    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_19    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_20    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_21    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_22    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_23    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_24    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_25    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_26    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_27    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_28    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_29    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_30    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_31    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit5_32    sum      gate5    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode

* bit 4, 16 units
Xunit4_1     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_2     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_3     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_4     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_5     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_6     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_7     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_8     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_9     sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_10    sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_11    sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_12    sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_13    sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_14    sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_15    sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit4_16    sum      gate4    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode

* bit 3, 8 units
Xunit3_1     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit3_2     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit3_3     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit3_4     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit3_5     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit3_6     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit3_7     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit3_8     sum      gate3    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode

* bit 2, 4 units
Xunit2_1     sum      gate2    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit2_2     sum      gate2    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit2_3     sum      gate2    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit2_4     sum      gate2    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode

* bit 1, 2 units
Xunit1_1     sum      gate1    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode
Xunit1_2     sum      gate1    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode

* bit 0, 1 units
Xunit0_1     sum      gate0    vdd      vdd    sg13_lv_pmos w=1u    l=6u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ matches the diode

* ------------------------------------------------------------------
* output cascode
* ------------------------------------------------------------------
* The gate is grounded because det sits near 0 V through the wire.
Xcasc_p      det      vss      sum      vdd    sg13_lv_pmos w=4u    l=0.5u  as=1.16p ad=1.16p ps=8.58u pd=8.58u            $ one device, small drain on det

.ends dac
