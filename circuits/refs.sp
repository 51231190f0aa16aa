* ------------------------------------------------------------------
* refs.sp  loop and threshold reference ladder
* ------------------------------------------------------------------

.subckt refs vdd vss pb en_bias vref_fb vref_cmp

* ladder
* The ladder divides vdd instead of carrying a mirrored current. Its
* levels then rise with the supply, which gives the cascoded amplifier
* its headroom at ff_hot and the comparator and fbamp tails theirs at
* ss_cold. A mirrored current would move the levels with the rppd
* corner, up at ss and down at ff, the wrong way for both. pb is unused.
Xtop     vdd      vref_fb  vss rppd w=0.5u l=327u b=0     $ 170k
Xmid     vref_fb  vref_cmp vss rppd w=0.5u l=72u  b=0     $ 37.5k, 150 mV threshold distance
Xbot     vref_cmp bottom   vss rppd w=0.5u l=178u b=0     $ 92.5k
Xen      bottom   en_bias  vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u  $ opens the ladder in sleep

* decoupling
Xdec_fb  vref_fb  vss      cap_cmim w=10u l=10u           $ 150 fF, 11 ns with the ladder
Xdec_cmp vref_cmp vss      cap_cmim w=15u l=15u           $ 340 fF, 24 ns with the ladder

.ends refs
