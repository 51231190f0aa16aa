* ------------------------------------------------------------------
* harness.sp  macro, sequencer, reference and detector
* ------------------------------------------------------------------
*
* Shared by the whole-circuit benches. The deck feeds vdd and drives en
* and photon. The sequencer runs in Icarus behind kit buffer cells, and
* its bridges switch in 10 ps so that the buffers set the real edges.
* The static codes are dac = 30 (15 uA) and qw = 1 (two legs).

* ------------------------------------------------------------------
* bench reference
* ------------------------------------------------------------------
* A PMOS mirror from its own supply, so the line has a real compliance
* when the macro opens it in sleep. Viref reads the current it gives.
* The diode runs at ten times the output, or the step of the line at
* wake couples through the output's triode channel and holds nb high
* for some hundred nanoseconds. The devices are long for matching and
* small enough that the reference settles within 30 ns of power-up.
.subckt benchref vss iref
Vbench  bench   vss {vdd}
Viref   bench   bench_m 0
Iset    ref_g   vss 10u
Xref_d  ref_g   ref_g bench   bench   sg13_lv_pmos w=8u   l=8u  ng=10 as=0.232p ad=0.232p ps=3.18u pd=3.18u
Xref_m  iref    ref_g bench_m bench_m sg13_lv_pmos w=0.8u l=8u  as=0.232p ad=0.232p ps=3.18u pd=3.18u
Xw_iref iref    vss cparasitic c=50f
.ends benchref

* ------------------------------------------------------------------
* sequencer behind kit buffers
* ------------------------------------------------------------------
.subckt sequencer vdd vss en en_bias replica preset hold arm
Vclk    clk_src vss pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk    clk_src clk 1k
Vrst    rst_src vss pwl(0 0 8n 0 8.1n {vdd})
Rrst    rst_src rst_n 1k
Ren     en      en_s 1k

Ain     [clk rst_n en_s] [d_clk d_rst_n d_en] seq_in
.model  seq_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)
Aseq    [d_clk d_rst_n d_en] [d_en_bias d_replica d_preset d_hold d_arm] seq
.model  seq d_cosim simulation="ivlng" sim_args=["$ROOT/rtl/urbeam_seq.vvp"]
Aout    [d_en_bias d_replica d_preset d_hold d_arm] [a_en_bias a_replica a_preset a_hold a_arm] seq_out
.model  seq_out dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

Xb_bias en_bias a_en_bias vdd vss sg13g2_buf_1
Xb_rep  replica a_replica vdd vss sg13g2_buf_1
Xb_pre  preset  a_preset  vdd vss sg13g2_buf_1
Xb_hold hold    a_hold    vdd vss sg13g2_buf_1
Xb_arm  arm     a_arm     vdd vss sg13g2_buf_1
.ends sequencer

* ------------------------------------------------------------------
* sequencer as the flow's kit cells
* ------------------------------------------------------------------
* Its netlist is generated into build/seq by make seq-cells. Vclk reads
* the bench clock's own current.
.subckt sequencer_cells vdd vss en en_bias replica preset hold arm
Vclk    clk_src vss pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
Rclk    clk_src clk 1k
Vrst    rst_src vss pwl(0 0 8n 0 8.1n {vdd})
Rrst    rst_src rst_n 1k
Ren     en      en_s 1k
Xcells  clk rst_n en_s en_bias replica preset hold arm vdd vss urbeam_seq_cells
.ends sequencer_cells

* ------------------------------------------------------------------
* whole channel, woken by the sequencer
* ------------------------------------------------------------------
.subckt harness vdd vss en photon det count arm
Xref    vss iref benchref
Xseq    vdd vss en en_bias replica preset hold arm sequencer

Xt_lo   code_lo vdd vss sg13g2_tielo
Xt_hi   code_hi vdd vss sg13g2_tiehi
Xdut    vdd vss det iref code_lo code_hi code_hi code_hi code_hi code_lo code_lo code_hi
+       en_bias replica preset hold arm count urbeam

Xb_cnt  count_out count vdd vss sg13g2_buf_1
Xw_cnt  count vss cparasitic c=20f

Xdet    det photon vss snspd
.ends harness

* ------------------------------------------------------------------
* whole channel, biased by tie cells
* ------------------------------------------------------------------
* For small-signal runs, which need the running operating point at t = 0.
* arm stays low so that the latch has one defined state in the .op.
.subckt biased vdd vss det photon count
Xref    vss iref benchref

Xt_lo   code_lo vdd vss sg13g2_tielo
Xt_hi   code_hi vdd vss sg13g2_tiehi
Xdut    vdd vss det iref code_lo code_hi code_hi code_hi code_hi code_lo code_lo code_hi
+       code_hi code_lo code_lo code_lo code_lo count urbeam

Xb_cnt  count_out count vdd vss sg13g2_buf_1
Xw_cnt  count vss cparasitic c=20f

Xdet    det photon vss snspd
.ends biased
