=====================
urbeam design notes
=====================

1 Detector and shunt
====================

Every figure in this section is from the schematic, made by
``benches/detector.sp`` at the corner named beside it. The detector bench
model is corner-independent, so the ideal-shunt figures are equal at tt,
ff_cold and ss_hot to the last printed digit.

1.1 Detector bench model
------------------------

``benches/snspd.sp`` holds the dynamic hotspot model of Berggren et al. as
set out in chapter 3 and appendix B of "Cryo-CMOS Readout of SNSPDs for
Diamond-based Quantum Computers", with the thermal parameters of its table
B.1 (Stekly parameter 32.21, growth constant 4.73e-13, whole-wire resistance
761 kOhm). The wire has Isw = 18.5 uA and Lk = 400 nH, and the pad side has
150 fF of pad, a 2 nH bond wire and 50 fF on the detector side. A bench
photon is a 1 uA, 100 ps current into the photon port, and with the thesis's
gain of 10 it nucleates a hotspot whenever the wire carries more than 8.5 uA.

The thesis's hard switches (hotspot alive or cleared) were replaced by tanh
steps of 50 nA in current and a fraction of the 4.6 uV hold voltage, and a
dead hotspot is cleared in 10 ps. The growth law, its 0.005 floor under the
root and every constant are the thesis's. The model holds only behavioural
sources and ideal L and C, so nothing scales with the simulator temperature.
With R_L alone it latches at 104 mV and 23 kOhm, as the passive latching
argument predicts.

1.2 Pulse at the amplifier input
--------------------------------

The bench closes the shunt 1.5 ns after the pad crosses 10 mV, which stands
for the amplifier, comparator, latch and driver. The amplifier input is
modelled by 1 pF into 5 kOhm. The table below gives one photon's pulse.

=====================================  ==============  ===================
Figure                                 Ideal shunt     Transistor shunt,
                                       (250 Ohm)       qw = 1
=====================================  ==============  ===================
photon to pad at 10 mV                 0.46 ns         0.46 ns
pad peak, at shunt closing             30.0 mV         26.1 to 27.0 mV
pad rise rate, 20 to 80 %              19.9 mV/ns      16.7 to 17.0 mV/ns
high-pass (gate) peak                  23.8 mV         20.9 to 21.7 mV
lowest wire current                    2.27 uA         n/a
=====================================  ==============  ===================

The transistor column spans ff_cold and ss_hot. The pad rises more slowly than
the plan's I/C estimate, because the hotspot resistance takes about 0.3 ns to
reach the 3.3 kOhm of R_L in parallel with the gate resistor. The shunt
block's own 88 fF at det (section 1.6) lowers the rise further.

1.3 Hotspot collapse
--------------------

The collapse time t_c runs from the shunt closing to the hotspot clearing.
It is 0.27 ns with the ideal shunt at 250 Ohm (tt, ff_cold, ss_hot), and 0.41
to 0.59 ns with the transistor shunt (ff_cold to ss_hot), where the gate
driver adds its own edge. T_d is therefore set by the release overshoot and
not by t_c.

1.4 Shunt window
----------------

The window is that of R_sh in parallel with R_L. Above the latching edge the
hotspot is still alive at release and the wire latches. Below the
release-overshoot edge the current still flowing in the shunt at release
rings in Lk and the pad, drives the wire above Isw and makes a new hotspot.
Each edge is a log bisection of 7 runs between 20 and 2000 Ohm, so it is
known to about 3 %. The table gives the edges, which are equal at ff_cold and
ss_hot (ideal shunt, 100 ps edges).

=======  ==============  ===================  ==============
T_d      latching edge   overshoot edge       window
=======  ==============  ===================  ==============
3 ns     466 Ohm         142 Ohm              3.3 : 1
4 ns     466 Ohm          99 Ohm              4.7 : 1
8 ns     466 Ohm          42 Ohm              11 : 1
=======  ==============  ===================  ==============

The latching edge is the stability limit of the hotspot and does not move
with T_d. Shorter delays, run by hand with the same deck at tt, give 2.6 : 1
at 2.5 ns and 2.0 : 1 at 2 ns. The overshoot edge also depends on the time
from photon to shunt closing, because the amplifier's coupling capacitor
returns its charge through the wire after release. With 3.5 ns in place of
1.5 ns, the 4 ns window narrows to 137 to 466 Ohm (3.4 : 1, tt).

1.5 Chosen T_d and default code
-------------------------------

T_d is 4 ns. The smallest delay with a 3 : 1 window is about 2.8 ns, but
the current-starved chain and the photon-to-quench latency both move over
the corners. At 4 ns the window stays at least 3.3 : 1 when the chain runs
25 % fast (3 ns) and 3.4 : 1 when the latency grows to 3.5 ns.

The default code is qw = 1 (two legs). It puts R_sh in parallel with R_L at
215 Ohm, which is the geometric centre of the 4 ns window, and the other
codes step by about 1.3x either side. The shunt resistance of each code is
given below from a DC operating point of the block with quench high.

======  ====  ==========  ==========  ==========
Code    Legs  ff_cold     tt          ss_hot
======  ====  ==========  ==========  ==========
0       1     254 Ohm     280 Ohm     310 Ohm
1       2     194 Ohm     215 Ohm     239 Ohm
2       3     149 Ohm     165 Ohm     184 Ohm
3       4     117 Ohm     130 Ohm     145 Ohm
======  ====  ==========  ==========  ==========

At qw = 1 the margin is 1.95x to the latching edge at ss_hot and 1.96x to the
overshoot edge at ff_cold. Every code lies inside the 4 ns window at both
corners, so qw can trim for a detector whose Lk differs from 400 nH.

1.6 Shunt block
---------------

``circuits/shunt.sp`` has the ports below.

=======  ======  ==================================================
Port     Dir     Description
=======  ======  ==================================================
vdd      supply  1.2 V
vss      supply  ground
det      inout   pad node
quench   in      shunt closed while high
qw1 qw0  in      static code, legs on = qw + 1
=======  ======  ==================================================

The block contains the 10 kOhm rppd readout resistor and four legs, each an
rppd resistor over an sg13_lv_nmos switch at the vss end. The switches are
32, 10, 13 and 15 um wide, so the on-resistance stays at 9 % of its leg at
ss_hot and the leg spread is that of rppd (about +-10 % from bcs to wcs).
Each leg has its own gate from a NAND-type decode of quench and qw. The gate
closes fast through a PMOS and opens through an rppd of tau 1.8 ns. A dummy
switch of about 0.27 of the switch width, with drain and source on the leg
node, is driven by the mirror edge, which rises through an rppd scaled to the
dummy. Static current is 0.1 to 73 nA (ss_cold to ff_hot). The block adds
88 fF at det in the open state (tt, 500 MHz), which is most of the plan's
100 fF on-chip budget for det.

1.7 Charge at release
---------------------

The budget is 1 fC into det at release, because a charge Q on the pad rings
in Lk with a wire current of about Q x 3.1e9 against 3.5 uA of headroom. In
the bench the shunt closes before the wire takes its bias (as at wake), opens
after 20 ns with no photon, and the charge into det is integrated for 20 ns
from the quench falling edge with the detector model attached. The table
gives the result at qw = 1.

=======================  ==========  ==========  ==========
Figure                   ff_cold     tt          ss_hot
=======================  ==========  ==========  ==========
charge into det          -0.72 fC    -0.08 fC    +0.51 fC
wire ring, half swing    0.79 uA     0.75 uA     0.74 uA
wire headroom to Isw     3.12 uA     3.19 uA     3.26 uA
gate (high-pass) peak    0.39 mV     0.37 mV     0.38 mV
=======================  ==========  ==========  ==========

A copy of this case run by hand at ss_cold and ff_hot gave +0.85 fC and
-0.71 fC. With det held at 0 V by a source (a hand-run deck not kept), a
5 ns quench pulse gives -0.55 to +1.29 fC at qw = 1 over the five corners,
the high end at ss_cold, and up to +2.6 fC at qw = 3 (ss_cold). That measure
exceeds the budget at ss_cold. The wire headroom stays above 3 uA because
the slow release spreads the residue over several nanoseconds.

1.8 Window with the transistor shunt
------------------------------------

With T_d = 4 ns the quench source rises at the instant the ideal shunt
closed, and each code takes one photon. No code latched or counted falsely at
ff_cold or ss_hot. The table gives the wire headroom to Isw after release.

======  ==========  ==========
Code    ff_cold     ss_hot
======  ==========  ==========
0       2.55 uA     2.75 uA
1       2.94 uA     3.07 uA
2       2.77 uA     3.02 uA
3       2.50 uA     2.86 uA
======  ==========  ==========

The window edges at this T_d are 466 Ohm and 99 Ohm. The highest shunt
resistance (code 0, ss_hot, 310 Ohm) is 1.5x below the latching edge and the
lowest (code 3, ff_cold, 117 Ohm) is 1.2x above the overshoot edge.

1.9 Failures met and fixes
--------------------------

The failures met during design, with their causes and fixes, are listed
below.

* A bare 24 um switch put 7.4 fC into det at release whatever its gate fall
  time, because half of it is the drain overlap and the rest leaves while the
  channel is still a few times the leg resistance. Dummy switches on the leg
  node take it back.
* Dummy gates driven by weak long transistors tracked the switch edge badly
  across corners (up to +-0.55 fC a leg). Both gate edges are now RC on rppd,
  so the two exponentials mirror each other at every corner.
* A fixed wire capacitance on the gate net alone skewed the RC mirror of the
  small legs. Each gate net and each dummy net now carries the same 1 fF.
* With a 0.7 ns gate tau the net charge met the budget, but the switch gave
  its charge about 1 ns before the dummy took it back. The pair rang the wire
  to 18.1 uA after release (0.4 uA headroom, tt). A 1.8 ns tau spreads both
  over several nanoseconds and restores about 3 uA.
* The first dark bench closed the shunt onto a biased wire. The closing edge
  kicked the wire to 18.9 uA and made a hotspot. The dark bench now closes the
  shunt before the bias rises, as at wake, and the closing kick is harmless
  after a photon because the wire then carries 2 to 6 uA.

1.10 Second root of the hotspot hold
------------------------------------

The model's alive flag was the smooth OR of the trigger (wire current
over isw less the photon's weight) and the hold (hotspot voltage over
vhold). Within one implicit step a hotspot of some hundred ohms, grown in
that step, holds itself through the hold term, so each step had a second
root with the wire well under isw. Newton found it at fast logic edges.
On the extracted core at tt the wire switched at 15.4 uA as fire fell,
17 ns after a photon, the flag going from 1e-7 to 1 within one 22 ps step,
and the photon was counted two or three times (``train``, extracted, tt,
3 repeats, commit cb532ed before the fix). The hold now keeps only a
hotspot that the trigger has made. It is gated by a memory of the flag
with a 1 ps lag, and the memory cannot rise without the trigger. With the
flag itself as a state (2 and 10 ps) or with a memory lag of 10 or 50 ps,
``train`` at ff_cold stopped with a time step too small as the shunt
closed.

The shunt window at ff_cold moves by less than the 3 % of its bisection
(``detector``, commit cb532ed). The latching edge stays at 466 Ohm, and
the overshoot edges are 137, 96 and 40 Ohm at T_d of 3, 4 and 8 ns,
against 142, 99 and 42 Ohm with the first model. A floor of 1e-7 on the
idle flag, as the bare OR gave, to keep the state off the corner of its
clamp at zero, let ``train`` on the drawn core run at tt and ff_cold but
stopped it on the schematic at ff_cold, and it was not kept. Some of the repeats that
section 3.4 puts down to the pad's ring may have had the same cause, and
T_d is back at 4 ns.

2 Front end
===========

Every figure in this section is from the schematic and names the deck in
``benches/`` and the corner that made it. The front end described here
replaced the first cut, whose separate preset amplifier, clamp and
own-well fbamp pair left the loop unsettled at arm at the slow corners.

2.1 Design
----------

The main amplifier (``circuits/amp.sp``) is a cascoded NMOS common source.
The pad step reaches the gate through Cc (1 pF cap_cmim, bottom plate on
det), and Rb (15 kOhm rppd) returns the gate to gfilt, a low-pass of gbias
(200 kOhm with 0.5 pF, and Cc through Rb, about 530 kHz). gbias is the drain of a quarter-size replica
diode fed with 3 uA from pb. The input device carries about 10 uA at tt
with a gm of about 270 uS, and the cascode keeps its Miller capacitance off
det.

The load is split. Xload_f mirrors pload, the diode of a quarter-size copy
of the input device and its cascode, at 2.4 times, so it carries 0.6 of the
input current at every corner. Xload_v on vload carries the rest, 43 to 45 %
of the input current from ss_hot to ff_hot. A fixed load taken from pb, as
in the first cut, left Xload_v between 1.3 and 7 uA over the corners,
because the NMOS input and the PMOS load track differently. Xload_f takes
its gate from pload_f, a low-pass of pload (1 MOhm and 0.5 pF, 320 kHz),
which is shorted while hold is high, that is until the channel is armed
(section 2.7).

The feedback amplifier (``circuits/fbamp.sp``) is one five-transistor OTA.
Its PMOS pair sits in the vdd well, so the pair's sources carry no well
capacitance of their own. Split tails of 0.25 uA from pb are joined by
750 kOhm of rppd. The degeneration carries no current at balance, so
shorting its middle 600 kOhm (the fast gear, while preset is high) raises
the transconductance about 2.4 times without moving the balance point. The
compensation capacitor (2.2 pF) returns to vdd through 5 kOhm, never to aout.

The references (``circuits/refs.sp``) divide vdd with an rppd ladder of
300 kOhm, opened at its foot in sleep.

2.2 Wake
--------

The sequencer wakes the front end in three steps, all with hold high. The
table gives the steps in cycles of the 50 MHz bench clock after en_bias.

=======  ================  =================================================
Cycles   Signals           Action
=======  ================  =================================================
0-11     replica, preset   A copy of the gain stage with its Xload_v copy
                           diode-connected holds vload at the stage's balance.
                           A booster adds 9 uA to gbias at the density of its
                           diode, and Rf and Rb are shorted.
11-16    preset            Fast gear, with Rf in the gate filter.
16-35    none              Slow gear settles the rest. arm rises at 35 and
                           hold falls one cycle later, which lets the load
                           filter hold.
=======  ================  =================================================

In sleep vload is held at vss, so the copy starts it from below, where its
diode pulls hard. From vdd only the load's share of the input current pulls
it down, which took 250 ns at tt. The copy is switched at both rails,
because a switch at vload's level barely conducts at ss_cold.

2.3 Ports
---------

The ports follow the block interface, with en_bias, replica and hold
appended to amp. The amplifier no longer uses preset, nb or vref_fb, which
stay as ports so that the channel's wiring is that of the plan.

=========  ===============================================================
Block      Ports
=========  ===============================================================
amp        vdd vss det nb pb vload vref_fb replica preset aout en_bias hold
fbamp      vdd vss pb aout vref_fb preset vload
refs       vdd vss pb en_bias vref_fb vref_cmp (pb unused)
=========  ===============================================================

2.4 Load loop
-------------

The loop is broken at vload by a 1 GH inductor in ``loop.sp``, which prints
the margins of the slow gear (preset low) and then of the fast gear, under
the same names, so both are held to the limits. The closed-loop gain runs
from a hotspot current at det to aout over gate. An inductor from the
detector model's hotspot state to ground pins the superconducting DC state,
and a .nodeset starts Newton at the settled levels, so every corner finds
the one armed operating point (ss_cold included). The table gives the
schematic figures of commit 86111f7.

=========  ============  ============  ===========  ============  =========
Corner     PM slow/fast  GM slow/fast  Crossover    Gain at       Bandwidth
           (deg)         (dB)          (MHz)        30 MHz (dB)   (MHz)
=========  ============  ============  ===========  ============  =========
tt         88.4 / 66.2   28.0 / 24.4   1.97 / 4.81  31.7          8.7
ss_cold    81.5 / 46.7   28.3 / 24.5   2.32 / 5.86  31.4          4.8
ss_hot     88.9 / 77.7   30.8 / 27.1   1.18 / 3.30  30.8          7.0
ff_cold    80.9 / 48.3   25.6 / 21.6   3.61 / 7.38  32.5          7.4
ff_hot     85.6 / 64.8   27.1 / 24.0   2.03 / 4.44  32.3          10.1
=========  ============  ============  ===========  ============  =========

The fast gear has the least margin at ss_cold and ff_cold, where its
crossover comes closest to the pole of aout.

2.5 Start-up
------------

``startup.sp`` times the wake from en_bias rising to the last moment at
which aout or vload leaves a band of 5 mV around its value at 1 us, counted
no earlier than the fall of preset, and takes the worst of four rail pairs
set by .ic before en_bias. The table gives each pair's figure in ns
(schematic, commit 4f0a7e6 before the 10 um clamp for the ss rows marked,
and the final circuit elsewhere).

=========  ======  ======  ======  ======
Corner     0, 0    0, vdd  vdd, 0  vdd, vdd
=========  ======  ======  ======  ======
tt         486     532     511     533
ss_cold    551     676     553     730
ss_hot     519     967     530     968
ff_cold    377     463     459     462
ff_hot     455     492     476     494
=========  ======  ======  ======  ======

The row (400 ns) is met only from (0, 0) at ff_cold. At release of the
replica, aout still travels toward its balance with the time constant of
its own node (about 50 ns, because the balance currents are small), and
the fast gear integrates that travel as an error, so aout undershoots by
about 100 mV and the slow gear takes 150 to 300 ns to return. From a vload
preset at vdd the copy of the stage first lifts vload to its diode level
before gbias exists at ss_hot, and then pulls it down with the load's share
of the input current only. The channel is settled within 5 mV about 550 ns
after en_bias at ss_cold and ss_hot from the state that sleep leaves
(vload at vss), 150 ns before arm.

Three designs have been run against the row. The first cut took 510 to
972 ns (CI run of commit 2c740c8) and the two-gear front end above 497 to
979 ns (CI run of commit 1e85aea). The third attempt tried four changes on
the two-gear front end, each in ``startup.sp``, and the table gives the
worst of the four rail pairs (schematic, circuits of commit f4967a1 with
the change).

=================================================  ======  ======  =======
Change                                             tt      ss_hot  ff_cold
=================================================  ======  ======  =======
Copy of the stage three times larger, switched     529     966     452
at its gates instead of its rails
The same, with a pb unit added to each fbamp tail  593     913     485
while preset is high
fbamp tails of 1 uA (w = 4 um, l = 8 um), from     443     882     not run
aout at 0 and vload at vdd only
=================================================  ======  ======  =======

None meets 400 ns, and each was taken back. The larger copy settles vload
within its phase at tt, but it misses the stage's balance by 35 to 50 mV
of vload at ss_hot, where vload sits at 0.35 V and the copy's cascode has
no headroom. Switched at its gates, the copy leaked through its input
device at ff_hot and left aout 200 mV above vref_fb. Switched at its rails,
its release dumped the charge of the PMOS switch's drain into vload
(+30 mV at tt, +67 mV at ss_hot). The added tail units kicked vload by
6 mV as they switched off, which aout turned into 40 mV, as the boost of
section 2.6 did. Tails of 1 uA put the mirror's 12 % error across the
750 kOhm degeneration, and aout settled 60 mV above vref_fb at ff_hot.

The waveforms show where the time goes (``startup.sp`` with node voltages
saved, tt and ss_hot, from aout at 0 and vload at vdd). pb reaches its
level about 100 ns after en_bias and gbias 130 to 150 ns after it,
because the 1 uA reference charges every gate on nb. The copy then moves
vload's 2.2 pF with a time constant of about 70 ns. After its release the
fbamp slews vload at 0.23 V/us (0.5 uA into 2.2 pF), and the degeneration
limits what a larger tail adds, since the far tail runs out of headroom
across 300 kOhm. The preset ends 320 ns after en_bias, which leaves 80 ns
for the slow gear to bring both nodes within 5 mV. Meeting the row at
ss_hot needs the bias chain settled within about 100 ns of en_bias and
vload slewed at several V/us within the fbamp's offset budget. The row
stays open with these three attempts recorded. Enable to first valid
count, the wake row, is met at every corner, because arm waits 39 cycles.

2.6 Failures met and fixes
--------------------------

The failures met during the redesign, with their causes and fixes, are
listed below. Each was found in ``startup.sp`` or ``loop.sp`` at the corner
named, on the schematic.

* A 1.56 MOhm degeneration at 0.5 um wide put about 0.15 pF of substrate
  capacitance on the pair's sources, which the 0.25 uA tails charged at
  1.5 V/us (ss_cold). The degeneration is now 750 kOhm with 0.25 uA tails.
* Cutting the tails while replica was high let the sources fall to 0.14 V,
  and they took 280 ns to recharge after release (tt). The tails now run
  all the time.
* A transmission gate from aout to vload barely conducts at vload's level on
  1.08 V at ss_cold (80 mV across it at 0.35 uA), so the diode connection
  failed there. The replica is now a copy of the stage switched at the
  rails.
* A copy sink at a fixed multiple of the gbias diode missed the load's share
  by 80 mV of vload at ss_cold, because Xload_f on pb and the input device
  track differently over corners (the share ran from 1.3 to 2.5 times the
  diode current). Xload_f now mirrors a copy of the input device.
* A smaller Xload_f pushed vload to 0.2 V at ss_hot, outside the fbamp's
  output range. Xload_f went back to 3.6 um and Xload_v was widened to
  2 um instead.
* An 18 uA booster at L = 1 um sat 1.2 mV off the gbias diode's density,
  which the copy turned into a vload error. The booster is now three times
  Xgb at the same length.
* Boosted fbamp tails in the fast gear moved the pair's VGS by 55 mV at the
  gear change, which coupled into aout and vref_fb, and they changed the
  fbamp's offset between gears. The boost was removed.
* The fbamp's NMOS mirror runs at a VDS of 0.27 V on its diode against
  vload on its output, which makes a 12 % current error and an offset of
  17 mV (tt) to 26 mV (ff_cold) at aout. A 1 um long pair did not change
  it and cost 6 dB at 30 MHz, so the pair stayed at 0.5 um.
* From vload at vdd the copy pulls down with the load's share alone
  (5 uA into 2.2 pF), which took 250 ns at tt in the whole channel, where
  the channel then counted on its own at arm. vload is held at vss in
  sleep.
* The gate lagged gbias by 35 ns at ss_cold through Rb and a 1 um bypass,
  and aout stood 200 mV high at release. The bypass is 2 um and Rb is
  shorted while replica is high.
* The loop bench found no operating point at ss_cold, and source stepping
  from zero fell back to a transient operating point that held vload at 0
  behind the 1 GH break. The hotspot-state inductor and the .nodeset give
  one DC state at every corner.
* The degeneration was drawn at 0.35 um, under the kit's least rppd width
  of 0.5 um (Rppd.a, Rppd.e in the drawn fbamp). It is now 0.5 um at the
  same resistance, and the fast gear's margin at ss_cold fell from 56 to
  47 deg with the larger parasitic.

2.7 Noise of the load
---------------------

The bias copy that sets pload (Xlb_n, Xlb_c, Xlb_p) is noisier than
Xload_f itself, and it also carries gbias's noise to aout. With Xload_f on
pload, the load made 39 % and the gate bias 27 % of the noise power at aout
at tt (``jitter``, commit f4967a1), and the jitter was 36.9 ps at tt,
43.6 ps at ss_hot and 40.4 ps at ff_hot, over the limit at the last two.
Xload_f now takes its gate from pload_f, a low-pass of pload with 1 MOhm of
rppd and 0.5 pF to vdd. A transmission gate shorts the resistor while
hold is high, so pload_f follows pload through the whole wake, and amp has
hold as a port of its own. The table gives the jitter from ``jitter`` with
each source's share of the noise power at the comparator (schematic,
commit ae3f59b, where the gate opened with preset, which the armed
operating point does not see).

=========  =======  =========  =====  ====  =========  ====  ==========  =====
Corner     Jitter   Slope      Input  Load  Gate bias  Rb    Comparator  Other
           (ps)     (V/ns)     (%)    (%)   (%)        (%)   (%)         (%)
=========  =======  =========  =====  ====  =========  ====  ==========  =====
tt         27.9     0.228      25     21    14         10    13          17
ss_cold    26.6     0.230      28     23    13         12    9           15
ss_hot     35.5     0.179      26     21    13         10    16          14
ff_cold    23.5     0.257      26     22    15         11    10          16
ff_hot     29.8     0.240      23     19    15         9     15          18
=========  =======  =========  =====  ====  =========  ====  ==========  =====

The shorting gate has to stay closed until pload has settled. Shorted
while replica was high, with 500 kOhm and 1 pF, pload_f held pload back,
since only the 3 uA of the bias copy charges the capacitor, and at ss_hot
pload_f was still 0.35 V off its level when the gate opened. The 0.5 us
relaxation then held aout off its point for microseconds, and ``train`` at
ss_hot counted 16 events (7 repeated, 9 false) and two ``dark`` samples
counted 20 and 27 times. Shorted while preset was high, with 1 MOhm and
0.5 pF (commit ae3f59b), ss_hot counted nothing, but at ss_cold gbias came
200 ns after en_bias, pload settled only as preset fell, pload_f was left
120 mV high, and four ``dark`` samples of six counted 1 to 13 times from
arm on. The gate now opens one cycle after arm, with hold.

The filter raised the fast gear's crossover at ss_cold from 5.5 to 7.4 MHz
and lowered its phase margin from 67.3 to 53.0 deg (``loop``, commits
f4967a1 and ae3f59b). The capacitor alone, with the resistor shorted, gives
6.9 MHz and 69.7 deg, and the resistor with a 1 um by 1 um capacitor gives
5.7 MHz and 79.6 deg. The cause was not traced further, and the margin
stays above the limit of 45 deg.

At ff_cold the bench first stopped with a time step too small at the
output of a current-controlled source that read the fbamp replica's noise
current. The replica is now read across a noiseless 1 Ohm resistor, and
ff_cold gives its figure.

The raised crossover was traced at ss with bcs passives, 1.08 V and -40 C,
where the fast gear gave 32.6 deg at 8.14 MHz (``loop``, commit e4cf36e,
schematic). A second loop closes there through pb. The comparator's tail
devices run at a VDS of 0.10 V against a VDSAT of 0.17 V at ss, 1.08 V and
-40 C, and in triode each couples its drain to pb with 11 fF, 45 fF for the
four. That drain is the pair's common source, which follows aout. With Rf
shorted in the fast gear, pb's ripple reached the input gate through Xgb_p,
gbias and Rb. It also reached Xload_f through the bias copy and pload, in
the opposite sense, so the two paths offset each other in part. In the fast
gear the filter's transmission gate barely conducts at pload's level (both
devices below threshold, 4.5 uS together), so Cp hangs on pload through
about 180 kOhm. That pole near 2 MHz delays the load path, and above it the
gate path acts alone. The response of aout to vload then rose from 18.2 V/V
at 1 MHz to 39.6 V/V at 5 MHz, with pb moving 0.65 V per volt of vload,
which lifted the crossover and took the phase down behind it.

The table gives the fast gear at that crossing with one node held at its
operating point for the small signal, in copies of the ``loop`` deck
(schematic, circuits of commit e4cf36e).

====================================  ==========  ===============
Node held                             PM (deg)    Crossover (MHz)
====================================  ==========  ===============
none                                  32.6        8.14
pb at the comparator                  73.4        5.82
pb at the amplifier                   75.4        5.30
gate of Xgb_p                         69.7        7.18
gate of Xin                           71.4        7.33
gate of Xcb_p                         50.1        7.20
gate of Xload_f                       24.5        7.96
====================================  ==========  ===============

A 1 Ohm resistor across the transmission gate gives 44.7 deg, since Cp on
the copy's diode alone still puts a pole near 7 MHz in the load path.

The bypass of Rf (Xbyp_g and its dummy) now follows replica instead of
preset, so the fast gear runs with the gate filter in, and pb's ripple
reaches the gate through the 530 kHz low-pass. Rf is therefore shorted in
cycles 0 to 11 only, not through cycle 16 as the wake table of section 2.2
gives. The amplifier's preset inverter drove only the dummy and was
removed, so amp no longer uses its preset port. The armed circuit is
unchanged. The load filter's gate stays closed through the fast gear,
since pload has to settle before hold falls. The booster now stops on the
same edge as the bypass opens. In ``startup`` at ss_cold from aout and
vload at 0, with node voltages saved, gfilt stands 1.4 mV from gbias 5 ns
after replica falls and 0.15 mV from it 70 ns after that edge, and the
15 mV kick that the bypass's release put on the gate at the fall of preset
is gone.

The table gives both gears at the corners of ``loop`` and at the six
crossings of ``make crossed`` (run alone as ``signoff sim
build/crossed/crossed.toml loop --samples 0``), before and after the
change (schematic, commits e4cf36e and e407ab5). The slow gear and both
gain margins are the same in the two runs to within 0.5 dB.

============  ========  ==============  ===========  ==============
Corner        PM slow   PM fast,        GM slow /    Fast crossover,
              (deg)     before / after  fast (dB)    before / after
                        (deg)                        (MHz)
============  ========  ==============  ===========  ==============
tt            95.8      86.9 / 87.5     24.6 / 22.2  3.97 / 3.57
ss_cold       105.9     53.0 / 88.1     24.6 / 22.0  7.37 / 6.00
ss_hot        98.3      103.4 / 92.7    26.6 / 24.2  2.42 / 1.98
ff_cold       91.7      69.8 / 73.6     23.0 / 20.3  6.63 / 6.25
ff_hot        90.7      80.3 / 81.2     24.9 / 22.7  3.67 / 3.41
ss_1v32_cold  99.6      82.4 / 85.8     23.2 / 20.8  5.71 / 5.29
ff_1v08_hot   92.1      86.9 / 85.0     26.0 / 23.9  2.98 / 2.73
ss_bcs_cold   94.9      32.6 / 70.6     24.8 / 21.7  8.14 / 7.07
ss_bcs_hot    95.4      95.9 / 86.4     26.8 / 24.2  3.77 / 2.61
ff_wcs_cold   100.7     84.4 / 87.3     22.6 / 20.3  5.66 / 5.31
ff_wcs_hot    96.0      91.0 / 90.9     24.7 / 22.5  2.84 / 2.66
============  ========  ==============  ===========  ==============

At the hot corners the fast gear lost up to 11 deg, and every corner keeps
more than 70 deg. The response of aout to vload at ss with bcs passives,
cold, is now flat within 10 % up to 5 MHz. The other benches were rerun at
commit e407ab5 on the schematic, as the table gives. Train and jitter were
not rerun on the circuits before the change.

==========  ========  ==================  ========================
Bench       Corner    Before (e4cf36e)    After (e407ab5)
==========  ========  ==================  ========================
startup     ss_cold   982.0 ns            980.5 ns
startup     ss_hot    982.0 ns            981.0 ns
train       tt        not rerun           12 counted of 12, 0 events
train       ss_cold   not rerun           12 counted of 12, 0 events
train       ss_hot    not rerun           12 counted of 12, 0 events
wake        ss_cold   876.8 ns            876.7 ns
jitter      ss_hot    not rerun           35.5 ps
==========  ========  ==================  ========================

``signoff run signoff/amp.toml`` and ``signoff run signoff/fbamp.toml``
pass after ``make layout``, with the drawn amplifier's bypass gates moved
to replica and replica_n and its preset inverter taken out. DRC and LVS
pass, and the rows on the extracted blocks give 29.5 dB gain at 30 MHz at
ss_hot and 71.7 deg at ff_cold.

3 Back end
==========

Every figure in this section is from the schematic. Bench figures name the
deck and corner that made them; the DAC mismatch runs were made by hand on
``benches/bias.sp`` with the kit's mismatch sections (``mos_tt_mismatch``
and ``res_typ_mismatch``, or their ss counterparts) and ``.option seed``
set from 1 to 20.

3.1 Detector bias DAC
---------------------

Four separate nb units sink 4 uA from a local PMOS diode of eight DAC units,
and each unit (w = 1 um, l = 6 um since section 4.2) mirrors 0.5 uA into a
common node. A
single grounded-gate PMOS cascode carries the sum into det, which sits near
0 V through the wire. The code switches the unit gates, so no switch carries
bias current, and a cleared bit holds its gates at vdd. In sleep a PMOS
clamps the diode node to vdd and every unit is off.

The nb units of the kit lose much of their output resistance to
drain-induced barrier lowering. A unit whose drain sits at the PMOS diode
level carries 7 % more than the nb diode at tt and 13 % more at ff_cold, so
the sinks are cascoded to the diode's level. The cascode gate is one replica
gate-source drop above a copy of the nb diode, fed by one pb unit.

The DAC ports are listed below.

=======================  ======  =========================================
Port                     Dir     Description
=======================  ======  =========================================
vdd, vss                 supply  1.2 V core supply
nb, pb                   in      bias gates from the bias block
en_bias                  in      high when awake; low clamps the mirror off
d5 to d0                 in      static code, 0.5 uA a step
det                      out     bias current into the pad
=======================  ======  =========================================

The wire current at code 30 is given below at each corner, from
``benches/bias.sp`` without mismatch. The bench wakes the bias from sleep,
because the wire with 10 kOhm alone also has a latched DC state that an
operating point may pick.

===========  ==============
Corner       ibias_ua
===========  ==============
tt           15.08
ss_cold      14.82
ss_hot       14.90
ff_cold      15.25
ff_hot       15.23
===========  ==============

With 20 mismatch seeds the bench gave a mean of 15.04 uA and a sigma of
0.34 uA at tt, and 14.69 uA with 0.43 uA at ss_cold. Mean minus three sigma
is 14.01 uA at tt and 13.41 uA at ss_cold, so the bias row is not met. These
runs used a stand-in shunt holding the 10 kOhm readout resistor, made before
``circuits/shunt.sp`` existed. Runs at tt with 12 seeds and mismatch in one
part at a time put 1.6 % sigma on the nb diode of the bias block, 0.8 % on
the DAC's nb units and 0.9 % on the PMOS units of an earlier, smaller unit
(w = 0.4 um, l = 2 um). The nb diode is a single 4 um2 unit at a gm/Id of
11 to 14 per volt, and the limit of four units on nb caps the sinks at the
same area again, so this chain alone takes most of the 1 uA budget at three
sigma.

The DAC draws 20 uA at tt (15 uA into det, 4 uA of local reference and
1 uA of cascode bias) and adds 3.7 fF at det (AC probe at 10 MHz, tt). In
the wake run of ``benches/bias.sp`` at tt the wire current settles within
1 % about 280 ns after en_bias rises and peaks at 16.2 uA on the way.

3.2 Comparator
--------------

The comparator follows section 4.2.5 of the thesis "Cryo-CMOS Readout of
SNSPDs for Diamond-based Quantum Computers". A PMOS pair in its own well
takes 8 uA from four units of twice the pb unit. The aout side is four copies of the
threshold side, as is its NMOS load, so the output branch carries four
fifths of the tail. The stage output feeds a low-threshold inverter and a
second inverter, so fire is high while aout is below vref_cmp.

The comparator figures at tt are listed below. The threshold and offset
come from a DC sweep of aout with vref_cmp at 0.35 V and pb from a bench
diode, with 20 mismatch seeds.

=========================================  ==============
Figure                                     tt
=========================================  ==============
Current                                    4.4 uA
Trip point, no mismatch                    0.339 V
Trip point over 20 seeds, mean             0.336 V
Trip point over 20 seeds, sigma            13.2 mV
Input capacitance at aout = 0.50 V         2.6 fF
Input capacitance at the trip point        17.9 fF
=========================================  ==============

Three sigma of the trip point is 40 mV against the 45 mV allowed, and the
trip point sits 11 mV to 14 mV below vref_cmp. The input capacitance is
small while idle and rises near the trip point, where the stage swings.

3.2.1 Second attempt at the offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's offset row failed with the sizes above (-40.5 to +25.1 mV
against 31.8 mV, extracted, CI run of commit 1e85aea). A second design
(commit b60ada5) built the pair from 1 um by 0.3 um units and the load
from 0.3 um by 1 um units, moved the first inverter's trip to the stage's
balance and raised the tail to 12 uA. Switching off one device type's
mismatch at a time had shown the NMOS load to set most of the spread.
Its offset met the row (-18.9 to +17.5 mV, extracted, 473 um2). It came
with a latch that counts only a fresh rise of fire (a ready flag) and a
T_d of 4 ns, which counted every photon once on the schematic at a 0.1 ns
step with trtol of 1. Merged with the load filter of section 2.7 at a
0.25 ns step, the ready flag was cleared by q_n's dip while the latch
was still setting, so the count was lost and the wire latched at tt,
ff_cold and ff_hot (``train``, commit a057d5e). Cleared from count_n it
still latched at tt and ff_hot. With the first latch and delay kept and
trtol of 1, the new comparator counts every photon once at ss_cold but
repeats one at ff_cold (``train``, commit fbfe073 with the comparator of
commit b60ada5), because its crossing-to-fire delay grew from about 1.7 to
3.3 ns and fire is still high when the 6 ns blanking ends. The first
comparator, latch and delay are kept, and the row stays open.

A third attempt put the comparator of commit b60ada5 and its layout with
the ready flag of section 3.3 and T_d of 4 ns (commit 042d4d2 with that
comparator, not kept). The extracted offset meets the row at -18.9 mV
(``signoff run signoff/comparator.toml``, 473 um2), and ``quench`` gives
t_fire of 1.73 to 1.96 ns and a dead time of 8.9 to 12.0 ns at the five
corners, 0.1 to 0.2 ns slower than the kept comparator. ``train`` at
ff_cold stopped with a time step too small at 1.054 us as fire fell after
the blanking, and at 0.974 us with the idle floor of section 1.10, so the
channel was not shown to count with it at every corner. The kept
comparator stays, and the row stays open after three recorded attempts.

3.2.2 Hysteresis, tried and taken out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, 1.32 V, -40 C (section 8.2) ``train`` stopped under gear with a
time step too small as aout crept back through the trip point after a
count. Commit e274b86 gave the comparator hysteresis for it: one pb unit
(2 uA) switched into the stage node by a small PMOS gated by stage_n
while fire was high. It gave 16 to 22 mV of hysteresis at the five
corners and two crossings, moved the firing trip point by at most 4.6 mV,
and drew 548 um2 against 430 um2.

The unit failed on pairs of photons. The mirror must cancel its current
before stage can fall, so fire stayed high longer after each count, and a
second photon that comes while fire is still high takes no count and
latches the wire (section 3.3). The ``pair`` bench gives the spacings of
the second photon that latch the wire (schematic, 0.1 ns step, a 0.25 ns
grid at tt and a 0.5 ns grid at ff_cold; ``signoff sim pair``, commit
5c82ff9 with the unit and commit d98ea9b without it):

=========  =============================  =============================
Corner     Without the unit               With the unit
=========  =============================  =============================
tt         5.0 to 5.25, 9.25 to 10.5 ns   5.0, 9.25 to 11.75 ns
ff_cold    9.5 to 12.0 ns                 9.0 to 13.0 ns
=========  =============================  =============================

The latching range grew from 2.0 to 3.0 ns at tt and from 3.0 to 4.5 ns at
ff_cold. Trap integration (section 4.3.1) runs the train at ss, 1.32 V,
-40 C without the unit: 12 photons, 0 events, mean latency 4.001 ns
(``signoff sim signoff/crossed.toml train``, commit d98ea9b). The unit was
taken out again (commit d98ea9b), and the comparator and its layout are
those of commit 28352dc (DRC and LVS clean, 429.82 um2). The rows pair_tt
and pair_ff_cold of signoff/urbeam.toml hold a second photon 11.25 ns
after the first at tt and 12.5 ns at ff_cold, just past the ranges without
the unit, to 0 latched wires.

3.3 Latch and delay
-------------------

The latch is a NAND set-reset pair. Its reset is the delay output or arm
low. The set input is a three-input NAND of fire, a ready flag and the
inverted reset, so a reset always wins and fire cannot set the latch while
the delay output is high or arm is low. The ready flag is a second NAND
pair, cleared by the reset and set again by fire low once the reset has
ended. One crossing of aout thus gives one count however long fire stays
high after the blanking, and no count is taken at arm while aout is still
under the threshold. The flag is not cleared by the latch's own output,
because the ready flag of commit b60ada5, cleared by q_n, raced the count
that was still setting (section 3.2.1). Q drives count through two
inverters sized for the pin and a buffer input, and quench is Q or hold
through a NOR and an inverter sized for 30 fF. Each logic net of the latch
carries 1 fF of wiring.

The ready flag has a hazard that the regular trains do not show. The
model's Poisson sweep latched the wire in two to five of five runs at
every rate (``make sweeps``, commit eff4aec). On the transistors a second
photon 10 ns after the first at tt made a hotspot while fire was still
high, no count followed, the shunt stayed open and the wire latched at
4.6 uA (spacings of 6, 7, 9, 11, 12, 15 and 18 ns recovered, commit
d87113e). The ``pair`` bench finds the spacings that latch at 5.0 to
5.25 and 9.25 to 10.5 ns at tt and 9.5 to 12.0 ns at ff_cold (section
3.2.2, commit d98ea9b). Closing the shunt also on fire while ready is low (commit
28e997c) let the wire recover at 8, 10 and 13 ns, and ``train`` counted
every photon once at the five corners, but in its CI run ``sleep`` at tt
stopped with a time step too small as the supply rose, and the model's fit
failed, because its pad case runs with arm low, where the new term closes
the shunt on the first fire. It was not kept, and the hazard is open (row
pair_latch of the pending list).

The delay is two current-starved inverters, each loading a 6 fF MIM
capacitor, with two restoring inverters after each. Each edge passes one
ramp charged from pb and one discharged from a local NMOS sink, so both
edges see nearly the same delay. The starve current of each ramp is one
subcircuit parameter, ``starve`` in uA (3.0 gives T_d = 4.0 ns at tt, and
T_d scales about as its inverse). In sleep both starve devices are off, so a
unit mirror against a weak pull-up flags sleep and clamps each ramp to its
idle level. The delay draws 1.1 uA of static current at tt; the latch draws
only switching current.

3.4 Quench cycle
----------------

The quench cycle at each corner is given below, from ``benches/quench.sp``
on the schematic at commit 86111f7 (comparator tail 8 uA, starve current
2.2 uA). aout is a PWL ramp at 100 mV/ns through 10 kOhm of rppd into
30 fF, and the bias block makes pb. t_fire and t_q are timed from the
threshold crossing of aout. Width is the count pulse, which is T_d, blank
the time from Q falling to the delay output falling, and dead the time from
the crossing to the end of blanking.

===========  ======  =======  ======  =======  ======
Figure (ns)  tt      ss_cold  ss_hot  ff_cold  ff_hot
===========  ======  =======  ======  =======  ======
t_fire       1.72    1.60     1.75    1.67     1.82
t_q          2.02    2.07     2.23    1.88     2.05
width        5.38    7.01     5.96    5.08     4.75
blank        4.69    6.87     5.32    4.39     3.93
dead         12.05   15.90    13.45   11.33    10.70
===========  ======  =======  ======  =======  ======

At every corner a second crossing during the reset or blanking was not
counted, a photon 100 ns later was counted again, and a crossing with arm
low made fire rise but no count. T_d is about 5 ns rather than the plan's
4 ns. At a starve current of 2.8 uA (T_d 4.1 ns at tt) the whole channel
counted the first three photons of the train twice at ff_cold, 7.5 ns after
each, because the pad's ring after the shunt opens held aout below the
threshold past the blanking (``train`` at ff_cold, 3 repeats; 2.4 uA gave 1
repeat, 2.2 uA none). Once the amplifier's wire loads were back in the
schematic, 2.2 uA repeated the first photon after arm at ff_cold, and the
starve current is now 2.0 uA (``train`` at ff_cold and ff_hot, 0 events,
commit fd65691 with that change). At 2.0 uA T_d is 6.0 ns at tt and 7.6 ns
at ss_cold, and the dead time is 13.3 ns at tt and 17.2 ns at ss_cold,
2.2 ns over the plan's 15 ns budget, since the starved delay runs 30 %
slow there (``quench``). The table above is at 2.2 uA.

With the ready flag and the detector model of section 1.10, the starve
current is 3.0 uA, and the table gives the quench cycle at commit 042d4d2.
The dead time is 8.3 to 12.0 ns, under the plan's 15 ns at every corner,
and ``train`` and ``train20`` count every photon once with 0 events at all
five corners on the schematic at that commit.

===========  ======  =======  ======  =======  ======
Figure (ns)  tt      ss_cold  ss_hot  ff_cold  ff_hot
===========  ======  =======  ======  =======  ======
t_fire       1.75    1.60     1.77    1.72     1.88
t_q          2.08    2.12     2.30    1.94     2.12
width        3.95    5.27     4.49    3.75     3.50
blank        3.29    4.61     3.69    3.11     2.75
dead         9.29    11.95    10.42   8.78     8.34
===========  ======  =======  ======  =======  ======

With the first cut's 4 uA tail the comparator took 6.7 ns to fire once the
11 fF of drawn wiring on its stage node was in place, and the extracted
core counted photons twice at tt. With 11 fF added on stage in the bench
(a run of ``quench.sp`` with that capacitor, not kept) the 4 uA comparator
missed the first crossing at tt and ss_cold, and the 8 uA one fired in 2.5
to 2.7 ns from ss_cold to ff_cold.

3.5 Not run
-----------

The bias row was run with mismatch at tt and ss_cold only, and the
comparator offset at tt only. ``benches/bias.sp`` with the real shunt ran
without mismatch at the five corners. The comparator delay was not run at
50 or 150 mV/ns, and no part of this section ran in the whole readout.

4 Integration
=============

This section covers the bias block, the benches of the whole channel and
the changes made once every block ran together. Figures are from the
schematic and name the signoff bench and corner that made them.

4.1 Bias distribution
---------------------

``circuits/bias.sp`` takes the 1 uA bench reference into an NMOS diode
through a transmission gate that opens the line in sleep. Four NMOS units
mirror it into a PMOS diode of four units, so pb carries 4 uA and settles
against the gate load of every block. In sleep nb is clamped to vss and pb
to vdd. Every NMOS unit on nb, the diode included, is w = 0.5 um, l = 2 um
over 150 kOhm of rppd, and the PMOS unit on pb is w = 1 um, l = 2 um.

4.2 Failures met and fixes
--------------------------

The list below gives each failure of the whole channel, its cause and the
fix.

- Bias row at three sigma (bench ``bias``, 20 seeds). The first cut gave a
  sigma of 0.34 uA at tt and 14.0 to 16.1 uA at three sigma, because the
  single 4 um2 nb diode and the DAC's nb units ran in weak inversion. The
  nb units now carry 150 kOhm of source degeneration, which cut the sigma to
  0.14 uA at tt, and the DAC's PMOS units went from l = 3 um to l = 6 um,
  which cut it at ss_cold from 0.23 to 0.11 uA.
- Bias collapse at ss_cold. With the degenerated diode nb sits near 0.55 V
  at ss_cold, where the single NMOS switch in the reference line was barely
  on and the bench mirror ran out of headroom (11.2 uA into the wire). The
  switch is now a wide transmission gate (14.6 uA).
- Slow wake of nb. The 1 uA reference alone charges every gate on nb, and
  with 4 um2 units nb was still 0.2 V short of its point 300 ns after
  en_bias at ss_cold. The units were shrunk to 1 um2, which the
  degeneration allows, and the front end now needs a preset of 300 ns.
- fbamp tail current. The fbamp's quarter-size nb device had no
  degeneration, so on the degenerated nb it would have carried many times
  its current. It is now a whole nb unit into a diode four times larger.
- Overflow in the detector model. The trial points of an operating-point
  search drove the hotspot state and the wire current far enough to
  overflow the squares in ``benches/snspd.sp`` (ngspice error "out of
  range"). Both are clamped, far outside their physical range.
- Operating point at ss_cold. Neither gmin nor source stepping converges
  for the sleeping channel at ss_cold, and the transient fallback failed.
  The whole-channel benches now start from zero with the supply ramping in
  5 ns, as a power-up, and wake the channel through the sequencer. The
  ``jitter`` bench, which needs an operating point, withholds its figure
  when the gate of the amplifier is not on its bias.
- Bench reference. A large 1:1 PMOS mirror held nb high for some hundred
  nanoseconds through its triode channel at wake, and a 40 by 16 um mirror
  took 250 ns to settle from power-up. The bench mirror is now 10:1 on
  w = 0.8 um fingers of l = 8 um.
- Second run in batch mode. A deck with its own .tran and a .control
  section that runs it is simulated twice in batch mode, and the second run
  cannot reuse the Icarus simulation. Such decks end their .control with
  quit.
- Run time. ngspice limits its step to the print step by default, so a
  .tran with a 20 ps step took 16,000 points in 300 ns. The whole-channel
  benches use a 1 ns step and reltol = 1e-3, which brought the train at tt
  from over 20 minutes to about 4.5 minutes of one core.
- Sleep current of the sequencer. Its decap fill leaked 4.3 uA at ff_hot,
  against a 1 uA limit for the macro. The flow now fills with plain filler
  cells, and the hold margin went from 0.1 to 0.05 ns, which took the hold
  buffers from 21 to 16.
- Repeated counts. With T_d at 4 ns the whole channel counted one photon
  in twelve twice at tt and two at ff_cold (bench ``train``), because aout
  was still below the threshold when the blanking ended. The gate now
  returns through 15 kOhm, for the jitter, which slows the recovery. The
  delay's starve current went from 2.4 to 1.6 uA, which makes the count
  7.5 ns wide at tt with 6.7 ns of blanking after it (bench ``quench``),
  and tt then counts every photon once. ff_cold still counts five of
  twelve twice, and the dead time is now 17.2 ns at tt and 22.6 ns at
  ss_cold, over the plan's 15 ns.
- Operating-point check of ``jitter``. Its first form read a flag from the
  plot of the operating point after the noise run had replaced that plot,
  so the figure was withheld at every corner in a whole run. The flag is
  now kept as a variable, and the figure is withheld at ss_cold only.
- Rail pairs in ``startup``. After a reset, a parameter set by alterparam
  to vdd could not be evaluated, and ngspice stopped. The upper rail is
  now read from the first run and written as a number.

4.3 Convergence and run time
----------------------------

The whole-channel decks first stepped at most 1 ns with reltol = 1e-3. That
undersampled the pad's ring after the shunt opened (Lk with about 200 fF
rings near 560 MHz), so the wire nucleated again on the ring at ff_cold,
and at tt, ss_cold and ff_cold the train stopped with a time step too small
at the bench reference line. The decks now step at most 0.25 ns (the
``tmax`` parameter of ``train``, ``train20``, ``wake`` and ``wake_step``).
The convergence pair of ``train`` at ff_cold, commit c470429, is given
below.

=============  ======  ======  =======  =============  ============  =========
Maximum step   Counts  Events  Latched  Mean latency   Max latency   CPU
=============  ======  ======  =======  =============  ============  =========
0.25 ns        12      0       0        5.201 ns       5.469 ns      4.7 min
0.125 ns       12      0       0        5.192 ns       5.458 ns      5.4 min
=============  ======  ======  =======  =============  ============  =========

A step of 0.25 ns cost less CPU than 1 ns did at tt (3.2 against 4.0
minutes), because the finer step kept Newton out of its failures. The dark
bench first injected its seeded noise at the pad, where each random step
rang the pad and held the step to picoseconds; one sample at ss_cold ran
past 10 CPU-minutes. The noise now enters at the amplifier's gate, sized
from .noise in the same way, and a sample takes about 1.9 CPU-minutes. The
noise deck pins the detector model's hotspot state at DC, since gmin
stepping found the latched wire at ss_cold and ss_hot (det at 110 mV), and
the deck stops on a wire above 5 mV.

ngspice lowers trtol from 7 to 1 in any deck with an XSPICE device, and
the sequencer's bridges are XSPICE devices. With xtrtol set to 7,
``train`` at tt counted as before (12 counts, 0 events, 3.759 against
3.764 ns mean latency) in 183 instead of 255 CPU-seconds, and the pair
below at ff_cold held. At ss_cold, though, it counted one to three photons
twice, where trtol of 1 counts every photon once (``train`` at ss_cold,
commit 5dbf6d0 with and without xtrtol), so the decks keep ngspice's trtol
of 1. The DAC's binary units are now one device a bit, with
the units as its fingers, so that the kit draws each bit's offset over its
whole area, as the average of separate units did. The sinks keep their
separate resistors, since one wide rppd of the same length drops 0.9 %
more and moved the mean bias down by 0.14 uA. ``bias`` at tt gives 14.40
to 15.58 uA at three sigma against 14.33 to 15.65 uA before, and the
train deck holds 72 devices fewer. The start-up deck had its print step at
0.2 ns, which ngspice also takes as the largest step. At 1 ns it gives
846.3 against 846.6 ns at tt in 41 instead of 183 CPU-seconds. ``sleep``
now lets en fall at 400 ns and reads the idle currents 240 ns later, as
before, with 0.946 against 0.947 uA at ff_hot.

The table gives the convergence pair of ``train`` at ff_cold with these
changes and trtol at 7 (commit 3990403), which was not kept. Before them, on the circuits of commit f4967a1,
a 0.5 ns step stopped at ff_cold with a time step too small at 1.37 us
(``train``) and counted two photons twice (``train20``), so the step
stays at 0.25 ns.

On the circuits of the CI run of commit e0c24c8, with trtol of 1, the
pair is the CI figure at 0.25 ns against a run at 0.125 ns (commit
2cdfb63). At ss_cold both count 12 photons with 0 events, at 4.175 and
4.160 ns mean latency, and at ff_cold at 4.026 and 4.014 ns. No pair was
run for ``train20``, ``wake``, ``dark`` or ``sleep`` on these circuits.

=============  ======  ======  =======  =============  ============  =========
Maximum step   Counts  Events  Latched  Mean latency   Max latency   CPU
=============  ======  ======  =======  =============  ============  =========
0.25 ns        12      0       0        4.044 ns       4.240 ns      2.2 min
0.125 ns       12      0       0        4.015 ns       4.205 ns      2.7 min
=============  ======  ======  =======  =============  ============  =========

The CPU budget of a whole ``signoff run`` is 150 CPU-minutes, and the CI
run of the last session took 157. The benches below were cut by their
sizes alone, on the circuits of commit e4cf36e, and every figure here is
from the schematic. The dark bench did not step at its 1 ns limit. Every
noise sample and every edge of the bench clock is a breakpoint, after which
ngspice cuts the step to a tenth of the one before, and each 100 ps clock
edge cut it to 10 ps. A dark sample at tt took 8506 points in 2.9 us.

The noise now samples every 8 ns instead of 4 ns. .noise is still
integrated to 125 MHz, and that whole rms goes into the injected 62.5 MHz
band. Over 62.5 MHz alone the rms at aout would have been 5.455 against
5.553 mV (tt, sample 2), so the narrower integral does not size it. The
dark deck clocks the sequencer with a sine through mid-supply at the same
instants, which sets no breakpoint. That clock feeds only the bridge into
Icarus, so no circuit sees its edges. The deck then steps at most 2 ns,
and a sample takes about 3000 points. The bridge takes each crossing at
the next step, so arm comes up to 2 ns later (848.1 against 846.2 ns at
ss_cold).

ngspice sets the next sample of a trrandom source only when a step lands
on the present one. In trials with the harness's pulse clock a 2 ns step
stopped the noise for good (after 120 ns in a small test deck), and a
delay of 700 ns kept it at zero through the whole dark run. Those runs
took 30 to 50 % less time, which is how the fault showed. The dark deck
now saves the source's current, and
``tools/dark_run.py`` fails a sample whose noise has not changed in its
last two samples. The former deck kept its noise to the end (724 samples
at tt).

The table gives the dark pair at the two corners that counted before. Each
row reruns the deck of sample 1 of ``dark`` at commit f5f6633 in ngspice,
with aout, vref_cmp and det saved as well. The margin is aout above
vref_cmp from 20 ns after arm to the end. The wire carries its bias
throughout, and det stays under 0.6 mV, so no sample latched.

=========  =========  ======  ===========  ===========  ========  ======  =====
Corner     Maximum    Counts  Least        Mean         Wire      det     CPU
           step               margin (mV)  margin (mV)  (uA)      (mV)    (s)
=========  =========  ======  ===========  ===========  ========  ======  =====
ss_cold    2 ns       0       120.59       153.64       15.479    0.566   32
ss_cold    1 ns       0       120.59       154.55       15.479    0.558   50
ss_hot     2 ns       0       121.05       138.75       15.301    0.351   30
ss_hot     1 ns       0       121.06       138.89       15.301    0.356   44
=========  =========  ======  ===========  ===========  ========  ======  =====

Over each 100 ns from 870 ns to the end, the mean margins of the two steps
agree within 1.2 mV. At ss_cold aout is still falling toward the threshold
when the dark time ends, from 227 mV above it just after arm to 128 mV in
the last 100 ns, of which 7 mV in the last 300 ns. At ss_hot it falls from
164 to 127 mV.

The wire current of ``bias`` settles within 1 nA by 0.6 us after power-up
at every corner. The table gives the mean over each window in uA, from the
deck of commit e4cf36e run to 1 us in ngspice at sample 1, and in its last
column from the new deck.

=========  ==========  ==========  ==========  ==========  ================
Corner     0.4-0.5 us  0.5-0.6 us  0.6-0.8 us  0.8-1.0 us  0.6-0.7 us, 5 ns
=========  ==========  ==========  ==========  ==========  ================
tt         15.1145     15.1175     15.1176     15.1176     15.1176
ss_cold    14.9991     15.0023     15.0024     15.0024     15.0024
ss_hot     14.9114     14.9239     14.9246     14.9246     14.9246
ff_cold    15.1948     15.1952     15.1952     15.1952     15.1952
ff_hot     15.1912     15.1949     15.1951     15.1951     15.1951
=========  ==========  ==========  ==========  ==========  ================

The bench now stops at 0.7 us, reads 0.6 to 0.7 us and steps at most 5 ns.
At 2.5 ns and 1 ns every corner reads the same to 0.1 nA. With 20 samples
at tt (commit f5f6633) it gives 14.39954 to 15.583 uA at three sigma, as
before, in 83 instead of 148 CPU-seconds.

The idle current of ``sleep`` is still falling when the bench reads it,
so its length stays. The table gives the idle figure over each window of
the deck of commit e4cf36e at ff_hot, run in ngspice to 2.04 us.

=====================  =========
Window (ns)            Idle (uA)
=====================  =========
440-540                7.533
540-640                1.512
640-840, the figure    0.980
840-1040               0.846
1240-1440              0.811
1840-2040              0.799
=====================  =========

The analog blocks' part falls from 0.54 to 0.36 uA over that time, while
the sequencer's cells hold 0.39 uA. The figure is therefore high by about
0.18 uA at ff_hot, and a shorter bench would read more. Its pair at ff_hot
is 0.9805 uA at the 1 ns step and 0.9815 uA at 0.5 ns. The sleep deck
keeps its pulse clock, since that clock drives the flow's cells, and 1 ns
edges there moved the clock's share from 0.021 to 0.017 uA.

``wake`` scores a wake that never counts as the whole time en was high,
and its second enable lasted 1000 ns to the end of the run. With the
second wake's counts taken out of the tt run, the bench scored 999.95 ns
and met the row. The run now stops at 2.42 us. The 300 ns between the two
enables stays, since at ff_hot the channel still draws 7.5 uA from 40 to
140 ns after en falls, and a shorter gap would wake a channel that is not
yet asleep. The pair is at ss_cold, the slowest wake of the three corners
run at commit f5f6633 (876.81 ns against 876.77 ns at ss_hot and 876.40 ns
at tt).

=========  =========  =========  ======  =============  ============  =====
Maximum    Wake       Best       Counts  Mean latency   Max latency   CPU
step       (ns)       wake (ns)          (ns)           (ns)          (s)
=========  =========  =========  ======  =============  ============  =====
0.25 ns    876.81     856.70     6       3.975          4.150         190
0.125 ns   876.80     856.57     6       3.938          4.130         277
=========  =========  =========  ======  =============  ============  =====

The pair of ``train20`` is at ff_cold, where a 0.5 ns step once counted
two photons twice, and whose longest latency is above that of ss_cold
(5.276 against 4.929 ns, commit f5f6633).

=========  ======  ======  =======  =============  ============  =====
Maximum    Counts  Events  Latched  Mean latency   Max latency   CPU
step                                (ns)           (ns)          (s)
=========  ======  ======  =======  =============  ============  =====
0.25 ns    12      0       0        4.672          5.276         151
0.125 ns   12      0       0        4.663          5.263         221
=========  ======  ======  =======  =============  ============  =====

``train`` no longer saves det, which nothing read. Other candidates were
tried and dropped. A 1 ns edge or a sine on the harness's clock saved at
most 4 % of ``train`` at tt, where the 0.25 ns step sets the count of
points, and KLU ran the dark deck 7 % slower than the default solver.

The table gives the CPU time of each bench from ``signoff sim`` with one
core a run, before (commit e4cf36e) and after (commit f5f6633). The machine
was shared, and the same deck varied by up to 15 % from run to run. The
benches that were not changed were not rerun after.

=========  ========  =======  ==========  =========
Bench      Corner    Runs     Before (s)  After (s)
=========  ========  =======  ==========  =========
dark       tt        2        165         94
dark       ss_cold   2        198         105
dark       ss_hot    2        186         85
bias       tt        20       148         83
wake       tt        1        210         239
train      tt        1        205
train20    tt        1        170
sleep      tt        1        128
jitter     tt        1        40
startup    tt        1        49
loop       tt        1        7
=========  ========  =======  ==========  =========

The longer ``wake`` run takes 3.4 % more points (17767 against 17183 at
tt), so of its 29 s more about 7 s are its own. ``train`` at tt stays under
its 4 CPU-minutes at 3.4. The whole dark row at commit f5f6633, six samples
at each of the five corners, counts nothing, keeps its noise to the end in
every sample, and takes 261 to 296 CPU-seconds a corner, 23.0 CPU-minutes
in all. Before, with ff_cold and ff_hot taken as tt, it took 44.0. Over the
five corners ``bias`` falls from 12.3 to 6.9 CPU-minutes, and ``wake``
grows by 0.6. Taken from the CI's 157 CPU-minutes, the whole run comes to
about 131, against the budget of 150.

The latch of section 3.3 and the detector model of section 1.10 first
stopped ``train`` at tt and ff_cold, and ``sleep`` at ff_hot, with a time
step too small at fast logic edges. Tighter gmin, maxord of 2 or three
times the iteration limit did not move the stops, but a 0.2 ns step or
1 TOhm from every node to ground did. The stacked gates of the latch leave
their inner nodes floating between off devices, and every run now has
rshunt of 1e12 in the configuration's options, which adds a picoampere at
the rail. Each logic net of the latch also carries 1 fF. With both,
``train`` and ``train20`` run to the end with 0 events at all five
corners (commit 042d4d2).

``sleep`` stopped at ff_hot as the supply rose in 5 ns. It now ramps in
20 ns and runs to 2.04 us, and reads the idle currents from 1.84 us on.
From 640 to 840 ns the analog blocks were still bleeding down at ff_hot,
and the figure read 0.98 uA with the first latch and 0.99 uA with the
ready flag, against 0.81 uA settled. The longer run takes about 200
CPU-seconds at ff_hot against 100.
Its convergence pair at ff_hot gives 0.8095 uA at the deck's 1 ns step
(CI run of commit d87113e) and 0.8148 uA at 0.5 ns.

On the circuits of the CI run of commit 6d3d83b (ready flag, T_d of 4 ns,
the detector model of section 1.10), ``train`` at ff_cold counts 12
photons with 0 events at 0.25 and at 0.125 ns, with 4.029 against 4.019 ns
mean and 4.249 against 4.238 ns longest latency, and ``wake`` at ss_hot
gives 876.83 ns at both steps. The pairs of ``train20`` and ``dark`` were
not rerun on these circuits.

4.3.1 Trapezoidal integration in the channel decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With gear, ``train`` stopped with a time step too small in three runs on
the circuits of commit 28352dc, with the comparator's hysteresis (section
3.2.2) and without it: at ss, 1.32 V, -40 C without it (972.65 ns, as aout
crept back through the trip point while the delay returned), and with it
at ff with wcs passives, cold (893.28 ns, as fire fell) and at ff_cold
(1.3675 us, as the delay's output rose to reset the latch). With
``set ngdebug`` ngspice reports every retry of the step as 'node is nan',
down to a step of 3e-22 s, so the 'trouble' node of the bench reference
is only the first node it checks. It is no convergence limit: 40 Newton
iterations a step (itl4) stopped at the same times. Any change of the
trajectory lets each run through: half the step, 1 fF more on the latch's
stacked nodes or on the comparator's stage_n, no rshunt, or trap. A run
with gear and maxord=1 got past the stop, but ngspice aborted at exit with
'free(): invalid pointer', and valgrind shows invalid 8-byte writes just
past a calloc'd block in the first 60 ns of that run (train at ff with
wcs passives, cold). The same 60 ns with gear of order 2
showed no invalid access, only reads of uninitialised values in the
XSPICE digital bridges (digital.cm). The whole gear run at ff with wcs
passives, cold, under valgrind stopped at the same 893.28 ns with no
invalid read or write, and only those reads of uninitialised values, so
the NaN comes from arithmetic, not from a stray write.

A preloaded debug library (outside the project) that unmasks the
processor's invalid-operation trap from a signal sent shortly before the
stop found the first NaN made. In ``train`` with gear, without rshunt, at
ff_hot (883.16 ns, as the count set), it is made inside the kit's PSP
model (psp103.osdi) while it evaluates the latch's Xqn_p2, whose gate q
the Newton iterate had put at -8.6e7 V and drain q_n at +1.2e7 V; no
overflow or division by zero came before it. The NAND pair regenerates
with a time constant of a few tens of picoseconds (1 fF and the devices'
own capacitance on q and q_n against 1e-4 S), so over a 0.25 ns step the
linearised latch can be all but singular and one Newton step can throw
its nodes to such voltages. The kit's MOS models are compiled Verilog-A
and limit no step, as SPICE's own MOS models do, so PSP evaluates the
wild iterate and returns NaN. The retries at smaller steps stay NaN,
which fits an OSDI device reading the last iterate rather than a
predicted one; that part was inferred, not traced. Half the step, trap,
rshunt or not, or a femtofarad more somewhere each move the iterate, so
each cured some runs and not others:

=====================================  ==============  ================
Run                                    Stops           Runs through
=====================================  ==============  ================
train, gear, rshunt, hysteresis        ff_cold,        the other four
                                       ff_wcs_cold     corners, five
                                                       crossings
train, gear, no rshunt, hysteresis     ff_hot,         tt, ss_cold,
                                       ss_1v32_cold,   ss_hot, ff_cold,
                                       ff_wcs_cold     four crossings
train, trap, rshunt, hysteresis        none            five corners,
                                                       six crossings
train on the drawn core, trap,         tt, ff_cold
rshunt
train on the drawn core, trap or                       tt; ff_cold
gear, no rshunt                                        with trap
=====================================  ==============  ================

The whole-channel transient decks (``train`` and ``train20``, ``wake``,
``wake_step``, ``wake_trace``, ``sleep``, ``dark`` and the model's
channel runs) now integrate by trap. ``sleep`` joined them after the first
CI run with the hysteresis (commit e274b86), where with gear it stopped at
385 ns at ss_cold the same way, while trap gives 0.030 uA there and 0.82
uA at ff_hot (0.81 uA with gear in that CI run); ``dark`` at ss_hot
counts nothing in two samples with trap. On the comparator without the
hysteresis unit, ``sleep`` with trap at reltol 1e-3 stopped with a time
step too small at tt (404.14 ns) and ff_hot (402.88 ns), about a
nanosecond after en_bias fell, with every logic node quiet and only
trap's alternating ringing of some microvolts on them (CI run of commit
e2aed2e). A 0.25 ns step and trap's damping (xmu 0.45) still stopped at
tt; trtol 1 or reltol 1e-4 ran through at tt and ff_hot. The deck now
takes reltol 1e-4, which runs through at the five corners at the 1 ns
step and at 0.5 ns, with 0.8059 against 0.8058 uA at ff_hot and 0.0418
against 0.0421 uA at tt (``signoff sim`` on a scratch copy of the deck,
commit e2aed2e). Gear at reltol 1e-3 also runs through at the five
corners on these circuits (0.8095 uA at ff_hot). Trap is kept because
with it, and reltol 1e-4 in ``sleep``, every run on the schematic above
ran through, not because it removes the cause: with the hysteresis unit, the drawn core's ``train`` still stopped
with it at tt and ff_cold.
On the comparator without the hysteresis unit (section 3.2.2) ``train``
counts every photon once with trap at the five corners, at the six
crossings of section 8.2 and on the drawn core (section 7.1). Its pairs,
the CI step of 0.25 ns against 0.125 ns, are below (``signoff sim``,
schematic, commit d98ea9b).

====================  =====  ======  ======  =================  =================
Bench, corner         Step   Counts  Events  Mean latency (ns)  Max latency (ns)
====================  =====  ======  ======  =================  =================
train, tt             0.25   12      0       3.780              3.860
train, tt             0.125  12      0       3.779              3.847
train, ff_cold        0.25   12      0       4.015              4.225
train, ff_cold        0.125  12      0       4.018              4.238
train, ss_1v32_cold   0.25   12      0       4.001              4.205
train, ss_1v32_cold   0.125  12      0       4.002              4.211
====================  =====  ======  ======  =================  =================

Active power at tt is 77.389 uW at 0.25 ns and 77.375 uW at 0.125 ns, and
``wake`` at ss_hot gives 876.83 ns at both steps (best wake 856.84 ns).
The ``pair`` deck holds its step to 0.1 ns; at 0.05 ns it gives the same
counts and latching at 11.25 and 10 ns at tt and at 12.5 and 10.5 ns at
ff_cold. The block decks (``quench``, ``startup``, ``seqcells`` and the
small-signal decks) keep gear: they ran through at the five corners in
CI, and ``quench``, ``startup``, ``seqcells``, ``loop``, ``levels`` and
``bias`` also at the six crossings. No convergence pair was rerun for
``sleep``, ``dark`` or ``train20`` with trap.

4.4 Mismatch at the slow corners
--------------------------------

With arm 35 cycles after en_bias, one dark sample of six at ss_cold counted
once at arm. Its waveform shows aout at 0.12 V at 300 ns, rising at
0.12 mV/ns while vload fell from 0.42 to 0.35 V. Under mismatch the copy of
the gain stage missed the balance by 70 mV of vload, mostly through the
input device and its copy, which are short for speed, and the fbamp's
0.25 uA tails slew the 2.2 pF compensation at 0.11 mV/ns. Arm now comes 39
cycles after en_bias, and ss_cold counts nothing in six samples
(``dark``, commit 2a602cc). At ss_hot one sample of six still counts 11
times in the 120 ns after arm, every 11.7 ns, because each quench's release
kicks an aout that sits at the threshold.


5 Sequencer
===========

The sequencer (``rtl/urbeam_seq.sv``) holds the phase in its five output
flops, so it needs no state register, and a counter that is never cleared
ends each phase modulo the phase's length. It has ten flops and 32 cells
after the stock flow (2 synchroniser flops, 5 output flops and a counter as
wide as the longest phase). Every flop is reset by en and rst_n, and the
clock is gated by a plain AND gate. The routed netlist reaches ngspice
through OpenROAD's write_cdl with the kit's CDL (``flow/cells.tcl``), which
also copies the three cycle counts into the cells deck for ``seqcells``.

The failures met in the flow are listed below.

* The flow added 18 hold delay cells, which leak in sleep. The constraints
  applied the bench clock's 0.2 ns uncertainty to hold as well as setup,
  although jitter cannot move a same-edge check. The hold uncertainty is
  now 0.05 ns, and the flow needs no hold repair.
* The stock flow built a tree of five buffers and a dummy load for 15
  flops, and buffered all 8 ports. Only the clk port is now named to clock
  tree synthesis, so the AND gate drives the flops directly (skew 0.04 ns
  at the slow corner), and ports are not buffered.
* The ``seqcells`` order check still expected the old cycle counts. It
  now reads them from the cells deck.

The sleep figures at commit a97ff03, from ``sleep`` with the flow's cells,
are 0.22 uA (tt), 0.38 uA (ss_cold), 0.34 uA (ss_hot), 0.16 uA (ff_cold)
and 0.75 uA (ff_hot), of which the sequencer's cells draw 0.31 uA at
ff_hot. The plan's budget of 0.5 uA at ff_hot is missed. With arm now after
en falls in that bench, the deck runs at reltol = 1e-3, and ss_hot reads
0.30 uA at commit 2a602cc.

6 Bias accuracy
===============

The wire current at code 30 was 14.44 uA at ss_cold and 14.41 uA at ss_hot
against 14.91 uA at tt without mismatch. The nb diode's drain sat at its
own VGS, which copies under a PMOS diode on 1.08 V could not reach, so the
DAC sinks lost 2.3 % and the pb legs 1.5 %, and the DAC's PMOS diode at
0.64 V against the units' 0.39 V cost another 0.7 %. Every nb unit is now
cascoded from vcn (one unit current through 400 kOhm plus a replica
cascode VGS), the DAC's PMOS diode drains through a copy of the output
cascode, and the nb unit is 1.4 um2 for the spread. vcn waits at vdd in
sleep and is fed from nb. The table gives ``bias`` with 20 samples on the
schematic at commit b499824.

=========  ===========  ======  =====  ======  ======
Corner     No mismatch  Mean    Sigma  -3 sig  +3 sig
=========  ===========  ======  =====  ======  ======
tt         14.998       14.986  0.219  14.33   15.65
ss_cold    14.883       14.869  0.218  14.21   15.53
ss_hot     14.787       14.781  0.190  14.21   15.35
ff_cold    15.095       15.076  0.250  14.33   15.83
ff_hot     15.065       15.053  0.220  14.39   15.71
=========  ===========  ======  =====  ======  ======

What remains is the bench reference's output conductance, -0.8 % at
ss_cold and -1.3 % at ss_hot. The DAC's cascode runs in triode at the slow
corners (21 mV of Vds at ss_cold), which ``levels`` lists. It is kept,
because without it the wire current at ff_hot rises by 0.5 uA and the high
end of the bias row closes in.

7 Drawn core
============

The amplifier, fbamp and comparator are each drawn by a Magic Tcl script
under ``layout/`` on the kit's device generators, one cell a size, placed
in rows and routed by ``layout/rows.tcl``. The MIM capacitors come from the
kit's KLayout PCell, since the Magic generator writes no MIM layer in this
kit release. The comparator's pair is one reference device at the centre
of four inputs in its own well, the fbamp's pair and mirror are ABBA, the
amplifier's input and its copies are interdigitated about the gbias diode,
and every array ends in dummies. Each block has a configuration of kind
analog with DRC, LVS, capacitance extraction and one row.

=============  =========  =====  =====  ==========================================
Block          Area       DRC    LVS    Row on the extracted block
=============  =========  =====  =====  ==========================================
comparator     430 um2    clean  match  offset at tt, 3 sigma of 30 samples:
                                        -40.5 to +25.1 mV against +-31.8 mV, open
amp            12562 um2  clean  match  gain at 30 MHz, at least 28 dB, met
fbamp          5456 um2   clean  match  phase margin in both gears, met
=============  =========  =====  =====  ==========================================

The figures are from ``signoff run`` of each configuration at commit
16b25f9. The comparator's offset limit splits the 45 mV that the comparator
and fbamp offsets may take at 3 sigma into 45/sqrt(2) mV each. The
comparator's systematic trip point sits 11 mV below vref_cmp, and its
random offset has a sigma of about 12 mV with its 0.12 um2 devices.

The failures met in drawing are listed below.

* The kit's mos_draw resets the box to the origin, so the first script put
  every device at (0,0). Each size is drawn once into its own cell and
  placed by reference points.
* mos_draw centres a device's bounding box, not its gate, so gate stubs
  missed their pads. Each cell is placed by its gate centre.
* A gate contact sits a fixed 0.22 um from the channel, so narrow devices
  broke M1.b, M2.b and M1.d. gate_to_polycont is raised and the drain and
  source Metal1 extended.
* A net with pins in both neighbouring rows had one track, so stubs from
  above and below overlapped with no DRC error, and LVS merged three nets.
  Each channel has one half per direction, joined by a Metal4 trunk.
* The degeneration was rppd at 0.35 um, under the kit's least width of
  0.5 um (Rppd.a, Rppd.e). The schematic now uses 0.5 um.
* Segments 0.6 um apart left EXTBlock gaps under 0.31 um (EXTB.b). One
  merged EXTBlock covers all segments.
* Well ties only at the ends of the fbamp's tail row left pdiff more than
  20 um from a tie (LU.a). A tap sits between the tails.
* The comparator's stage node carries 11 fF of drawn wiring, which took
  its delay from 3.6 to 6.7 ns on the 4 uA tail, and the extracted core
  counted photons twice at tt. The tail is now 8 uA.

7.1 The channel on the drawn core
---------------------------------

``signoff sim signoff/urbeam.toml train -D drawn=build/layout/{cell}.gds``
runs the channel with the extracted amplifier, fbamp and comparator. The
table gives ``train`` at commit 042d4d2 (ready flag, T_d of 4 ns, the
detector model of section 1.10). The latency is that of the count pin
after the photon.

=========  ===================================================  ===========
Corner     Result on the drawn core                             Latency
=========  ===================================================  ===========
tt         stopped with a time step too small at 976 ns          none
ss_cold    12 counts, 0 events                                  5.98 ns
ss_hot     12 counts, 0 events                                  6.06 ns
ff_cold    stopped with a time step too small at 1134 ns         none
ff_hot     12 counts, 0 events                                  6.55 ns
=========  ===================================================  ===========

On the schematic the latency is 3.8 to 4.1 ns. The extracted comparator
fires about 1 ns later after the crossing (2.2 against 1.3 ns at tt),
because its stage node carries 11 fF of wiring, and aout crosses the
threshold 0.2 ns later. At tt the run stops as fire falls slowly after
the blanking and the ready flag sets. Tripling the transient iteration
limit did not move the stop, so the cause is not the number of Newton
steps, and it was not found. With T_d at 6 ns and without the 1 TOhm ties
of section 4.3, the drawn core counted 12 photons with 0 events at tt,
ss_cold and ss_hot before the latch had its wire loads, and at ff_cold and
ff_hot with them (commit cb532ed), where ff_cold had stopped without.

With trap integration (section 4.3.1) and the comparator without the
hysteresis unit of section 3.2.2, the drawn core counts 12 photons with 0
events at all five corners, with a mean latency of 6.02 ns at tt, 5.97 ns
at ss_cold, 6.05 ns at ss_hot, 6.40 ns at ff_cold and 6.54 ns at ff_hot
(``train -D drawn``, commit d98ea9b, at the 0.25 ns step; no half-step pair
was run). With the unit and trap it had stopped at tt and ff_cold.

``jitter`` on the drawn core gives 32.3 ps at tt and 43.3 ps at ss_hot,
over the 40 ps limit (commit cb532ed). The slope of aout at the threshold
falls from 0.228 to 0.175 V/ns at tt, because the drawn amplifier puts
10.6 fF of wiring on aout and 22 fF on the cascode node x, and the fbamp
and comparator add 5 fF more. The deck's shares name the schematic's
devices, which the extracted netlist numbers anew, so on the drawn core
the deck prints the total and stops at each share with an error. The
rows on the drawn core stay open (row extracted_rows of the pending list).
A shorter route of aout between the three rows of the amplifier, or a
larger input current, is the next step.

8 Crossed corners
=================

Each block's shortest bench was run once outside CI, on the schematic, at
the crossings that the specification's ranges allow: ss at 1.32 V and
-40 C, ff at 1.08 V and 85 C, ss with bcs passives and ff with wcs
passives (both temperatures at the transistor corner's supply). The runs
used a scratch configuration that adds these corners and were made at
commits 478d3d1 and 86111f7.

==========  ==================================================================
Bench       Result at the crossings
==========  ==================================================================
bias        14.47 to 15.05 uA, met
loop        fast-gear phase margin 32.9 deg at ss with bcs passives, cold
startup     479 to 820 ns, open as at the locked corners
quench      met; at ff, 1.08 V, 85 C the blanking margin is 0.21 ns
levels      Vds - Vdsat - 100 mV below zero at every corner (see below)
seqcells    no figures: the deck finds no operating point at ss, 1.32 V
==========  ==================================================================

The fast gear's crossover rose to 6.9 MHz with the smaller degeneration
and compensation capacitor of bcs passives, past the gain stage's pole,
and the zero gave no lead. The zero resistor is now 10 kOhm and the outer
degeneration 150 kOhm each side, with 750 kOhm kept in the slow gear. On
the locked corners this gives 68.9 to 96.8 deg in the fast gear and 87.0
to 92.6 deg in the slow one (``loop``, commit 4fa8dca). The same change
on a copy of commit 86111f7 gave at least 51.7 deg in the fast gear over
the five locked and six crossed corners; the crossed corners were not
rerun on the final circuit. At ff and 1.32 V vload sat 70 mV above the
fbamp's output range. Xload_v and its copy at 3 um long centred it, but
left vload 9 mV above the range's floor at ss_hot, and the channel then
counted on its own at arm there (section 9), so they are 2 um long again.

At 1.08 V the cascoded amplifier needs aout at 0.43 V or more, while the
fbamp's tails need it at 0.38 V or less, so no baseline keeps the 100 mV
guard on both. The margins short at ss_cold are the DAC cascode (-268 mV,
kept as in section 6), the DAC's cascode bias (-200 mV), the comparator
tail (-170 mV, 11 % of its current lost), the fbamp tails (-95 mV, 5 %)
and the input device (-40 mV, with 9.5 UT of Vds left). At ff_hot vload
sat 72 mV above the fbamp's range before Xload_v was lengthened.

8.1 Crossed corners on the final front end
------------------------------------------

``make crossed`` writes the scratch configuration into ``build/crossed``
and runs the benches below at the six crossings, on the schematic. The
table gives the first run, at commit ffcac7f (the circuits of commit
97bedf6, with the load filter, and trtol at 7, which section 4.3 found to
repeat photons at ss_cold on its own), without mismatch unless named. A
second run of train, levels and quench, at commit 7519a2d with trtol of 1
and the circuits of the CI run of commit e0c24c8, gives the rows marked.

==========  ===============================================================
Bench       Result at the crossings
==========  ===============================================================
bias        14.87 to 15.24 uA with two samples a corner, met
loop        fast gear 32.6 deg at ss with bcs passives, cold (8.1 MHz);
            53 deg or more at the other crossings, slow gear 79 deg or more
startup     740 to 986 ns, open as at the locked corners
quench      dead time 16.2 ns at ss, 1.32 V, -40 C and 15.3 ns at ss with
            bcs passives, cold, over the plan's 15 ns; 10.9 to 14.3 ns at
            the other crossings (second run)
levels      worst margin against the 100 mV guard -41 to -81 mV at the
            fast and 1.32 V crossings and -171 to -174 mV at ss with bcs
            passives, 1.08 V, where the comparator tail runs short as at
            ss_cold (second run)
seqcells    no figures at ss, 1.32 V, -40 C and at ss with bcs passives,
            cold: the flops found no operating point
train       0 events at all six crossings (second run); the first run,
            with trtol at 7, counted a photon twice at ss, 1.32 V, -40 C and
            at ff with wcs passives, cold, and four at ss with bcs
            passives, cold
==========  ===============================================================

seqcells now ramps its supplies from zero with uic, as the channel decks
do, and gives the wake order at every crossing (commit 0b19e34). The load
filter raised the fast gear's crossover, and the loop bench now runs the
fast gear with hold high, as the channel does. The fast gear serves only
while preset is high, so 32.6 deg there gives a ringing settle during the
wake, not an unstable armed channel. It is listed as open.

The fast gear's margin at ss with bcs passives, cold, came from the
comparator tail, which runs in triode there and couples aout into pb, and
from the bypass of Rf, which let that ripple reach the input gate in the
fast gear (section 2.7). With the bypass opened on the fall of replica,
``loop`` gives at least 70.6 deg and 20.3 dB in both gears at the six
crossings (commit e407ab5, schematic), and the crossed_loop row of the
pending list is removed. The tail still runs short at ss and 1.08 V, as the
levels row shows.

A third run of ``make crossed`` on the circuits of the CI run of commit
d87113e (ready flag, T_d of 4 ns, the detector model of section 1.10, the
1 TOhm ties) gives the results below (commit eff4aec, schematic).

==========  ===============================================================
Bench       Result at the crossings
==========  ===============================================================
bias        14.87 to 15.24 uA with two samples a corner, met
loop        both gears 70.6 deg or more and 20.3 dB or more, met
startup     872 to 986 ns, open as at the locked corners; at ss, 1.32 V,
            -40 C the run stopped with a time step too small at its start
quench      dead time 7.8 to 11.0 ns, under the plan's 15 ns, and no
            blanked or disarmed count
levels      worst margin against the 100 mV guard -41 to -81 mV at the
            fast and 1.32 V crossings and -171 to -174 mV at ss with bcs
            passives, 1.08 V (comparator tail), as in the second run
seqcells    the wake order at every crossing
train       0 events at five crossings; at ss, 1.32 V, -40 C the run
            stopped with a time step too small at 973 ns
==========  ===============================================================

What failed at the crossings is therefore the start-up time, open as at
the locked corners, the comparator tail's headroom at ss and 1.08 V, and
two runs at ss, 1.32 V, -40 C that stopped with a time step too small,
like the runs of sections 3.2.1 and 7.1.

8.2 The runs that stopped at ss, 1.32 V, -40 C
----------------------------------------------

The fourth run of ``make crossed`` found the causes of the two runs that
stopped in the third, and mended both.

- ``startup`` stopped before it began: its deck starts from an operating
  point, and at this crossing gmin and source stepping and the transient
  operating point all ended with every node NaN. With the detector
  replaced by a 1 Ohm resistor, or with the model's hotspot state held at
  zero for DC by the 1 kH inductor of the loop and jitter decks, the
  point converges, so the model's latched DC solution drew Newton off.
  The start-up deck now holds the state as those decks do. Over the 1 us
  run the inductor carries under a nanoampere; with it (and the
  hysteresis of section 3.2.2, since taken out), ``startup`` at ss_hot
  gave 979.84 ns against 980.96 ns in the CI run of commit 28352dc.
- ``train`` stopped at 972.65 ns, 12.7 ns after the second photon, where
  aout crept back through the comparator's trip point at 0.04 V/ns in the
  same 0.25 ns step as the delay's output fell. At 0.125 ns it counted
  all 12 photons, so the run was not converged. The comparator was
  given hysteresis for it, which widened the range of photon spacings
  that latch the wire and was taken out again (section 3.2.2). The
  channel decks integrate by trap, since with gear ngspice met NaN at two
  other corners (section 4.3.1), and with trap ``train`` counts 12
  photons with 0 events here at 0.25 and at 0.125 ns (mean latency 4.001
  and 4.002 ns, commit d98ea9b).

signoff/crossed.toml keeps both cases in CI, with the rows counted_crossed
and startup_crossed of the project's own at this crossing (the limits of
counted and startup). The table gives the fifth run, on the comparator
without the hysteresis unit (the benches of ``make crossed`` by ``signoff
sim`` on its scratch configuration, schematic, commit d98ea9b; ``bias``
with two samples a corner). The fourth run, with the unit (commit 28352dc
with trap and the start-up clamp), met and missed the same rows, with
the start-up within 1 ns, the dead time within 0.15 ns, the mean latency
within 0.01 ns and the phase margin within 0.2 deg of these.

==========  ===============================================================
Bench       Result at the crossings
==========  ===============================================================
bias        14.87 to 15.24 uA with two samples a corner, met
loop        both gears 70.6 deg or more and 20.3 dB or more, met
startup     871.65 to 985.87 ns, open as at the locked corners; every
            run finished
quench      dead time 7.80 to 11.04 ns, t_fire 1.59 to 1.90 ns, and no
            blanked or disarmed count
levels      worst margin against the 100 mV guard -41 to -81 mV at the
            fast and 1.32 V crossings and -171 to -174 mV at ss with bcs
            passives, 1.08 V (comparator tail), as in the third run
seqcells    the wake order at every crossing
train       12 photons, 0 events at all six crossings, mean latency 3.87
            to 4.14 ns
==========  ===============================================================

What fails at the crossings is the start-up time, open as at the locked
corners, and the 100 mV guard of the levels run. Both are listed in
signoff/pending. A first pass of the fourth run, with the unit but still
with gear, stopped once more with a time step too small, at ff with wcs
passives, cold (893.28 ns), which section 4.3.1 traces to NaN inside
ngspice.

9 Last changes
==============

A gate filter of 1 MOhm (100 kHz) took the gate-bias share of the noise at
aout from about 26 % to 7 %, but its 1.5 us relaxation of the bypass
switch's charge kept the loop off its point at arm at ss_hot, where the
channel then counted on its own for 120 ns after arm (``train`` at ss_hot,
8 events, in the CI run of commit 926a3e1). The filter is back at
200 kOhm. With it, Xload_v 3 um long still counted three times at ss_hot
(``train``, 2 false and 1 repeated), and Xload_v went back to 2 um, with
which ``train`` counts every photon once at ss_hot, ss_cold and ff_hot
(schematic, commit 1e85aea). A 2 pF capacitor on pload met the jitter row
at ss_hot and ff_hot (34.5 and 29.4 ps) but slowed pload's wake by
400 ns, since only the 3 uA of its copy moves it, and was removed. The
load filter of section 2.7 has since taken its place, with a bypass of
its own that stays closed until the channel is armed.

The wire loads of the drawn blocks' ports (det, aout, vload) now sit in
``circuits/urbeam.sp``, since the kit's LVS refuses a cparasitic element in
a block that is drawn, and the whole channel still runs on the schematic.
The benches that instantiate the blocks directly (``loop``, ``startup``,
``jitter``, ``levels``) run without those 14 fF.

10 Behavioural model
====================

``model/urbeam.va`` describes the macro as one Verilog-A device with the
ports of ``urbeam``. OpenVAF compiles it and ngspice loads it through OSDI.
Every block is a continuous state on a node of its own, written with ddt and
tanh, so the model uses no event function (cross, timer, transition, idtmod
or absdelay). The detector stays the bench model of section 1.1. The
``model`` bench (``make model``, ``python3 model/fit.py`` under signoff)
fits the parameters at the corner it runs at from block benches on the
transistors, runs the model and the transistors on the same one-photon case
and prints the difference in photon-to-count latency.

10.1 Equations
--------------

In the table, s(x, w) = (1 + tanh(x/w))/2 is the smooth step, logic inputs
are read as s(v - vdd/2, 20 mV), and a state threshold uses w = 0.02. Every
state is dimensionless except those of the amplifier and loop, in volts.

===========  ==================================================================
Block        Equation
===========  ==================================================================
pad          i(det) = v(det) (1/R_L + s(x_sh - 0.5, 0.1) G(qw)) + C_det dv(det)/dt
coupling     Cc from det to gate, C_gate from gate to ground, Rb from gate to
             gfilt, and C_f with R_f from gfilt to ground
gain stage   tau_1 dx_1/dt = u + A n_UT [s(v_high - v_1, 20 mV)
             - exp(v_gate/n_UT) s(v_1 - v_low, 20 mV)] - x_1,
             with v_1 = v_base + x_1
second pole  tau_2 dx_2/dt = x_1 - x_2, and aout = v_base + x_2
load loop    tau_loop du/dt = k (v_base - aout), k = 1, or 2.4 while preset
             is high
comparator   tau_cmp dc/dt = s(v_th - aout, v_od) - c, fire where c passes 0.5
ready flag   tau_set dy/dt = (1 - f)(1 - reset)(1 - y) - reset y
             + 4 y (1 - y)(y - 0.5), with f = s(c - 0.5)
latch        tau_set dq/dt = set (1 - q) - reset q + 4 q (1 - q)(q - 0.5),
             set = f s(y - 0.5) (1 - reset), reset = 1 - (1 - s(r_2 - 0.5)) arm
count        vdd s(q - 0.5) behind 1 kOhm
delay        dr_1/dt = tanh((s(q - 0.5) - r_1)/0.04)/t_ramp,
             dr_2/dt = tanh((s(r_1 - 0.5) - r_2)/0.04)/t_ramp
shunt        dx_sh/dt = (t - x_sh)(k/tau_close + (1 - k)/tau_open), where
             t = s(q - 0.5) or hold, and k = s(t - x_sh)
DAC          i = (i_z + sum of i_k over the set bits) a, with
             tau_wake da/dt = en_bias - a into det
===========  ==================================================================

The input device pulls aout down exponentially with its gate, with n_UT its
Id/gm at the operating point, and each pull fades as aout nears its end of
the swing, so the states do not wind up in a pulse. The regeneration term
holds the latch and the ready flag at 0 or 1 between a set and a reset.
As in the circuit, the flag is cleared by the reset and set by fire low
after it, so a count needs a fresh rise of fire. Without it the model
repeated 988 of 1000 photons at 1 MHz once T_d was 4 ns (``make sweeps``,
commit dbbe63b), while one photon still gave 1.99 % of latency error.
Each half of the delay
slews at 1/t_ramp, so count rises, rst follows about t_ramp later, and the
blanking lasts another t_ramp.

The wake is modelled only as far as the bias current settling with
tau_wake = 60 ns (the DAC's wire current settles within 1 % about 280 ns
after en_bias), hold closing the shunt and preset raising the loop's gear.
The replica step is not modelled, and the amplifier and the loop run at
their balance from power-up. The shunt's gate charge at closing is not
modelled either (see section 10.3).

10.2 Fitted parameters
----------------------

The bench runs four block decks on the schematic at the corner it is given,
and the whole channel beside them, woken by the sequencer as in ``train``
with one photon at 880 ns (arm rises at 846 ns). The parameters and their
sources are listed below, from ``signoff sim signoff/urbeam.toml model
--corner tt`` at commit 25c6dcf.

====================  ==========================  ==================================
Parameter             tt                          Taken from
====================  ==========================  ==================================
A, tau_1              95.0, 12.8 ns               .ac of gate to aout, loop closed,
tau_2, tau_loop       81 ps, 110 ns               with the comparator, fbamp and
                                                  wire loads on aout (fit over
                                                  100 kHz to 1 GHz, 2.5 % rms)
v_base                0.539 V                     operating point of aout
n_UT                  40.4 mV                     Id/gm of the input device
v_low, v_high         14 mV, 1.197 V              transient of 20 uA each way
                                                  into det
C_gate, Rb            32.6 fF, 12.9 kOhm          .ac of det to gate with Cc
C_f, R_f              543 fF, 213 kOhm            taken as 1 pF (fit 0.6 % rms)
C_det                 105 fF                      .ac admittance at det from 30
                                                  to 300 MHz, less the Cc network
R_L                   10.0 kOhm                   DC, shunt open
G(qw), qw = 0 to 3    3.47, 4.55, 5.96, 7.59 mS   DC, shunt closed by code
i_z                   0.05 nA                     DC, code 0 into the shorted wire
i_0 to i_5            0.477, 0.992, 1.995,        DC, each bit alone and codes 30
                      3.998, 7.999, 15.97 uA      and 63, least squares
v_th                  0.3625 V                    DC sweep of aout at the comparator
v_od, tau_cmp         82.7 mV, 2.25 ns            six aout steps, 5 to 160 mV past
                                                  v_th
tau_set               0.368 ns                    fire to count of those steps
t_ramp                5.50 ns                     count width plus blanking
tau_close, tau_open   0.246 ns, 3.84 ns           pad edges of those steps, shunt
                                                  at qw = 1 on a pad fed through
                                                  72 kOhm
====================  ==========================  ==================================

The comparator steps drive aout through 10 kOhm of rppd into 30 fF, and the
model's comparator state is fitted on the same aout waveform, so the edge
of the source is counted in both.

10.3 Agreement
--------------

The table gives the figures of the same run. Those named model come from the
Verilog-A device, and those named transistor from the schematic.

==========================================  ==========  ===========
Figure                                      Model       Transistors
==========================================  ==========  ===========
photon to count, one photon after arm       3.502 ns    3.385 ns
pad as count rises                          45.3 mV     43.2 mV
comparator delay, 5 mV overdrive            6.02 ns     6.67 ns
comparator delay, 20 mV overdrive           3.58 ns     3.50 ns
comparator delay, 160 mV overdrive          1.62 ns     1.56 ns
==========================================  ==========  ===========

The latency differs by 3.5 %, against the specification's 15 % (row
model_latency). The transistor pad shows a spike of about 20 mV for 60 ps
as the shunt's gate rises, which the model lacks. The bench took 2.2 to 2.5
CPU-minutes in two runs, and its whole-channel deck 1.2 CPU-minutes when
rerun alone.

The bench was run at tt only. It runs at any corner, but the model was not
compared at the others, nor on the extracted core, nor with mismatch. The
fitted card also drives the sweeps of section 11.

11 Model sweeps
===============

``make sweeps`` fits the model at tt with the ``model`` bench, which writes
its card to ``parameters.json`` in its run folder, and runs that card in two
command benches, ``sweep_rate`` and ``sweep_code`` (``python3
model/sweep.py``). Beside them it runs the transistor benches ``train`` and
``train20`` at tt, one at a time, and ``python3 model/sweep.py record``
writes ``doc/sweep_rate.csv`` and ``doc/sweep_code.csv`` from the run
folders. A rate or code that fails to simulate is a row with its error, and
the target then fails. CI does not run it.

The rate runs drive the detector bench model of section 1.1, with its pad
and bond wire, from the model at dac = 30 and qw = 1. In ``harness.sp`` the
kit cells and the Icarus sequencer cost about twenty times the model's own
time per step, so ``benches/sweep_harness.sp`` replaces them by sources
that give the sequencer's edges at the times it gives them in the harness
(arm at 846 ns), each behind 1 kOhm. A single photon at 880 ns is counted
after 3.517 ns there, against 3.502 ns in the harness of the ``model``
bench. The step is held to 0.25 ns as in ``train``.

11.1 Photon rate
----------------

Each rate runs five times with 200 photons, so 1000 photons a rate. The
arrivals of run k at rate f are drawn by
``numpy.random.default_rng((SEED_POISSON, f in kHz, k))`` with
``SEED_POISSON = 12345`` (``model/poisson.py``), start after 880 ns and are
followed by 200 ns of dark. Two photons closer than their 140 ps pulse add
on the photon port. The counts are scored by ``score_arrivals`` in
``tools/train_events.py`` with these rules:

=================  ===========================================================
Figure             Rule
=================  ===========================================================
counted            a photon with one or more counts, where a count belongs to
                   the last photon at least 1 ns and less than 40 ns before it
repeated           counts beyond the first of one photon
false              counts that belong to no photon
latched            stretches over 100 ns with the wire below 80 % of its bias,
                   or a run that ends with it there
missed in 15 ns    missed photons that came within 15 ns of the photon before
ideal              the share that a counter with a 15 ns dead time would keep,
                   on the same arrivals
latency            photon at half height to count at half supply, over the
                   counted photons
=================  ===========================================================

A photon that arrives while the count is blanked is counted as the
blanking ends, as little as 1.8 ns after it, which sets the 1 ns floor.
Where two photons come within about 2.5 ns, the one count goes to the later
photon, whose latency is then understated. At 30 MHz about 7 % of the gaps
are that short.

The table gives the model's figures from ``make sweeps`` at commit f2f7cc2,
tt, 5 runs a rate. No rate failed, and no run counted a photon twice,
counted without a photon or latched.

========  ========  ==========  ===========  ========  ============  ============
Rate      Counted   Missed      Missed in    Ideal     Latency,      Latency,
(MHz)     (%)                   15 ns        (%)       mean (ns)     worst (ns)
========  ========  ==========  ===========  ========  ============  ============
1         99.7      3           1            99.2      3.514         7.586
2         98.5      15          10           97.4      3.526         6.237
5         96.6      34          29           93.7      3.594         9.555
10        90.4      96          75           85.1      3.661         9.658
12.5      87.7      123         93           84.6      3.655         9.702
15        86.0      140         107          81.3      3.716         9.610
20        83.2      168         119          77.2      3.728         9.695
25        78.3      217         171          71.9      3.835         10.51
30        74.2      258         204          68.8      3.852         9.404
========  ========  ==========  ===========  ========  ============  ============

Every rate counts more than the ideal 15 ns counter, because a photon that
arrives 5 to 9 ns after a counted one, while the count is blanked, is
still counted when the blanking ends. Those counts come late, up to
10.5 ns after their photon, and set the worst latency. Most of the misses
come within 15 ns of the photon before (204 of 258 at 30 MHz). In the
12.5 MHz runs, read photon by photon, each of the other misses was the
earlier photon of a pair less than 3 ns apart that shared one count. At
30 MHz the channel keeps 74 % of the photons, with no false count, repeat
or latching. The mean latency grows from 3.51 to 3.85 ns with the rate. In
the regular trains it also grows over the first photons, from 3.52 to
3.83 ns at 12.5 MHz, as the baseline of aout moves.

The run above predates the load filter, T_d of 4 ns and the ready flag.
``make sweeps`` at commit eff4aec (only documents changed), with the ready
flag in the model, gives the CSVs now in ``doc/``. The model latched the
wire in two of five runs at 1 MHz and in all five from 5 MHz on, at a
photon that came while fire was still high from the last count, and
counted 72.1 % of the photons at 1 MHz and 11.6 % at 12.5 MHz. Section 3.3
gives the same latching on the transistors. The regular trains still
count 12 of 12 on the model (3.776 and 4.007 ns mean latency at 12.5 and
20 MHz) and on the schematic (3.781 and 4.292 ns).

11.2 Model against transistors
------------------------------

At 12.5 and 20 MHz the model also runs the regular trains of ``train`` and
``train20`` (12 photons from 880 ns), and the transistor benches run in the
same ``make sweeps``. The table gives both, the model's from
``sweep_rate`` and the schematic's from the ``events.txt`` of each bench,
scored by the same rules.

==========  ===========  ========  =============  ==============
Train       View         Counted   Latency,       Latency,
                         of 12     mean (ns)      worst (ns)
==========  ===========  ========  =============  ==============
12.5 MHz    model        12        3.775          3.828
12.5 MHz    schematic    12        3.761          3.841
20 MHz      model        12        4.005          4.149
20 MHz      schematic    12        4.259          4.775
==========  ===========  ========  =============  ==============

Neither view misses, repeats, counts falsely or latches. The model's mean
latency is 0.4 % above the schematic's at 12.5 MHz and 6.0 % below it at
20 MHz, where its worst photon is 13 % early. The model's loop and
baseline were fitted from single photons, and the difference grows with
the pulse rate. The Poisson figures above 12.5 MHz carry that much
uncertainty in latency.

11.3 Bias code
--------------

``sweep_code`` takes every code from 0 to 63 at DC into the wire, with the
hotspot state held at zero as in the ``model`` bench's DAC deck, on the
model and on the transistor bias and DAC (schematic, tt). Above Isw the
clamp carries the model wire's growth term, and ngspice finds a few of
those operating points of the model only by its transient fallback. The
model's DAC current and its latch, held in reset, have one solution each
there. The step of a code is its current less that of the code below, in
units of 0.5 uA, and every code is in ``doc/sweep_code.csv``. The table
sums it up.

=============================  ======================  ======================
Figure                         Model                   Transistors
=============================  ======================  ======================
code 0                         0.05 nA                 0.05 nA
code 30                        14.984 uA               14.998 uA
code 36                        17.964 uA               17.987 uA
code 37                        18.441 uA               18.485 uA
code 63                        31.430 uA               31.404 uA
least step                     0.953 LSB (each odd     0.992 LSB (code 63)
                               code)
greatest step                  1.075 LSB (code 16)     1.004 LSB (code 1)
=============================  ======================  ======================

Both are monotonic. The model's six bit currents are a least-squares fit
over nine codes, which puts bit 0 at 0.477 uA against the 0.502 uA of code
1 on the transistors, so the model's steps spread over 0.95 to 1.08 LSB and
its current lies up to 51 nA (code 35) from the transistors'. Codes above
36 bias the wire at or over its switching current of 18.5 uA, which is a
property of the wire. Code 37 gives 18.44 uA on the model and 18.49 uA on
the transistors, less than the 50 nA width of the model wire's trigger,
so the record marks every code from 37 up and no such code can be used.

11.4 Run
--------

``make sweeps`` took 25.4 CPU-minutes and 10.5 minutes on three cores of
a shared machine (21.9 and 8.2 in an earlier run of the same benches). It
ran at tt on the schematic only. The sweeps were not run at other corners,
with mismatch or on the extracted core, and the Poisson arrivals were not
run on the transistors.

12 Planted faults
=================

Four slips that a designer could make are kept as patches under
``tests/faults/``. Signoff applies each to a copy of the project, remakes
what the patch touches, and reruns the check named in the fault's entry,
which must then fail. The entries stand in ``signoff/urbeam.toml`` and, for
the layout, in ``signoff/fbamp.toml``. No switch in the product plants a
fault, and no design or limit was changed so that one is caught.

The faults and the runs that showed them are listed below. The runs were
made on the design of commit ae3f59b, once clean and once with the patch
applied, and those of the circuit and the logic at tt on the schematic.

=====================  ====================================  =================  ====================================
Patch                  Slip                                  Check              Run with the patch
=====================  ====================================  =================  ====================================
hold_with_arm          hold taken from arm, so the shunt     sequencer_bench    ``seq``: 21 failures (0 clean), hold
                       opens in the same cycle as arm                           falls 0 cycles after arm
fbamp_pair_gate        the fbamp's pair unit in_a2 drawn     lvs of fbamp       LVS: 7 PMOS in the layout against 6,
                       with its gate on vref_fb, not aout                       vref_fb on one more gate (match clean)
refs_mid_short         the ladder's middle rppd drawn        counted_typ        ``train``: 12 photons counted twice
                       7.2 um long instead of 72 um                             (0 errors clean)
dac_bit4_gate          the 16 units of DAC bit 4 on the      counted_typ        ``train``: 12 photons missed, 7.01 uA
                       gate of bit 5                                            bias (0 errors, 15.0 uA clean)
=====================  ====================================  =================  ====================================

The ladder fault moves the model bench's threshold. The figures below are
from ``signoff sim signoff/urbeam.toml model --corner tt``, clean and with
the patch. The latency agreement still meets its row, so the model alone
would not catch the fault, and the train is the check that does.

=====================================  ==========  ==============
Figure                                 Clean       Ladder fault
=====================================  ==========  ==============
transistor_v_th_v                      0.3625 V    0.4095 V
transistor_v_base_v                    0.5385 V    0.4533 V
threshold below aout's balance         176 mV      44 mV
transistor_latency_ns                  3.495 ns    2.709 ns
latency_error_pct                      0.37 %      2.43 %
=====================================  ==========  ==============

With the ladder fault each of the 12 photons of the train is counted
twice. With bit 4 off, the wire carries 7 uA, under the 8.5 uA at which a
bench photon nucleates a hotspot, so nothing is counted.

``signoff run signoff/fbamp.toml`` passes whole, with its fault caught by
LVS in 8 s. The three faults of ``signoff/urbeam.toml`` were rerun by
``signoff run signoff/urbeam.toml --only faults`` in their own copies, and
each failed its row as above (sequencer_bench in under 1 s, counted_typ in
102 s and 253 s of wall time on a shared machine). That partial run had no
spec check of its own to compare with, so it began the whole spec check on a
clean copy, dark and bias included, and it was stopped there. The faults
check of ``signoff/urbeam.toml`` has therefore given no verdict yet. A whole
run takes the clean side from its own spec check.

With the latch's ready flag (section 3.3) the ladder fault's train at tt
stopped with a time step too small at 1.456 us (CI run of commit
c5437c2). With trap (section 4.3.1) it runs through and counts all 12
photons once with 0 events, at a mean latency of 2.930 ns against
3.780 ns clean (faults check of the CI run of commit e2aed2e). The ready flag takes
one count for each crossing, so the early threshold no longer counts a
photon twice, and counted_typ does not catch the fault. It stays in as a
listed miss.
