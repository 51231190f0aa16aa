.. ------------------------------------------------------------------
.. datasheet.rst  urbeam SNSPD readout macro datasheet
.. ------------------------------------------------------------------

==================
urbeam datasheet
==================

1 Description
=============

urbeam is one readout channel for a superconducting nanowire single-photon
detector (SNSPD) on IHP SG13G2, built from sg13_lv devices at 1.2 V, rppd
resistors and cap_cmim capacitors. A 6-bit PMOS current DAC biases the wire
through the pad. A photon makes a hotspot, the bias current leaves the wire
for the 10 kOhm readout resistor, and the step at the pad is amplified by an
AC-coupled common-source stage, compared by a 4:1 asymmetric comparator,
and latched. The latch raises count and closes a coded shunt across the wire,
which holds the wire below its latching resistance until the hotspot has
collapsed. A current-starved delay chain then resets the latch and blanks the
count while the pad rings after release. A SystemVerilog sequencer, clocked
at 50 MHz, wakes the channel from power-down in about 0.8 us, so the channel
can be gated on only for qubit readout and heralding windows.

The block diagram is given below.

::

    bench iref ──► bias ──┬─ nb, pb ──────┬──────────────┬──────────┐
                          ▼               ▼              ▼          ▼
    detector ─ bond ─ det ─[Cc]─► amp ──aout──► comparator ──► latch ──► count
     (bench)   wire    │  ▲        ▲     │          ▲           │  ▲
                       │  └── dac  │     └─► fbamp  │ vref_cmp  ▼  │ rst
                       │           └─vload─┘  ▲     │         delay┘
                       └── shunt (10 kOhm ∥ coded legs) ◄── quench
                                         refs ┘ vref_fb
    urbeam_seq: clk, rst_n, en ─► en_bias, replica, preset, hold, arm

The amplifier, the feedback amplifier (fbamp) and the comparator are drawn in
Magic on the kit's device generators. Their layouts are shown below, each
from its own GDS.

.. image:: layout_amp.png
   :width: 45%
.. image:: layout_fbamp.png
   :width: 30%
.. image:: layout_comparator.png
   :width: 20%

2 Pins
======

The analog top ``urbeam`` and the sequencer ``urbeam_seq`` have the pins
below. Logic levels are CMOS at vdd. The static codes must be set before en
rises and held while the channel is awake.

============  ======  =================================================  ======================================================================
Pin           Dir     Function                                           Level and timing
============  ======  =================================================  ======================================================================
vdd, vss      supply  one supply for the macro                           1.2 V, 1.08 to 1.32 V
det           inout   pad node: DAC, readout resistor, shunt, amplifier  near 0 V, tens of mV per photon
iref          in      reference current into the bias block              1.0 uA, valid before en rises, at most 50 fF on the line (section 3.1)
dac5 to dac0  in      static detector bias code                          0.5 uA a step, 30 gives 15 uA
qw1, qw0      in      static shunt code, qw + 1 legs                     qw = 1 by default (section 4)
en_bias       in      biases, DAC, references and iref line on           from urbeam_seq
replica       in      copy of the gain stage sets vload                  from urbeam_seq
preset        in      fbamp fast gear, gate network bypassed             from urbeam_seq
hold          in      shunt held closed, load filter shorted             from urbeam_seq
arm           in      latch released, counts allowed                     from urbeam_seq
count         out     one pulse per photon                               high for T_d, 4.0 ns at tt
clk           in      sequencer clock                                    50 MHz, gated inside by en
rst_n         in      sequencer reset, active low                        asynchronous
en            in      channel enable                                     asynchronous, synchronised in 2 cycles
============  ======  =================================================  ======================================================================

Codes above 36 bias the wire at or above its switching current of 18.5 uA,
which is a property of the wire, and must not be used (section 5).

3 Modes and wake sequence
=========================

3.1 Modes
---------

The channel has the three modes below.

=======  =====================================  ============================================================
Mode     Pins                                   State
=======  =====================================  ============================================================
sleep    en low                                 iref line open, mirror gates at their rails, clock gated,
                                                every sequencer flop in reset, shunt closed
wake     en high, arm low                       biases settle, shunt closed, load loop preset and settled
armed    en high, arm high, hold low            counts photons, quench cycle active
=======  =====================================  ============================================================

Sleep opens the iref line, so the reference source rises to its compliance,
and at wake the charge on the line lifts the bias. Every figure here was
measured with 50 fF on the line, the source's own output included. A larger
line, such as a pad with its ESD protection, drove the wire to its switching
current at every wake and latched it on photons that arrived during the wake.

When en falls, every output flop of the sequencer is reset at once, so arm
falls, hold rises and en_bias falls without a clock.

3.2 Wake sequence
-----------------

The sequencer counts cycles of the 50 MHz clock with the parameters
REPLICA_CYCLES = 11, PRESET_CYCLES = 16 and SETTLE_CYCLES = 23. The table
gives each step from the rise of en_bias, which comes at the third clock
edge after en rises (two synchroniser flops and the output flop).

==========  ========  =======================================================
Cycles      Time      Step
==========  ========  =======================================================
0           0 ns      en_bias, replica and preset rise, hold is high
11          220 ns    replica falls, the fast gear settles the load loop
16          320 ns    preset falls, the slow gear settles the rest
39          780 ns    arm rises
40          800 ns    hold falls and the shunt is released
==========  ========  =======================================================

The waveforms of one wake at tt are shown below (``wake_trace`` bench,
schematic, commit 2ca40e9, photons every 80 ns). In that run en rose at
20.0 ns, en_bias at 66.2 ns, arm at 846.1 ns and hold fell at 866.1 ns. The
first photon after arm (893 ns) was counted at 896.4 ns, 876 ns after en,
and the photon at 973 ns was counted 3.5 ns after it. The detector current
rises while hold is high. Photons that arrive before arm are not counted,
and the closed shunt returns the wire to its bias after each.

.. image:: plot_wake.png
   :width: 80%

The wake row (enable to first valid count, 1 us) is judged on the ``wake``
bench over two wakes at every corner, and its figure is in section 8.

4 Shunt window
==============

4.1 Derivation
--------------

The detector is the hotspot bench model with Lk = 400 nH, Isw = 18.5 uA,
15 uA of bias and R_L = 10 kOhm. With R_L alone the wire returns its
current in Lk/R_L = 40 ps, far faster than the hotspot cools, so the wire
latches. The shunt places R_sh in parallel with R_L while the latch is set.
Two edges bound the parallel resistance R_p.

* Latching edge. The hotspot collapses only if the current returns to the
  wire more slowly than the hotspot cools, so Lk/R_p must exceed the
  hotspot's electrothermal time t_e. The bench model latches above
  R_p = 466 Ohm at every T_d, which gives t_e = 400 nH / 466 Ohm = 0.86 ns.
* Overshoot edge. When the shunt opens after T_d, the current still in the
  shunt rings in Lk with the pad and must not lift the wire past Isw, which
  leaves 3.5 uA of headroom. The wire takes back its bias with the time
  constant Lk/R_p, so R_p must be at least about Lk/T_d. The bench edges are
  142, 99 and 42 Ohm at T_d = 3, 4 and 8 ns, within 15 % of Lk/T_d
  (133, 100 and 50 Ohm).

The window is therefore Lk/T_d < R_p < Lk/t_e, and its width is T_d/t_e.
Both edges scale with Lk, so a detector of another Lk moves the window in
proportion, and qw trims for it. The table gives the edges found by the
``detector`` bench (ideal shunt, equal at ff_cold and ss_hot, urbeam design
notes, section 1.4).

=======  ==============  ==============  =========
T_d      Overshoot edge  Latching edge   Width
=======  ==============  ==============  =========
3 ns     142 Ohm         466 Ohm         3.3 : 1
4 ns     99 Ohm          466 Ohm         4.7 : 1
8 ns     42 Ohm          466 Ohm         11 : 1
=======  ==============  ==============  =========

T_d is 4 ns, the least delay that keeps a 3 : 1 window when the chain runs
25 % fast, against the 3 ns of the specification. The delay chain runs at a
starve current of 3.0 uA, which gives T_d = 4.0 ns at tt and 5.3 ns at
ss_cold, and a dead time of 8.3 to 12.0 ns over the corners (``quench``
bench, commit 042d4d2, urbeam design notes, section 3.4). The latch takes a
count only on a fresh rise of fire after the blanking, so a slow recovery of
aout cannot count twice. A photon that makes a hotspot while fire is still
high after the blanking is not counted and leaves the shunt open, so the
wire latches. The ``pair`` bench finds a second photon 9.25 to 10.5 ns
after the first at tt, and 9.5 to 12.0 ns after it at ff_cold, latches
the wire, and at tt also one 5.0 to 5.25 ns after it (urbeam design
notes, sections 3.2.2 and 3.3). This is open. A longer T_d only lowers the
overshoot edge.

4.2 Shunt codes
---------------

Each qw code closes qw + 1 legs of rppd over a wide NMOS switch. The table
gives R_p of each code from a DC operating point of the shunt block with
quench high (urbeam design notes, section 1.5), its margin to each 4 ns edge at the
corner nearest that edge, and the range of Lk that the code covers by the
proportional scaling of section 4.1. The Lk range is an estimate and was not
simulated.

======  ====  =======  =======  =======  ===============  ================  ===============
Code    Legs  ff_cold  tt       ss_hot   To latching      To overshoot      Lk covered
                                         (ss_hot)         (ff_cold)         (estimate)
======  ====  =======  =======  =======  ===============  ================  ===============
0       1     254 Ohm  280 Ohm  310 Ohm  1.50 x           2.57 x            270 to 1020 nH
1       2     194 Ohm  215 Ohm  239 Ohm  1.95 x           1.96 x            210 to 780 nH
2       3     149 Ohm  165 Ohm  184 Ohm  2.53 x           1.51 x            160 to 600 nH
3       4     117 Ohm  130 Ohm  145 Ohm  3.21 x           1.18 x            130 to 470 nH
======  ====  =======  =======  =======  ===============  ================  ===============

qw = 1 sits at the geometric centre of the 4 ns window (215 Ohm at tt). With
the transistor shunt every code took one photon at ff_cold and ss_hot
without latching or a false count, and left 2.50 to 3.07 uA of headroom to
Isw after release (urbeam design notes, section 1.8).

5 Detector bias
===============

The DAC sets the wire current in 0.5 uA steps from a 1.0 uA reference. The
plot gives the current at every code on the schematic and on the model, and
the step of each code in LSB (``make sweeps``, commit eff4aec, tt). Both are
monotonic, with steps of 0.992 to 1.004 LSB on the schematic. Code 37
(18.49 uA) and every code above it reach the wire's switching current. The
bar at code 30 and the inset give the mismatch spread of the table below.

.. image:: plot_code.png
   :width: 80%

The bias row holds the wire current at code 30 within 1 uA of 15 uA at 3
sigma of mismatch before trim. The table gives the ``bias`` bench with 20
mismatch samples a corner (schematic, commit 2ca40e9, ``doc/bias_spread.csv``).

.. bias begin (written by doc/record.py)

=======  =======  =========  ==========  =============  =============
Corner   Samples  Mean (uA)  Sigma (uA)  -3 sigma (uA)  +3 sigma (uA)
=======  =======  =========  ==========  =============  =============
tt       20       14.991     0.197       14.40          15.58
ss_cold  20       14.875     0.190       14.30          15.45
ss_hot   20       14.784     0.172       14.27          15.30
ff_cold  20       15.083     0.222       14.42          15.75
ff_hot   20       15.057     0.201       14.45          15.66
=======  =======  =========  ==========  =============  =============

.. bias end

Every corner is inside the row. The nearest edge is the high one at
ff_cold, 0.25 uA inside, and the low edge comes closest at ss_hot, 0.27 uA
inside.

6 Count path
============

6.1 Rate and latency
--------------------

The plot gives the share of Poisson photons counted and the photon-to-count
latency from 1 to 30 MHz on the model, 1000 photons a rate, beside a counter
with a fixed 15 ns dead time on the same arrivals (``make sweeps``, commit
eff4aec with only documents changed, tt). With the latch's ready flag the
model latches the wire in two of five runs at 1 MHz and in every run from
5 MHz on, at the first photon that comes while fire is still high from the
last count, and counts 11.6 % of the photons at 12.5 MHz. The transistors
latch in the same way for a photon 9.25 to 10.5 ns after another at tt
(section 4.1).
Regular trains of 12 photons at 12.5 and 20 MHz were counted whole on the
model and on the schematic. The Poisson rates were not run on the
transistors.

.. image:: plot_rate.png
   :width: 80%

6.2 Jitter
----------

Jitter is estimated as the rms noise at the comparator input over the slope
of aout at the threshold. The noise is the integrated .noise at aout at the
armed operating point plus the comparator's input-referred noise at the
trip point that fires a count, because ngspice has no periodic noise
analysis and its devices are silent in transient. The table gives the
``jitter`` bench at the five corners (schematic, commit d98ea9b,
``doc/jitter.csv``), with each source's share of the noise power.

.. jitter begin (written by doc/record.py)

The shares are in % of the noise power.

=======  ===========  ============  =====  =======  ====  =========  ====  ===  =====  ==========  =====
Corner   Jitter (ps)  Slope (V/ns)  Input  Cascode  Load  Gate bias  Rb    R_L  fbamp  Comparator  Other
=======  ===========  ============  =====  =======  ====  =========  ====  ===  =====  ==========  =====
tt       27.9         0.228         25.3   7.1      21.2  13.9       10.0  0.2  1.7    13.0        7.6
ss_cold  26.6         0.230         28.3   6.8      23.0  12.8       12.0  0.1  2.1    8.8         6.1
ss_hot   35.5         0.179         26.2   6.3      21.1  13.2       9.9   0.2  1.6    15.6        5.8
ff_cold  23.5         0.257         26.1   6.8      22.3  15.4       10.8  0.1  1.8    9.5         7.1
ff_hot   29.8         0.240         23.1   7.4      19.3  15.3       9.3   0.2  1.3    15.2        9.0
=======  ===========  ============  =====  =======  ====  =========  ====  ===  =====  ==========  =====

.. jitter end

.. image:: plot_jitter.png
   :width: 85%

The worst corner is ss_hot, where the slope is lowest. The stretch row of
25 ps is met at ff_cold alone. The jitter row on the extracted core was not
run.

7 Power and area
================

The table gives the static supply current of each block at the armed,
idle operating point (``power_split`` bench, schematic, commit 2ca40e9, tt,
``doc/power_split.csv``) beside the budget of the plan. The DAC's current
includes the 15 uA that biases the wire, and iref is drawn from the
reference's own supply. The sequencer's cells are not in this run.

.. power begin (written by doc/record.py)

================  ============  ==========  ====================
Block             Current (uA)  Power (uW)  Plan (uW)
================  ============  ==========  ====================
bias              6.04          7.25        4
dac               19.99         23.98       18 (detector)
refs              4.08          4.90        5
amp               17.35         20.82       12
fbamp             0.51          0.61        1.5 (with delay)
comparator        7.26          8.71        5
latch             under 0.01    under 0.01  3 (logic, switching)
delay             1.30          1.56
shunt             under 0.01    under 0.01
iref (reference)  1.00          1.20        1.2
total, static     57.53         69.03       50
================  ============  ==========  ====================

.. power end

The static total of 69.0 uW is over the plan's 50 uW, mostly in the
amplifier's bias copies, the DAC's local reference and the 8 uA comparator
tail, and within the specification's 100 uW. The active power row is judged
on the 12.5 MHz train, which adds the switching of the count path to these
static currents, and its figure is in section 8. The sequencer runs as logic
in that bench, so its clock power is not in the figure. The area of each
drawn block is taken from the layout check of its own configuration and is
listed with the results.

8 Results
=========

Every row of the specification is judged by ``signoff run`` of its
configuration. signoff/urbeam.toml holds the whole-channel rows, with the
sequencer in Icarus, and the View column gives whether each figure came
from the schematic or the extracted netlist. The drawn amplifier, fbamp and
comparator each have a configuration of kind analog whose row runs on the
extracted block. The model is judged
by the model_latency row against the schematic. A row marked not met stands
on the pending list with the reason given below the table.

.. results begin (written by doc/results.py)

The table below is written by ``doc/results.py`` from the reports of ``signoff run`` at commit 081497d.

===============  ================  =========  =====================  =================================  =============  ================  =============
Row              Limit             View       Worst corner           Figure                             Margin         Status            Configuration
===============  ================  =========  =====================  =================================  =============  ================  =============
counted_typ      max 0 events      schematic  tt                     0 events                           +0 events      met               urbeam
counted          max 0 events      schematic  tt                     0 events                           +0 events      met               urbeam
dark             max 0 counts      schematic  tt sample 1            0 counts                           +0 counts      met               urbeam
jitter           max 40 ps         schematic  ss_hot                 35.508 ps                          +4.492 ps      met               urbeam
bias             14 to 16 uA       schematic  ff_cold                15.747 uA (3sigma of 20 samples)   +0.2526 uA     met               urbeam
wake             max 1000 ns       schematic  ss_hot                 876.83 ns                          +123.2 ns      met               urbeam
power            max 100 uW        schematic  tt                     77.389 uW                          +22.61 uW      met               urbeam
sleep            max 1 uA          schematic  ff_hot                 0.80589 uA                         +0.1941 uA     met               urbeam
loop_phase       min 45 deg        schematic  ff_cold                73.647 deg                         +28.65 deg     met               urbeam
loop_gain        min 10 dB         schematic  ff_cold                20.295 dB                          +10.3 dB       met               urbeam
startup          max 400 ns        schematic  ss_hot                 980.96 ns                          -581 ns        not met           urbeam
model_latency    max 15 %          schematic  tt                     2.2033 %                           +12.8 %        met               urbeam
sequencer_bench  max 0 failures    logic      none (logic)           0 failures                         +0 failures    met               urbeam
sequencer_reset  max 0 outputs     logic      none (logic)           0 outputs                          +0 outputs     met               urbeam
sequencer_slack  min 0 ns          logic      none (logic)           0.0898 ns                          +0.0898 ns     met               urbeam
sequencer_route  max 0 violations  logic      none (logic)           0 violations                       +0 violations  met               urbeam
counted_20mhz    max 0 events      schematic  tt                     0 events                           +0 events      met, stretch      urbeam
jitter_25ps      max 25 ps         schematic  ss_hot                 35.508 ps                          -10.51 ps      not met, stretch  urbeam
pair_tt          max 0 wires       schematic  tt spacing=11.25n      0 wires                            +0 wires       met               urbeam
pair_ff_cold     max 0 wires       schematic  ff_cold spacing=12.5n  0 wires                            +0 wires       met               urbeam
counted_crossed  max 0 events      schematic  ss_1v32_cold           0 events                           +0 events      met               crossed
startup_crossed  max 400 ns        schematic  ss_1v32_cold           984.14 ns                          -584.1 ns      not met           crossed
gain             min 28 dB         extracted  ss_hot                 29.475 dB                          +1.475 dB      met               amp
phase            min 45 deg        extracted  ff_cold                71.705 deg                         +26.71 deg     met               fbamp
offset           -31.8 to 31.8 mV  extracted  tt                     -40.478 mV (3sigma of 30 samples)  -8.678 mV      not met           comparator
===============  ================  =========  =====================  =================================  =============  ================  =============

The rows below are not met, or gave no figure, with the reason that the report gives.

* startup (urbeam): three recorded attempts (design notes, section 2.5): the
  first cut took 510 to 972 ns (CI run of commit 2c740c8), the two-gear
  front end 497 to 979 ns (CI run of commit 1e85aea), and a larger or gate-
  switched copy of the stage, boosted or larger fbamp tails took 443 to 966
  ns; gbias comes 130 to 200 ns after en_bias, the copy misses the balance
  by 35 to 50 mV of vload at ss_hot, and the fbamp slews vload's 2.2 pF at
  0.23 V/us, which leaves 80 ns for the slow gear after preset
* jitter_25ps (urbeam): a stretch row, printed only
* startup_crossed (crossed): missed as urbeam:spec:startup is at the locked
  corners, after the same three recorded attempts (design notes, section
  2.5): 984.14 ns at ss, 1.32 V, -40 C (CI run of commit e2aed2e; design
  notes, section 8.2)
* offset (comparator): three recorded attempts (design notes, section
  3.2.1): the kept sizes give -40.5 to +25.1 mV against 31.8 mV (3 sigma of
  30 samples at tt, extracted, CI run of commit c5437c2, and signoff run of
  commit d98ea9b); a pair and load sized for matching meet the row at -18.9
  to +17.5 mV, but with the first latch they repeat a photon at ff_cold,
  with a ready flag cleared by q_n they lost counts, and with the ready flag
  cleared by the reset and T_d of 4 ns the train at ff_cold stopped with a
  time step too small, so the channel was not shown to count with them

The drawn blocks have the areas below, from the layout check of the same reports.

==========  ==========  =============
Block       Area (um2)  Configuration
==========  ==========  =============
amp         13685       amp
fbamp       5456        fbamp
comparator  430         comparator
total       19571
==========  ==========  =============

.. results end

The active power figure leaves out the sequencer's clock power (section 7).

The tables are regenerated from the reports of a run with the command below.

::

    python3 doc/results.py --commit HASH build/signoff/urbeam build/signoff/crossed \
        build/signoff/amp build/signoff/fbamp build/signoff/comparator

9 Conditions not covered
========================

The corners are tt, ss and ff at 1.08 to 1.32 V and -40 to 85 C, with
fixed-seed mismatch where a row asks for it. Operation at 4 K is untested, and
no run here is colder than -40 C. The rows of CI run on the schematic.
On the drawn amplifier, fbamp and comparator the train counts every photon
once at the five corners, with a mean latency of 5.97 to 6.54 ns against
3.8 to 4.1 ns on the schematic, and the jitter is 43.3 ps at ss_hot, over
its limit (urbeam design notes, section 7.1). The crossed corners (ss at 1.32 V, ff at 1.08 V,
and each process with the opposite passives) are run outside CI by make
crossed (urbeam design notes, section 8.2), and signoff/crossed.toml runs
the train and the start-up at ss, 1.32 V, -40 C in CI. The model was compared with
the transistors at tt only.

10 Records
==========

The figures and plots of this datasheet come from the files below, each
written by a committed script from a named run. ``make plots`` redraws the
plots from them and needs matplotlib.

=========================  ==========================  ==============================================================
Record                     Written by                  Run
=========================  ==========================  ==============================================================
doc/sweep_rate.csv         model/sweep.py record       make sweeps, commit eff4aec, tt
doc/sweep_code.csv         model/sweep.py record       make sweeps, commit eff4aec, tt
doc/bias_spread.csv        doc/record.py bias          signoff sim bias at five corners, 20 samples, commit 2ca40e9
doc/jitter.csv             doc/record.py jitter        signoff sim jitter at five corners, commit d98ea9b
doc/wake_trace.csv         doc/record.py wake          signoff sim wake_trace, tt, commit 2ca40e9
doc/power_split.csv        doc/record.py power         signoff sim power_split, tt, commit 2ca40e9
results tables             doc/results.py              signoff run of each configuration, commit named in section 8
=========================  ==========================  ==============================================================
