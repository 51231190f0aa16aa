* urbeam sleep: wake, then power down and read the idle currents
* ------------------------------------------------------------------
* sleep.sp  power-down current from a transient
* ------------------------------------------------------------------
*
* The sequencer runs here as the flow's kit cells on the macro's supply,
* so its leakage and clock gate count in the figure.

.include $ROOT/circuits/urbeam.sp
.include $ROOT/benches/snspd.sp
.include $ROOT/benches/harness.sp
.include $ROOT/build/seq/urbeam_seq_cells.sp

* The supply ramps up from zero and the run starts there, since an
* operating point of the sleeping channel does not converge at ss_cold.
* Ramped in 5 ns, the start stopped with a time step too small at ff_hot.
Vdd     vdd    0 pwl(0 0 20n {vdd})
Ven     en     0 pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0)
Rph     photon 0 1k

* channel
Xref    0 iref benchref
Vseq    vdd vdd_seq 0
Xseq    vdd_seq 0 en en_bias replica preset hold arm sequencer_cells
Xt_lo   code_lo vdd 0 sg13g2_tielo
Xt_hi   code_hi vdd 0 sg13g2_tiehi
Xdut    vdd 0 det iref code_lo code_hi code_hi code_hi code_hi code_lo code_lo code_hi
+       en_bias replica preset hold arm count urbeam
Xb_cnt  count_out count vdd 0 sg13g2_buf_1
Xdet    det photon 0 snspd

* en falls before arm, so no count fires and the event benches'
* tolerance serves.
* Trapezoidal integration, as in the train deck (its comment gives the
* reason). With the train's reltol of 1e-3 the run stopped with a time
* step too small at tt and ff_hot about a nanosecond after en_bias fell;
* 1e-4 runs through at the five corners at 1 and 0.5 ns (design notes,
* section 4.3.1). Like trap, it moves the Newton iterate and does not
* remove the cause.
.options method=trap reltol=1e-4
.save i(vdd) i(vseq) i(v.xref.viref) i(v.xseq.vclk) v(xseq.clk_src) v(arm)
.tran 1n 2040n uic

* idle currents after the biases have bled away
* At ff_hot the analog blocks still bleed down 240 ns after en falls (0.98
* against 0.81 uA settled), so the window starts 1.44 us after it. The
* clock's share is the power its source delivers, over vdd.
.meas tran vdd_ua   avg par('-1e6*i(vdd)')            from=1840n to=2040n
.meas tran iref_ua  avg par('1e6*i(v.xref.viref)')    from=1840n to=2040n
.meas tran clock_ua avg par('-1e6*i(v.xseq.vclk)*v(xseq.clk_src)/{vdd}') from=1840n to=2040n
.meas tran idle_ua  param='vdd_ua + iref_ua + clock_ua'

* split of vdd between the sequencer's cells and the analog blocks
.meas tran seq_ua    avg par('1e6*i(vseq)')           from=1840n to=2040n
.meas tran analog_ua param='vdd_ua - seq_ua'
.meas tran awake_ua avg par('-1e6*i(vdd)')            from=340n to=390n
.meas tran t_arm    when v(arm)=0.6 rise=1
.end
