* ------------------------------------------------------------------
* dac.sp  6-bit PMOS current DAC for the detector bias
* ------------------------------------------------------------------

.subckt dac vdd vss nb pb en_bias d5 d4 d3 d2 d1 d0 det

* ------------------------------------------------------------------
* local reference, 4 uA
* ------------------------------------------------------------------
Xsink1       tail     nb       ssink1   vss    sg13_lv_nmos w=0.6u  l=2.4u  as=0.174p ad=0.174p ps=1.78u pd=1.78u            $ nb unit, separate for averaging
Xrsink1      ssink1   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration
Xsink2       tail     nb       ssink2   vss    sg13_lv_nmos w=0.6u  l=2.4u  as=0.174p ad=0.174p ps=1.78u pd=1.78u            $ nb unit, separate for averaging
Xrsink2      ssink2   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration
Xsink3       tail     nb       ssink3   vss    sg13_lv_nmos w=0.6u  l=2.4u  as=0.174p ad=0.174p ps=1.78u pd=1.78u            $ nb unit, separate for averaging
Xrsink3      ssink3   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration
Xsink4       tail     nb       ssink4   vss    sg13_lv_nmos w=0.6u  l=2.4u  as=0.174p ad=0.174p ps=1.78u pd=1.78u            $ nb unit, separate for averaging
Xrsink4      ssink4   vss      vss    rppd w=0.5u l=288u b=0                                                            $ 150k, nb unit degeneration

* sink cascode
* The gate is one unit current through 400k plus a cascode VGS, as vcn in
* the bias block, so the sinks' drains sit where the nb diode's does. At
* ss the cascode runs out of headroom under the PMOS diode, a few mV
* short of that level.
Xcasc_n      ref      cgate    tail     vss    sg13_lv_nmos w=4u    l=0.5u  as=1.16p ad=1.16p ps=8.58u pd=8.58u            $ four unit cascodes
Xrep_src     cgate    pb       vdd      vdd    sg13_lv_pmos w=1u    l=2u    as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ pb unit, 1 uA
Xrep_up      cgate    cgate    mid      vss    sg13_lv_nmos w=1u    l=0.5u  as=0.29p ad=0.29p ps=2.58u pd=2.58u            $ replica of a unit cascode
Xrrep        mid      vss      vss    rppd w=0.5u l=768u b=0                                                            $ 400k, as the bias block's

Xdiode1      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
Xdiode2      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
Xdiode3      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
Xdiode4      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
Xdiode5      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
Xdiode6      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
Xdiode7      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
Xdiode8      dref     ref      vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ DAC unit, eight make 4 uA
* The diode's drain sits one cascode VSG above ground, as the units' do,
* so the units copy it at its own VSD. At ff the diode's gate lies above
* that level, this cascode runs in triode and the units carry 0.5 % more.
Xcasc_d      ref      vss      dref     vdd    sg13_lv_pmos w=1.07u l=0.5u  as=0.31p ad=0.31p ps=2.72u pd=2.72u           $ casc_p at the diode current
Xsleep       ref      en_bias  vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds every unit off in sleep

* ------------------------------------------------------------------
* code switches
* ------------------------------------------------------------------
* Codes switch the unit gates, so no switch carries the bias current. The
* switches of the large bits are wide, or the gates of bit 4 lag ref by
* 100 mV for 100 ns at wake.

* bit 5
Xbit5_ip     bit5_n   d5       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit5_in     bit5_n   d5       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit5_tn     ref      d5       gate5    vss    sg13_lv_nmos w=2u    l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ scaled to the bit's gates
Xbit5_tp     ref      bit5_n   gate5    vdd    sg13_lv_pmos w=2u    l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ scaled to the bit's gates
Xbit5_off    gate5    d5       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* bit 4
Xbit4_ip     bit4_n   d4       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit4_in     bit4_n   d4       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit4_tn     ref      d4       gate4    vss    sg13_lv_nmos w=2u    l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ scaled to the bit's gates
Xbit4_tp     ref      bit4_n   gate4    vdd    sg13_lv_pmos w=2u    l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u         $ scaled to the bit's gates
Xbit4_off    gate4    d4       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ holds a cleared bit off

* bit 3
Xbit3_ip     bit3_n   d3       vdd      vdd    sg13_lv_pmos w=0.5u  l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u          $ minimum, static
Xbit3_in     bit3_n   d3       vss      vss    sg13_lv_nmos w=0.3u  l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u          $ minimum, static
Xbit3_tn     ref      d3       gate3    vss    sg13_lv_nmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         $ scaled to the bit's gates
Xbit3_tp     ref      bit3_n   gate3    vdd    sg13_lv_pmos w=1u    l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u         $ scaled to the bit's gates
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
Xunit5_1     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_2     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_3     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_4     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_5     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_6     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_7     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_8     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_9     sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_10    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_11    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_12    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_13    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_14    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_15    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_16    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_17    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_18    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_19    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_20    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_21    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_22    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_23    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_24    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_25    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_26    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_27    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_28    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_29    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_30    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_31    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit5_32    sum      gate5    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode

* bit 4, 16 units
Xunit4_1     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_2     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_3     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_4     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_5     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_6     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_7     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_8     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_9     sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_10    sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_11    sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_12    sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_13    sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_14    sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_15    sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit4_16    sum      gate4    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode

* bit 3, 8 units
Xunit3_1     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit3_2     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit3_3     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit3_4     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit3_5     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit3_6     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit3_7     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit3_8     sum      gate3    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode

* bit 2, 4 units
Xunit2_1     sum      gate2    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit2_2     sum      gate2    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit2_3     sum      gate2    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit2_4     sum      gate2    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode

* bit 1, 2 units
Xunit1_1     sum      gate1    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode
Xunit1_2     sum      gate1    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode

* bit 0, 1 units
Xunit0_1     sum      gate0    vdd      vdd    sg13_lv_pmos w=0.7u  l=4.2u  as=0.203p ad=0.203p ps=1.98u pd=1.98u            $ matches the diode

* ------------------------------------------------------------------
* output cascode
* ------------------------------------------------------------------
* The gate is grounded because det sits near 0 V through the wire.
Xcasc_p      det      vss      sum      vdd    sg13_lv_pmos w=4u    l=0.5u  as=1.16p ad=1.16p ps=8.58u pd=8.58u            $ one device, small drain on det

.ends dac
