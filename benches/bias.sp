bias bench: detector bias at code 30 into the shorted wire
* ------------------------------------------------------------------
* bias.sp  detector bias at DAC code 30, DC
* ------------------------------------------------------------------

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/dac.sp
.include $ROOT/circuits/shunt.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------
* supplies and reference
* ------------------------------------------------------------------
* The supply ramps up from zero and the run starts there, since an
* operating point of the sleeping bias block does not always converge at
* ss_cold with mismatch.
Vdd      vdd      0  pwl(0 0 5n {vdd})
Xref     0 iref benchref

* ------------------------------------------------------------------
* static levels
* ------------------------------------------------------------------
Xhi      high     vdd 0 sg13g2_tiehi
Xlo      low      vdd 0 sg13g2_tielo

* ------------------------------------------------------------------
* wake
* ------------------------------------------------------------------
* With 10 kOhm alone the wire also has a latched DC state, which an
* operating point may pick. The bench starts asleep and wakes the bias
* once the bench reference has settled, so the wire takes its current
* while superconducting.
Ven      enable   0   PWL(0 0 50n 0 51n {vdd})
Xenbuf   en_bias  enable  vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------
* bias, DAC at code 30, shunt open
* ------------------------------------------------------------------
Xbias    vdd 0 iref en_bias nb pb bias
Xdac     vdd 0 nb pb en_bias low high high high high low det dac
Xsh      vdd 0 det low low low shunt

* ------------------------------------------------------------------
* detector through pad and bond wire
* ------------------------------------------------------------------
Xdet     det photon 0 snspd
Rphoton  photon 0 1k

* The wire current is within 1 nA of its final value by 0.6 us at every
* corner, and a 5 ns step reads the same figure as 1 ns to 0.1 nA (design
* notes, section 4.3).
.options method=gear reltol=1e-4
.save i(v.xdet.vwire)
.tran 5n 0.7u uic
.control
run
meas tran wire avg i(v.xdet.vwire) from=0.6u to=0.7u
let ibias_ua = wire*1e6
echo "ibias_ua = $&ibias_ua"
* The deck has its own .tran, which batch mode would run again.
quit
.endc

.end
