.. ------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ------------------------------------------------------------------

=====================
urbeam design review
=====================

1 Findings
==========

The plan was reviewed before any circuit was designed, by reviewers who had
no part in it and worked from the requirements and the plan alone. A second
review of the plan followed later and added the cases R2-1 and R2-2. The
table below keeps every finding with its fix and the run that covers it.
"Shown" gives what that run printed, at the corner named, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - Case
     - Severity
     - Failing case
     - Fix
     - Run and what it showed
   * - DR1
     - fatal
     - A Miller capacitor from vload to aout turns the load into a diode
       above the loop crossover, so the gain at the photon edge falls to
       about one and nothing is counted.
     - The compensation capacitor goes from vload to vdd, and the feedback
       amplifier runs at about 0.5 uS.
     - ``loop`` prints the closed-loop gain at 30 MHz beside the margins.
       Shown: 31.4 to 34.3 dB at 30 MHz, phase margin 75 to 96 deg and
       gain margin 14.0 to 22.1 dB at tt, ss_hot, ff_cold and ff_hot. The
       ss_cold run has no valid operating point (section 4.2 of the design
       notes) and stays open.
   * - DR2
     - serious
     - An NMOS comparator pair at a 0.45 V threshold runs out of headroom at
       ss_cold, and an NMOS feedback pair pushes the load into weak
       inversion.
     - aout idles near 0.50 V, the threshold is near 0.35 V, the comparator
       has a PMOS pair and the load runs in strong inversion.
     - ``make levels`` lists Vds - Vdsat for every device at ss_cold and
       ff_hot. Shown on the first front end: every device saturated, with
       Xin 36 mV and the fbamp tails 17 mV short of the 100 mV margin at
       ss_cold and Xcas 47 mV short at ff_hot. Not run on the current
       front end.
   * - DR3
     - serious
     - A plain NMOS shunt spreads about 3:1 over corners, wider than the
       window of R_sh parallel R_L, so no code holds both ss_hot and
       ff_cold.
     - Each leg is rppd in series with a wide NMOS of at most a tenth of the
       leg, qw picks the legs, and T_d is the least delay with a 3:1 window.
     - ``make detector`` sweeps the shunt at T_d of 3, 4 and 8 ns at ff_cold
       and ss_hot. Shown: a window of 99 to 466 Ohm at 4 ns at both corners,
       and qw = 1 at 194 Ohm (ff_cold) and 239 Ohm (ss_hot), inside it.
   * - DR4
     - serious
     - The plan's rebias tail was a unit slip (Lk/R_L is 40 ps) and forced a
       dead time of 41 to 66 ns.
     - The rule was dropped. Blanking equals T_d and covers the pad ring,
       and the dead time stays under 15 ns.
     - ``make detector`` prints the pad voltage, wire current and high-pass
       output through one quench cycle, and ``train20`` runs at 20 MHz.
       Shown: a dead time of 10.3 to 15.3 ns over the five corners in
       ``quench`` (15.3 ns at ss_cold, over the 15 ns budget).
   * - DR5
     - fatal
     - A photon between hold falling and arm rising latches the wire with
       the count path dead, and the AC-coupled amplifier never sees it.
     - The sequencer raises arm one cycle before it drops hold.
     - ``seq`` checks the order of arm and hold on every cycle, and
       ``make wake-steps`` steps one photon through the wake window at
       ss_hot and ff_cold. Shown: ``seq`` passes with no failure. With
       the photon at 20 to 820 ns in steps of 100 ns, the wire is back at
       14.73 uA (ss_hot) and 15.06 uA (ff_cold) by 880 ns in every step,
       and a photon there is counted 3.7 and 3.3 ns later (``make
       wake-steps``, schematic, commit 34a06ba).
   * - DR6
     - serious
     - From power-down the load loop needs 0.5 to 1.3 us to settle, so the
       channel counts at arm and fails the dark row.
     - vload and aout are preset while the biases settle, and the free loop
       settles before arm.
     - ``startup`` starts aout and vload at each of the four rail pairs, and
       ``dark`` and ``wake`` run at every corner. Shown: settling in 510 to
       972 ns over the five corners, so the start-up row is open, and two of
       six dark samples count at ss_hot.
   * - DR7
     - fatal
     - In sleep the reference diode takes the whole 1 uA, and a running
       clock costs 2 to 3 uA, so the idle current is about 4 uA.
     - A switch opens the reference line, the clock is gated at the input
       by en, and every flop is held in reset while idle.
     - ``sleep`` reads the vdd and reference currents after power-down,
       with the sequencer as the flow's kit cells. Shown: 0.18 to 0.72 uA at
       four corners and 1.17 uA at ff_hot, after the flow's decap fill
       (4.3 uA at ff_hot) was replaced by plain filler.
   * - DR8
     - serious
     - With gm = 80 uS and 40 fF on aout the amplifier's band is 10 MHz and
       the jitter is 46 to 57 ps.
     - gm of at least 200 uS, Cc about 1 pF and Rb about 5 kOhm, with the
       coupling capacitance counted at det.
     - ``jitter`` prints each noise source's share. Shown: 30.7 to 36.6 ps
       at tt, ss_hot, ff_cold and ff_hot, with the gate-bias chain under 1 %
       of the noise after a 50 kHz filter on the gate bias. ss_cold has no
       valid operating point and stays open.
   * - R2-1
     - serious
     - With the preset held until arm, a 7 mV mismatch between the amplifier
       and its replica moves aout by about 200 mV when the loop is released
       armed, and a count fires in the dark.
     - preset has its own signal and ends after 300 ns. hold stays high for
       300 ns of free settling, and arm rises only then.
     - ``startup`` times settling from the end of the preset, and ``seq``
       checks that preset and arm never overlap. The open-loop replica was
       replaced by a closed-loop preset. Shown: a dip of 11 mV at release at
       tt and 36 to 277 mV at the other corners, so the case stays open.
   * - R2-2
     - serious
     - The wide shunt switch couples about 5 fC into det as it opens, and
       the ring in Lk drives the wire above its switching current with no
       photon.
     - A budget of 1 fC at det, met by a slow gate release with a
       complementary dummy switch on each leg.
     - ``make detector`` measures the charge into det at release and the
       peak wire current with the transistor shunt. Shown: -0.72 fC at
       ff_cold, -0.08 fC at tt and +0.51 fC at ss_hot, with 3.1 to 3.3 uA
       of headroom left to the switching current.
   * - RV1
     - fatal
     - At ss_cold from power-down gbias comes up 200 ns late and an own-well
       fbamp pair on 0.125 uA tails leaves aout at 0.15 V until 1.2 us, so
       the channel counts on its own.
     - One degenerated fbamp in the vdd well, a copy of the gain stage that
       holds vload at its balance while replica is high, a booster and a
       bypassed gate network, and vload held at vss in sleep.
     - ``startup`` from four rail pairs and ``train`` at every corner.
       Shown: 0 events in ``train`` at all five corners (schematic, 86111f7);
       ``startup`` 366 to 974 ns, so the start-up row stays open.
   * - RV2
     - serious
     - A separate preset amplifier hands its own offset over at release and
       moves aout by 36 to 277 mV.
     - No second amplifier. The fast gear shorts the middle of the
       degeneration, which carries no current at balance.
     - ``startup`` prints the dip after release. Shown: the gear change
       itself moves aout by under 10 mV at tt, but the replica's release
       leaves dips of 45 to 200 mV, which the slow gear removes.
   * - RV3
     - serious
     - The jitter figure took a typed-in 0.3 mV for the comparator.
     - The comparator's own input-referred noise at its trip point.
     - ``jitter`` prints each share. Shown: the comparator carries 9 to
       16 % of the noise, and with the load filter of design notes
       section 2.7 the jitter is 23.5 to 35.5 ps over the five corners
       (schematic, commit ae3f59b).
   * - RV4
     - serious
     - The sequencer's 14 flops, 14 hold-fix cells and 10 buffers leak
       0.9 uA at ff_hot in sleep.
     - Hold uncertainty for hold checks only, no clock tree for one AND
       gate, unbuffered ports and ten flops.
     - ``sleep`` with the flow's cells. Shown: 32 cells, 0.31 uA of them at
       ff_hot, 0.16 to 0.75 uA in all at the five corners.
   * - RV5
     - minor
     - A 769-line Verilog parser turned the routed netlist into SPICE.
     - OpenROAD's write_cdl with the kit's CDL.
     - ``sleep`` reads the cells deck that ``flow/cells.tcl`` writes; the
       parser and its tests are gone.
   * - RV6
     - serious
     - ff_cold counted 5 photons of 12 twice, and T_d grew to 7.5 ns.
     - Converged runs and T_d chosen again.
     - ``quench`` and ``train``. Shown: no repeat at any corner with T_d of
       6.0 ns at tt; at 4.1 ns the pad's ring after release repeats three
       photons at ff_cold. The dead time is 17.2 ns at ss_cold, over the
       plan's 15 ns.
   * - RV7
     - serious
     - The bias mean falls 0.5 uA at ss corners.
     - Cascoded nb units at the diode's Vds and a cascoded DAC diode.
     - ``bias`` with 20 samples. Shown: 14.21 to 15.83 uA at three sigma
       over the five corners.
   * - RV8
     - serious
     - ``loop`` and ``jitter`` find no operating point at ss_cold.
     - An inductor pins the detector model's hotspot state at DC, with a
       .nodeset at the settled levels.
     - ``loop`` and ``jitter`` print the wire's DC level. Shown: det within
       1e-13 mV of 0 V and margins at all five corners.
   * - RV9
     - fatal
     - A fast gear alone cannot slew vload from a rail before arm.
     - The copy of the gain stage sets vload first.
     - ``startup``. Shown: vload within 1 to 25 mV of its balance at the end
       of replica without mismatch; under mismatch at ss up to 70 mV.
   * - RV10
     - serious
     - A 10 MHz fast gear sits past aout's pole.
     - Fast gear 2.4 times the slow one.
     - ``loop`` in both gears. Shown: 3.3 to 7.4 MHz with 46.7 to 77.7 deg.
   * - RV11
     - serious
     - Noise read at the comparator's output at the armed point reads low.
     - aout's noise plus the comparator's at its trip point.
     - ``jitter``, as in RV3.
   * - RV12
     - serious
     - The kit's clock-gating cell leaks 0.7 uA from a gated clock.
     - The AND gate stays; en resets every flop.
     - ``seq`` wakes at 20 clock phases. Shown: 0 failures.
   * - RV13
     - serious
     - Boosted fbamp tails lose their headroom at ss_cold.
     - Tails are not boosted; the gear shorts degeneration.
     - ``make levels`` at ss_cold and ff_hot in both gears. Shown: the fbamp
       tails keep 5 mV of Vds above Vdsat at ss_cold (margin -95 mV against
       the 100 mV guard), and vload sits 21 mV inside the fbamp's output
       range at ff_hot (schematic, commit 63211ce).
   * - RV14
     - serious
     - Whole-channel decks at a 1 ns step undersample the pad's ring and
       count the wire's false re-nucleation.
     - A 0.25 ns maximum step.
     - ``train`` at ff_cold with 0.25 ns and 0.125 ns: 12 counts, 0 events
       and a mean latency of 5.20 and 5.19 ns (commit c470429). A 0.5 ns
       step stops at ff_cold with a time step too small at 1.37 us. trtol
       kept at 7 beside the sequencer's bridges held the pair at ff_cold
       but repeated photons at ss_cold, so it was not kept.
   * - DS1
     - serious
     - No limit on the iref line's capacitance, and active power said to
       include the sequencer's clock.
     - The pin table limits the line to 50 fF, and the power figure is
       stated without the clock.
     - None, documents only.
   * - CH1
     - serious
     - Comparator hysteresis held fire high longer, widening the photon
       spacings that latch the wire.
     - Unit removed; trap runs the crossing.
     - ``pair``: latching spans 2.0 against 3.0 ns at tt; rows at 11.25 and
       12.5 ns met (commit d98ea9b).
