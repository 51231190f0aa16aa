* ------------------------------------------------------------------
* shunt.sp  readout resistor and coded quench shunt
* ------------------------------------------------------------------

.subckt shunt vdd vss det quench qw1 qw0

* ------------------------------------------------------------------
* readout resistor
* ------------------------------------------------------------------
Xread   det     vss     vss   rppd w=1u l=38.65u b=0     $ 10 kOhm R_L

* ------------------------------------------------------------------
* leg decode and gate drivers
* ------------------------------------------------------------------
* open_k is low while leg k conducts. Leg 1 follows quench alone, leg 2
* needs qw >= 1, leg 3 qw >= 2 and leg 4 qw = 3.

* leg 1, inverter
Xo1p    open1   quench  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xo1n    open1   quench  vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum

* leg 2, quench and (qw1 or qw0)
Xo2pa   open2   quench  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xo2pb   open2   qw1     or2   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u   $ series pair
Xo2pc   or2     qw0     vdd   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u   $ series pair
Xo2na   open2   quench  and2  vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ series with code
Xo2nb   and2    qw1     vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ parallel pair
Xo2nc   and2    qw0     vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ parallel pair

* leg 3, quench and qw1
Xo3pa   open3   quench  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xo3pb   open3   qw1     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xo3na   open3   quench  and3  vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ series pair
Xo3nb   and3    qw1     vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ series pair

* leg 4, quench and qw1 and qw0
Xo4pa   open4   quench  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xo4pb   open4   qw1     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xo4pc   open4   qw0     vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xo4na   open4   quench  and4a vss  sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ stack of three
Xo4nb   and4a   qw1     and4b vss  sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ stack of three
Xo4nc   and4b   qw0     vss   vss  sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u   $ stack of three

* close_k, the complement for the dummy drivers
Xc1p    close1  open1   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xc1n    close1  open1   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum
Xc2p    close2  open2   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xc2n    close2  open2   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum
Xc3p    close3  open3   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xc3n    close3  open3   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum
Xc4p    close4  open4   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ minimum
Xc4n    close4  open4   vss   vss  sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u   $ minimum

* ------------------------------------------------------------------
* switch and dummy gate drivers
* ------------------------------------------------------------------
* Each switch gate closes fast through its PMOS and opens through an
* rppd, and its dummy gate rises through an rppd scaled to the dummy.
* The two RC edges mirror each other at every corner, so the dummy
* takes back the charge that the opening switch couples into the leg
* and det sees under 1 fC.

* leg 1
Xg1p    gate1   open1   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u as=1.16p  ad=1.16p  ps=8.58u pd=8.58u   $ closes 32u in 0.2 ns
Xg1n    gate1s  open1   vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xg1r    gate1   gate1s  vss   rppd w=0.5u l=76.2u b=0                                                   $ 39k, tau 1.8 ns
Xd1p    dummy1s close1  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xd1r    dummy1s dummy1  vss   rppd w=0.5u l=199u  b=0                                                   $ 101k, mirrors gate1
Xd1n    dummy1  close1  vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ fast off

* leg 2
Xg2p    gate2   open2   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u   $ closes 10u in 0.2 ns
Xg2n    gate2s  open2   vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xg2r    gate2   gate2s  vss   rppd w=0.5u l=245u  b=0                                                   $ 125k, tau 1.8 ns
Xd2p    dummy2s close2  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xd2r    dummy2s dummy2  vss   rppd w=0.5u l=640u  b=0                                                   $ 325k, mirrors gate2
Xd2n    dummy2  close2  vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ fast off

* leg 3
Xg3p    gate3   open3   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u   $ closes 13u in 0.2 ns
Xg3n    gate3s  open3   vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xg3r    gate3   gate3s  vss   rppd w=0.5u l=189u  b=0                                                   $ 96k, tau 1.8 ns
Xd3p    dummy3s close3  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xd3r    dummy3s dummy3  vss   rppd w=0.5u l=491u  b=0                                                   $ 250k, mirrors gate3
Xd3n    dummy3  close3  vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ fast off

* leg 4
Xg4p    gate4   open4   vdd   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.58p  ad=0.58p  ps=4.58u pd=4.58u   $ closes 15u in 0.2 ns
Xg4n    gate4s  open4   vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xg4r    gate4   gate4s  vss   rppd w=0.5u l=163u  b=0                                                   $ 83k, tau 1.8 ns
Xd4p    dummy4s close4  vdd   vdd  sg13_lv_pmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ rppd sets the edge
Xd4r    dummy4s dummy4  vss   rppd w=0.5u l=424u  b=0                                                   $ 215k, mirrors gate4
Xd4n    dummy4  close4  vss   vss  sg13_lv_nmos w=1u   l=0.13u as=0.29p  ad=0.29p  ps=2.58u pd=2.58u   $ fast off

* gate wiring
Xw_g1   gate1   vss     cparasitic c=1f
Xw_g2   gate2   vss     cparasitic c=1f
Xw_g3   gate3   vss     cparasitic c=1f
Xw_g4   gate4   vss     cparasitic c=1f
Xw_d1   dummy1  vss     cparasitic c=1f
Xw_d2   dummy2  vss     cparasitic c=1f
Xw_d3   dummy3  vss     cparasitic c=1f
Xw_d4   dummy4  vss     cparasitic c=1f

* ------------------------------------------------------------------
* legs
* ------------------------------------------------------------------
* Each switch sits at the vss end so that, while its gate ramps down,
* its channel charge leaves through vss. The leg resistors step the
* parallel resistance with R_L by about 1.3x a code around 215 ohm.

Xleg1   det     drain1  vss   rppd w=2u l=1.81u b=0                                                     $ 269, code 0 alone
Xsw1    drain1  gate1   vss   vss  sg13_lv_nmos w=32u  l=0.13u ng=4 as=9.28p ad=9.28p ps=66.3u pd=66.3u  $ 9% of leg at ss_hot
Xdm1    drain1  dummy1  drain1 vss sg13_lv_nmos w=8.5u l=0.13u ng=1 as=2.47p ad=2.47p ps=17.6u pd=17.6u  $ cancels switch charge

Xleg2   det     drain2  vss   rppd w=2u l=6.43u b=0                                                     $ 866
Xsw2    drain2  gate2   vss   vss  sg13_lv_nmos w=10u  l=0.13u ng=2 as=2.9p  ad=2.9p  ps=21.2u pd=21.2u  $ 9% of leg at ss_hot
Xdm2    drain2  dummy2  drain2 vss sg13_lv_nmos w=2.2u l=0.13u ng=1 as=0.64p ad=0.64p ps=4.98u pd=4.98u  $ cancels switch charge

Xleg3   det     drain3  vss   rppd w=2u l=4.87u b=0                                                     $ 664
Xsw3    drain3  gate3   vss   vss  sg13_lv_nmos w=13u  l=0.13u ng=2 as=3.77p ad=3.77p ps=27.2u pd=27.2u  $ 9% of leg at ss_hot
Xdm3    drain3  dummy3  drain3 vss sg13_lv_nmos w=2.9u l=0.13u ng=1 as=0.84p ad=0.84p ps=6.38u pd=6.38u  $ cancels switch charge

Xleg4   det     drain4  vss   rppd w=2u l=4.16u b=0                                                     $ 572
Xsw4    drain4  gate4   vss   vss  sg13_lv_nmos w=15u  l=0.13u ng=2 as=4.35p ad=4.35p ps=31.2u pd=31.2u  $ 9% of leg at ss_hot
Xdm4    drain4  dummy4  drain4 vss sg13_lv_nmos w=3.5u l=0.13u ng=1 as=1.02p ad=1.02p ps=7.58u pd=7.58u  $ cancels switch charge

.ends shunt
