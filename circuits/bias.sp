* ------------------------------------------------------------------
* bias.sp  reference mirror and bias distribution
* ------------------------------------------------------------------

.subckt bias vdd vss iref en_bias nb pb

* units
* An NMOS unit on nb is sg13_lv_nmos w=0.6u l=2.4u over 150k of rppd,
* with a w=1u l=0.5u cascode on vcn, and a PMOS unit on pb is
* sg13_lv_pmos w=1u l=2u. Each carries 1.0 uA. Mirror only with the whole
* unit, resistor and cascode included. The resistor drops 0.15 V and cuts
* the units' mismatch about five times. Short NMOS devices of this kit
* carry up to 30% less than a long diode at the same gate voltage.
*
* The diode's own mismatch reaches every copy, so it sets the spread of
* the detector bias, and the unit is 1.4 um2 for it. The 1 uA reference
* charges every gate on nb by itself, so nb feeds only the PMOS reference,
* the DAC and the cascode bias. Blocks mirror from pb.

* enable inverter
Xen_p   en_n en_bias vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, static
Xen_n   en_n en_bias vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ minimum, static

* reference input
* The switch opens the iref line in sleep, so the bench reference does not
* keep sinking its 1 uA into the diode. It is a wide transmission gate
* because nb sits near mid-rail at ss_cold, where an NMOS alone is barely on.
Xsw_n   nb    en_bias iref vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ wide, small drop
Xsw_p   nb    en_n    iref vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ wide, small drop
Xdiode  ndia  nb      sdia vss  sg13_lv_nmos w=0.6u l=2.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ unit
Xcas_d  nb    vcn     ndia vss  sg13_lv_nmos w=1u   l=0.5u  as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ unit cascode
Xrdia   sdia  vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xoff_n  nb    en_n    vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ clamps nb in sleep

* cascode bias
* The units' drains sit at vcn less one cascode VGS, about 0.25 V above
* their resistors, as low as a copy under a PMOS diode can hold on 1.08 V.
* With the diode's drain at its own VGS, copies at ss lost up to 2.5 %.
* vcn is one unit current through 400k plus a cascode VGS. It waits at
* vdd in sleep, so that every cascode conducts as soon as en_bias rises,
* and its current comes from nb through a unit and a PMOS pair of its
* own. Fed from pb, which every block loads, it sagged for 150 ns at
* wake and starved the diode, and nb rose 0.2 V above its level.
Xg_n    pg    nb      sgen vss  sg13_lv_nmos w=0.6u l=2.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ unit
Xrgen   sgen  vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xg_pd   pg    pg      vdd  vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ small gate, quick start
Xg_pm   vcn   pg      vdd  vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ small gate, quick start
Xoff_g  pg    en_bias vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ clamps pg in sleep
Xon_c   dvc   en_n    vcn  vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u    $ opens the branch in sleep, 3 mV drop
Xvc     dvc   dvc     mvc  vss sg13_lv_nmos w=1u   l=0.5u  as=0.29p ad=0.29p ps=2.58u pd=2.58u     $ replica of the cascodes
Xrvc    mvc   vss     vss  rppd w=0.5u l=768u b=0                                                 $ 400k, unit resistor plus 0.25 V
Xoff_c  vcn   en_bias vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ holds vcn high in sleep

* PMOS reference, 4 uA
* Four units feed the PMOS diode so that pb settles in tens of
* nanoseconds against the gate load of every block.
Xleg1   nleg1 nb    sleg1 vss sg13_lv_nmos w=0.6u l=2.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ unit
Xlc1    pb    vcn     nleg1 vss sg13_lv_nmos w=1u   l=0.5u  as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit cascode
Xrleg1  sleg1 vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xleg2   nleg2 nb    sleg2 vss sg13_lv_nmos w=0.6u l=2.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ unit
Xlc2    pb    vcn     nleg2 vss sg13_lv_nmos w=1u   l=0.5u  as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit cascode
Xrleg2  sleg2 vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xleg3   nleg3 nb    sleg3 vss sg13_lv_nmos w=0.6u l=2.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ unit
Xlc3    pb    vcn     nleg3 vss sg13_lv_nmos w=1u   l=0.5u  as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit cascode
Xrleg3  sleg3 vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xleg4   nleg4 nb    sleg4 vss sg13_lv_nmos w=0.6u l=2.4u as=0.174p ad=0.174p ps=1.78u pd=1.78u   $ unit
Xlc4    pb    vcn     nleg4 vss sg13_lv_nmos w=1u   l=0.5u  as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit cascode
Xrleg4  sleg4 vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xpd1    pb    pb      vdd  vdd sg13_lv_pmos w=1u l=2u   as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit
Xpd2    pb    pb      vdd  vdd sg13_lv_pmos w=1u l=2u   as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit
Xpd3    pb    pb      vdd  vdd sg13_lv_pmos w=1u l=2u   as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit
Xpd4    pb    pb      vdd  vdd sg13_lv_pmos w=1u l=2u   as=0.29p ad=0.29p ps=2.58u pd=2.58u   $ unit
Xoff_p  pb    en_bias vdd  vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u  $ clamps pb in sleep

* distribution wires
Xw_nb   nb    vss cparasitic c=20f
Xw_pb   pb    vss cparasitic c=30f

.ends bias
