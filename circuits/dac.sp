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

Xdiode       dref     ref      vdd      vdd    sg13_lv_pmos w=5.6u  l=4.2u  ng=8  as=1.624p ad=1.624p ps=15.84u pd=15.84u  $ eight DAC units make 4 uA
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
* binary units, 0.5 uA a finger
* ------------------------------------------------------------------
* Each bit is one device whose fingers are its units, so its offset
* draw scales with the bit's whole area, as the units' average would.
Xunit5       sum      gate5    vdd      vdd    sg13_lv_pmos w=22.4u l=4.2u ng=32 as=6.496p ad=6.496p ps=63.36u pd=63.36u   $ 32 units
Xunit4       sum      gate4    vdd      vdd    sg13_lv_pmos w=11.2u l=4.2u ng=16 as=3.248p ad=3.248p ps=31.68u pd=31.68u   $ 16 units
Xunit3       sum      gate3    vdd      vdd    sg13_lv_pmos w=5.6u l=4.2u ng=8  as=1.624p ad=1.624p ps=15.84u pd=15.84u   $ 8 units
Xunit2       sum      gate2    vdd      vdd    sg13_lv_pmos w=2.8u l=4.2u ng=4  as=0.812p ad=0.812p ps=7.92u pd=7.92u   $ 4 units
Xunit1       sum      gate1    vdd      vdd    sg13_lv_pmos w=1.4u l=4.2u ng=2  as=0.406p ad=0.406p ps=3.96u pd=3.96u   $ 2 units
Xunit0       sum      gate0    vdd      vdd    sg13_lv_pmos w=0.7u l=4.2u ng=1  as=0.203p ad=0.203p ps=1.98u pd=1.98u   $ 1 unit

* ------------------------------------------------------------------
* output cascode
* ------------------------------------------------------------------
* The gate is grounded because det sits near 0 V through the wire.
Xcasc_p      det      vss      sum      vdd    sg13_lv_pmos w=4u    l=0.5u  as=1.16p ad=1.16p ps=8.58u pd=8.58u            $ one device, small drain on det

.ends dac
