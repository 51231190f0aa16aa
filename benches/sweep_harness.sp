* ------------------------------------------------------------------
* sweep_harness.sp  channel model woken by timed sources
* ------------------------------------------------------------------
*
* The model sweeps run for hundreds of microseconds. In harness.sp the
* kit cells and the Icarus sequencer take some twenty times the model's
* own time per step, so here the sequencer's outputs come from sources
* with 100 ps edges at the times it gives them in harness.sp (arm crosses
* half supply at 846 ns), and every static input is a source behind
* 1 kOhm. The model reads these inputs as voltages only. The codes are
* those of harness.sp: dac = 30 (15 uA) and qw = 1 (two legs).

.subckt sweep_channel vdd vss photon det count arm

* ------------------------------------------------------------------
* wake sequence
* ------------------------------------------------------------------
Vbias_s  bias_s   vss  pwl(0 0 66n 0 66.1n {vdd})
Vrep_s   rep_s    vss  pwl(0 0 66n 0 66.1n {vdd} 286n {vdd} 286.1n 0)
Vpre_s   pre_s    vss  pwl(0 0 66n 0 66.1n {vdd} 386n {vdd} 386.1n 0)
Vhold_s  hold_s   vss  pwl(0 {vdd} 866n {vdd} 866.1n 0)
Varm_s   arm_s    vss  pwl(0 0 846n 0 846.1n {vdd})
Rbias    bias_s   en_bias  1k
Rrep     rep_s    replica  1k
Rpre     pre_s    preset   1k
Rhold    hold_s   hold     1k
Rarm     arm_s    arm      1k

* ------------------------------------------------------------------
* static codes and reference
* ------------------------------------------------------------------
Vhigh    high     vss  {vdd}
Rlo      code_lo  vss  1k
Rhi      high     code_hi  1k
Rref     high     iref 600k

Xdut     vdd vss det iref code_lo code_hi code_hi code_hi code_hi code_lo code_lo code_hi
+        en_bias replica preset hold arm count urbeam

* count wire and the input of its kit buffer
Xw_cnt   count    vss  cparasitic c=23f

Xdet     det photon vss snspd
.ends sweep_channel
