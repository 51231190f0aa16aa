* urbeam seqcells: the sequencer as kit cells, wake, sleep and supply current
* ------------------------------------------------------------------
* seqcells.sp  sequencer netlist from the flow, alone
* ------------------------------------------------------------------

.include $ROOT/build/seq/urbeam_seq_cells.sp

* ------------------------------------------------------------------
* stimulus
* ------------------------------------------------------------------
* Bench clock at 50 MHz, rising at 5 ns + k * 20 ns. en rises and falls
* while the clock is low, so the first gated edge is a whole one. Each
* input comes through 1 kOhm, the harness's source impedance.
Vseq     vdd      0        pwl(0 0 5n {vdd})
Vclk     clk_src  0        pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk     clk_src  clk      1k
Vrst     rst_src  0        pwl(0 0 8n 0 8.1n {vdd})
Rrst     rst_src  rst_n    1k
Ven      en_src   0        pwl(0 0 60n 0 60.1n {vdd} 1000n {vdd} 1000.1n 0)
Ren      en_src   en       1k

Xseq     clk rst_n en en_bias replica preset hold arm vdd 0 urbeam_seq_cells

* ------------------------------------------------------------------
* next stages
* ------------------------------------------------------------------
* Each output drives one kit buffer and 20 fF of wire to its blocks. The
* buffers have a supply of their own so that Vseq carries the sequencer's
* current alone.
Vload    vload    0        pwl(0 0 5n {vdd})
Xl_bias  bias_l   en_bias  vload 0 sg13g2_buf_1
Xl_rep   rep_l    replica  vload 0 sg13g2_buf_1
Xl_pre   pre_l    preset   vload 0 sg13g2_buf_1
Xl_hold  hold_l   hold     vload 0 sg13g2_buf_1
Xl_arm   arm_l    arm      vload 0 sg13g2_buf_1
Xw_bias  en_bias  0        cparasitic c=20f
Xw_rep   replica  0        cparasitic c=20f
Xw_pre   preset   0        cparasitic c=20f
Xw_hold  hold     0        cparasitic c=20f
Xw_arm   arm      0        cparasitic c=20f

* cycle counts the netlist was made with, from its own file
.csparam replica_want = {seq_replica_cycles}
.csparam preset_want  = {seq_preset_cycles}
.csparam settle_want  = {seq_settle_cycles}

* The supplies ramp from zero and the run starts there, since no
* operating point of the flops' latches converges at ss with a cold die.
.options method=gear reltol=1e-4
.save v(vdd) v(clk_src) v(en) v(en_bias) v(replica) v(preset) v(hold) v(arm) i(vseq) i(vclk)
.tran 1n 1140n uic

.control
run
let half = v(vdd)[length(v(vdd)) - 1] / 2
let cycle = 20n

* wake order
meas tran t_en        when v(en)=$&half      rise=1
meas tran t_bias      when v(en_bias)=$&half rise=1
meas tran t_replica_up when v(replica)=$&half rise=1
meas tran t_replica_dn when v(replica)=$&half fall=1
meas tran t_preset_up when v(preset)=$&half  rise=1
meas tran t_preset_dn when v(preset)=$&half  fall=1
meas tran t_arm       when v(arm)=$&half     rise=1
meas tran t_hold      when v(hold)=$&half    fall=1

let t_bias_ns         = (t_bias - t_en) * 1e9
let t_arm_ns          = (t_arm - t_en) * 1e9
let t_hold_ns         = (t_hold - t_en) * 1e9
let replica_cycles    = (t_replica_dn - t_replica_up) / cycle
let preset_cycles     = (t_preset_dn - t_preset_up) / cycle
let settle_cycles     = (t_arm - t_preset_dn) / cycle
let hold_after_arm_ns = (t_hold - t_arm) * 1e9

* levels in sleep, 40 ns after en falls
meas tran en_bias_sleep find v(en_bias) at=1040n
meas tran replica_sleep find v(replica) at=1040n
meas tran preset_sleep  find v(preset)  at=1040n
meas tran hold_sleep    find v(hold)    at=1040n
meas tran arm_sleep     find v(arm)     at=1040n

* supply and clock current
* The clock figure is the clock source's power over vdd, the current a
* CMOS driver of the clk pin would draw from its own supply.
let clock_power = -v(clk_src) * i(vclk)
meas tran seq_active avg i(vseq)    from=900n to=1000n
meas tran seq_sleep  avg i(vseq)    from=1040n to=1140n
meas tran clk_sleep  avg clock_power from=1040n to=1140n
let seq_active_ua      = -seq_active * 1e6
let seq_sleep_ua       = -seq_sleep * 1e6
let seq_clock_sleep_ua = clk_sleep / (2 * half) * 1e6

* verdict
* The control language reads < and > as redirection, so lt and gt here.
let order_ok  = abs(replica_cycles - replica_want) lt 0.1 and abs(preset_cycles - preset_want) lt 0.1
let order_ok  = order_ok and abs(settle_cycles - settle_want) lt 0.1
let order_ok  = order_ok and abs(hold_after_arm_ns - 20) lt 1 and abs(t_preset_up - t_bias) lt 1n
let order_ok  = order_ok and abs(t_replica_up - t_bias) lt 1n
let levels_ok = en_bias_sleep lt 0.2 * half and preset_sleep lt 0.2 * half
let levels_ok = levels_ok and replica_sleep lt 0.2 * half
let levels_ok = levels_ok and arm_sleep lt 0.2 * half and hold_sleep gt 1.8 * half
let seq_order_ok = order_ok and levels_ok

echo "t_bias_ns = $&t_bias_ns"
echo "t_arm_ns = $&t_arm_ns"
echo "t_hold_ns = $&t_hold_ns"
echo "replica_cycles = $&replica_cycles"
echo "preset_cycles = $&preset_cycles"
echo "settle_cycles = $&settle_cycles"
echo "hold_after_arm_ns = $&hold_after_arm_ns"
echo "seq_order_ok = $&seq_order_ok"
echo "seq_active_ua = $&seq_active_ua"
echo "seq_sleep_ua = $&seq_sleep_ua"
echo "seq_clock_sleep_ua = $&seq_clock_sleep_ua"
* The deck has its own .tran, which batch mode would run again.
quit
.endc
.end
