fbamp loop bench: phase margin of the load-bias loop around the drawn fbamp
* ------------------------------------------------------------------
* fbamp_loop.sp  phase margin of the load-bias loop in both gears
* ------------------------------------------------------------------

.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/dac.sp
.include $ROOT/circuits/refs.sp
.include $ROOT/circuits/amp.sp
.include $ROOT/circuits/fbamp.sp
.include $ROOT/circuits/comparator.sp
.include $ROOT/circuits/shunt.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp

* ------------------------------------------------------------------
* supplies and static inputs
* ------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Vhigh    high     0        {vdd}
Ren      high     en_bias  1k
Vpre     preset   0        0
Vhold    hold     0        0
Rrep     replica  0        1k
Rquench  quench   0        1k
Rqw1     qw1      0        1k
Rqw0     high     qw0      1k
Rd5      d5       0        1k
Rd4      high     d4       1k
Rd3      high     d3       1k
Rd2      high     d2       1k
Rd1      high     d1       1k
Rd0      d0       0        1k

* bench reference
Xref     0 iref benchref

* ------------------------------------------------------------------
* front end, armed and idle
* ------------------------------------------------------------------
Xbias    vdd 0 iref en_bias nb pb                            bias
Xrefs    vdd 0 pb en_bias vref_fb vref_cmp                   refs
Xdac     vdd 0 nb pb en_bias d5 d4 d3 d2 d1 d0 det           dac
Xsh      vdd 0 det quench qw1 qw0                            shunt
Xamp     vdd 0 det nb pb vl_amp vref_fb replica preset aout en_bias hold amp
Xfb      vdd 0 pb aout vref_fb preset vl_fb                        fbamp
Xcmp     vdd 0 pb aout vref_cmp fire                         comparator
Xdet     det photon 0                                        snspd
Rphoton  photon   0        1k
Xw_fire  fire     0        cparasitic c=2f

* Loop broken at vload. The inductor closes it at DC, so the operating
* point is the armed one, and the capacitor drives the amplifier side.
Lbreak   vl_fb    vl_amp   1g
Cinject  vl_amp   inject   1
Vinject  inject   0        dc 0 ac 1

* idle operating point
* The wire model also has a latched DC solution at code 30. The inductor
* holds the model's hotspot state at zero in this small-signal deck, so
* the one DC state is the superconducting one, and the nodeset starts
* Newton at the settled levels, since stepping alone does not converge
* at ss_cold.
Lclamp   xdet.rhs 0        1k
.nodeset v(det)=0 v(aout)={0.434*vdd} v(vl_fb)=0.44 v(vl_amp)=0.44


.options method=gear reltol=1e-4

.control
set num_threads=1
op
let rail = v(vdd)
set rail = "$&rail"

* open loop, slow gear then fast gear
* Both gears print their margins under the same names, so both are held
* to the limits.
echo "gear = slow"
ac dec 40 1k 10g
let loopgain = -v(vl_fb)/v(vl_amp)
let loopdb   = db(loopgain)
let loopph   = 180/pi*cph(loopgain)
meas ac crossover_hz when loopdb=0 fall=1
meas ac phase_cross  find loopph at=crossover_hz
let phase_margin_deg = 180 + phase_cross
echo "phase_margin_deg = $&phase_margin_deg"

* preset is high only while hold is, so the fast gear runs with the
* load filter shorted.
alter vpre dc = $rail
alter vhold dc = $rail
echo "gear = fast"
ac dec 40 1k 10g
let loopgain = -v(vl_fb)/v(vl_amp)
let loopdb   = db(loopgain)
let loopph   = 180/pi*cph(loopgain)
meas ac crossover_hz when loopdb=0 fall=1
meas ac phase_cross  find loopph at=crossover_hz
let phase_margin_deg = 180 + phase_cross
echo "phase_margin_deg = $&phase_margin_deg"
alter vpre dc = 0
alter vhold dc = 0

.endc

.end
