* ------------------------------------------------------------------
* bias.sp  reference mirror and bias distribution
* ------------------------------------------------------------------

.subckt bias vdd vss iref en_bias nb pb

* units
* An NMOS unit on nb is sg13_lv_nmos w=0.5u l=2u over 150k of rppd, and
* a PMOS unit on pb is sg13_lv_pmos w=1u l=2u. Each carries 1.0 uA.
* Mirror only with the whole unit, resistor included. The resistor drops
* 0.15 V and cuts the units' mismatch about five times, which the DAC
* needs, and lets the units stay small, since the 1 uA reference alone
* charges their gates at wake. Short NMOS devices of this kit carry up to
* 30% less than a long diode at the same gate voltage.
*
* The 1 uA reference charges every gate on nb by itself, so nb feeds
* only the PMOS reference and a few more units. Blocks mirror from pb.

* enable inverter
Xen_p   en_n en_bias vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum, static
Xen_n   en_n en_bias vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u   $ minimum, static

* reference input
* The switch opens the iref line in sleep, so the bench reference does not
* keep sinking its 1 uA into the diode. It is a wide transmission gate
* because nb sits near mid-rail at ss_cold, where an NMOS alone is barely on.
Xsw_n   nb    en_bias iref vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ wide, small drop
Xsw_p   nb    en_n    iref vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u   $ wide, small drop
Xdiode  nb    nb      sdia vss  sg13_lv_nmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ unit
Xrdia   sdia  vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xoff_n  nb    en_n    vss  vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u  $ clamps nb in sleep

* PMOS reference, 4 uA
* Four units feed the PMOS diode so that pb settles in tens of
* nanoseconds against the gate load of every block.
Xleg1   pb    nb      sleg1 vss sg13_lv_nmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ unit
Xrleg1  sleg1 vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xleg2   pb    nb      sleg2 vss sg13_lv_nmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ unit
Xrleg2  sleg2 vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xleg3   pb    nb      sleg3 vss sg13_lv_nmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ unit
Xrleg3  sleg3 vss     vss  rppd w=0.5u l=288u b=0                                                 $ 150k, unit degeneration
Xleg4   pb    nb      sleg4 vss sg13_lv_nmos w=0.5u l=2u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ unit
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
