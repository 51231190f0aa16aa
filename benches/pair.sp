pair bench: a second photon a spacing after the first, on the armed channel
* ------------------------------------------------------------------
* pair.sp  two photons a spacing apart on the armed channel
* ------------------------------------------------------------------
*
* A second photon that arrives while fire is still high from the first
* count takes no count, and the wire can latch (design notes, section
* 3.3). The deck prints the figures of train_events.py's pair scoring;
* its rows judge latched, the wires still low when the run ends 100 ns
* after the second photon.

.include $ROOT/circuits/urbeam.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

.param first   = 40n
.param spacing = 11.25n
.param tarm    = 10n
.param tstop   = {first + spacing + 100n}

* ------------------------------------------------------------------
* supplies and static controls
* ------------------------------------------------------------------
* en_bias high and replica, preset and hold low from the start, each
* through a kit buffer with 10 fF of wire. arm rises at 10 ns, so that
* the latch has one state in the operating point, and the first photon
* comes 30 ns after it.
Vdd      vdd      0        {vdd}
Varm     arm_src  0        pwl(0 0 {tarm} 0 {tarm + 0.1n} {vdd})
Xt_lo    code_lo  vdd 0    sg13g2_tielo
Xt_hi    code_hi  vdd 0    sg13g2_tiehi
Xb_bias  en_bias  code_hi  vdd 0 sg13g2_buf_1
Xb_rep   replica  code_lo  vdd 0 sg13g2_buf_1
Xb_pre   preset   code_lo  vdd 0 sg13g2_buf_1
Xb_hold  hold     code_lo  vdd 0 sg13g2_buf_1
Xb_arm   arm      arm_src  vdd 0 sg13g2_buf_1
Xw_bias  en_bias  0        cparasitic c=10f
Xw_rep   replica  0        cparasitic c=10f
Xw_pre   preset   0        cparasitic c=10f
Xw_hold  hold     0        cparasitic c=10f
Xw_arm   arm      0        cparasitic c=10f

* ------------------------------------------------------------------
* channel at code 30 and qw code 1, as in the harness
* ------------------------------------------------------------------
Xref     0 iref benchref
Xdut     vdd 0 det iref code_lo code_hi code_hi code_hi code_hi code_lo code_lo code_hi
+        en_bias replica preset hold arm count_out urbeam
Xb_cnt   count    count_out vdd 0 sg13g2_buf_1
Xw_cnt   count    0        cparasitic c=20f
Xdet     det      photon   0 snspd

* two bench photons, 1 uA for 100 ps
Iph      0        photon   pulse(0 1u {first} 20p 20p 100p {spacing} 2)

* The wire model also has a latched DC root; the inductor holds its
* hotspot state at zero in the operating point, as in the loop deck.
Lclamp   xdet.rhs 0        1k

* The step is held to 0.1 ns through both counts, and halving it leaves
* counts and latching as they are at tt and ff_cold. Trapezoidal
* integration as in the train deck (its comment gives the reason).
.param tmax = 0.1n
.options method=trap reltol=1e-3
.save v(count) v(arm) v(en_bias) i(v.xdet.vphoton) i(v.xdet.vwire)
.tran 0.1n {tstop} 0 {tmax}

.control
run
let count  = v(count)
let photon = i(v.xdet.vphoton)
let wire   = i(v.xdet.vwire)
let en     = v(en_bias)
let arm    = v(arm)
set wr_singlescale
set wr_vecnames
wrdata events.txt count photon wire en arm
quit
.endc
.end
