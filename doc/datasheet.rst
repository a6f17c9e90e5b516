turret-track datasheet
======================

turret-track is a fully differential flip-around track-and-hold for the monitor ADC of an
optical-link receiver, on IHP SG13G2 low-voltage devices at 1.2 V. It samples at 25 MS/s with a
0.5 V peak-to-peak differential full scale, and it is powered down between bursts. Sampling is
bottom-plate with an advanced clock phase, so the instant at which the sample is taken and the
charge left behind by the switches do not depend on the signal. Only a constant offset remains.

Operation
---------

While clk is high the circuit tracks. The input switches connect the input plates of the two 1 pF
sampling capacitors to inp and inn, the bottom-plate switches hold the top plates (the summing
nodes sp and sn) at vsum, and the outputs are shorted together at the output common mode Vocm.
When clk falls, phi1a opens the bottom-plate switches first. From that instant the charge on each
capacitor is fixed, whatever the input switches do while they open. The flip switches then connect
the input plates to the outputs, and the OTA drives the outputs until the summing nodes are back at
vsum, which puts the sampled differential input on the outputs. The sample is read at the end of
hold, just before the next rising edge of clk.

A high level on pd powers the block down. The bias generator, the OTA and the clock generator are
switched off, and every switch is open. The clock may be stopped. After pd falls, the bias restarts
at once, without waiting for a clock. Until the fourth rising edge of clk after the release, vocm
and vsum are held by a restart divider of a sixteenth of the main one's resistance, so the OTA's
common-mode current during the preset cannot pull them away. Two flip-flops on clk synchronise the
release. The common-mode feedback is preset to its references until the third rising edge, where
the clock generator begins its first track phase, and the falling edge that follows raises
sample_valid.

pd is the sequencer's only reset, so it must be high while vdd ramps up, or be raised once before
the block is first used. With pd held low from power-up the registers start in an unknown state.
If armed and steady come up high, the preset is skipped and sample_valid rises at the first
falling edge of clk while the bias is still starting, so a consumer accepts unsettled samples.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.14 V to 1.26 V
     - single supply
   * - inp, inn
     - analog input
     - common mode 0.5 V +- 0.05 V, 0.5 V peak-to-peak differential
     - driven through 50 ohm
   * - outp, outn
     - analog output
     - common mode 0.5 V
     - 0.5 pF load each
   * - clk
     - digital input
     - 25 MHz, 50 % duty, high is track
     - may be stopped in power-down
   * - pd
     - digital input
     - high is power-down
     - asynchronous, high while vdd ramps up
   * - iref
     - analog input
     - 10 uA into the pin
     - stays on in power-down, not counted in the power-down current
   * - sample_valid
     - digital output
     - high once samples are settled
     - low in power-down

Timing
------

A consumer latches outp, outn and sample_valid together on the rising edge of clk, which ends a
hold. The held sample is read 0.2 ns before that edge in every bench.

.. list-table::
   :header-rows: 1

   * - Rising edge after the release of pd
     - sample_valid at the edge
     - Held output at the edge
   * - 1 and 2
     - low
     - about 0 V differential, the synchroniser is filling
   * - 3
     - low, raised at the falling edge that follows
     - about 0 V differential, the preset ends and the first track phase begins
   * - 4 and later
     - high
     - every hold settled within 1 mV

sample_valid falls asynchronously as soon as pd rises. Released at any phase of clk, the block
delivers the first sample that a consumer accepts within 160 ns of the release (consumer_wake,
159.95 ns at every corner of the last CI run, extracted OTA and CMFB), and no unsettled sample is
flagged. sample_valid changes on the falling edge of clk, in the middle of the hold, so it is
stable for half a period on either side of the edge where a consumer latches it. A release inside the synchroniser's recovery window
either catches the edge that follows or not, and the count starts from the first edge caught.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - sampler
     - NMOS input switches (20/0.13 um), each with its own input-tracking bootstrap, NMOS
       bottom-plate switches to vsum (10/0.13 um), NMOS flip switches (16/0.13 um, boosted gate),
       output reset switch, and two sampling capacitors of 16 cap_cmim units of 62.5 fF each
   * - ota
     - PMOS-input fully differential folded cascode with gain-boosted NMOS cascodes, common-mode
       control on part of the NMOS sinks
   * - cmfb
     - switched-capacitor common-mode feedback with 100 fF sensing and 50 fF refresh capacitors
       per side, preset while cm_init is high
   * - bias
     - cascode biases from iref, Vocm and vsum, a common-mode reference from a replica of half an
       OTA side, power-down clamps, charge kept for a fast restart and a restart divider on vocm
       and vsum until the fourth edge
   * - clkgen
     - non-overlapping phase generator with the advanced phase phi1a, the late track phase phi1b
       for the input bootstraps, and a bootstrapped booster for phi2b
   * - sequencer
     - SystemVerilog wake-up logic, mapped to sg13g2_stdcell and simulated as the kit's
       transistor netlists

The common-mode reference vcmref comes from a replica of half of one OTA side in the bias cell:
a branch source and PMOS cascode, half a tail side feeding half an input device whose gate is at
vsum, a sink and a cm sink in the OTA's own 15 um fingers, and an NMOS cascode boosted against a
copy of the OTA's fold reference. The cm sink's gate is tied to the replica's output node, so
vcmref settles at the gate level where the half side balances, which is the level that the OTA's
cm sinks need at that corner. The CMFB presets vcmfb to vcmref until the third edge and refreshes
from it, so the switched-capacitor loop is left with mismatch only. In an operating-point run
outside signoff of the bias schematic with the merged extracted OTA, its inputs at vsum and its
outputs held at vocm, vcmref lies within 0.34 mV of the vcmfb at which the OTA carries no
common-mode current, at the four corners and the four crossings (run at 59cdae3). The replica
draws 150 uA, and the vbp and vbn diodes carry 200 uA and 100 uA, so that the bias has settled
when the preset ends. In power-down the replica's gates sit at their rails and vcmref is clamped
to vss.

The replica has two loops of its own: its booster loop, and the loop from vcmref through the cm
sink to the fold node and back through the cascode. The replica's cascode is half the OTA's and
drains into vcmref, which also drives the fold node through the cm sink. Its booster therefore
has the tail and mirror of an OTA booster but a 10/1 pair in place of the 40/1 one, with less gm
and a lighter gate on the fold node. The stability bench cuts both loops at their gates, and the
results give their margins. Until the bias cell is drawn, the replica's inner nodes carry wire
estimates taken from the extracted wiring of the same OTA nodes, 6 fF to 40 fF.

Changes from the published circuit
----------------------------------

The circuit follows the fully differential bottom-plate track-and-hold of Johns and Martin,
Sample-and-Holds, slides 8 to 12. That circuit assumes switches that conduct at every signal
level. A 1.2 V process with one threshold per device type does not give that: an NMOS switch of
10/0.13 um with its gate at VDD has 157 ohm at 0.3 V but 6.8 kohm at 0.6 V at ss, 1.14 V and
-40 C, and a transmission gate has a dead zone near mid-supply. Each switch is therefore placed
on a node whose voltage suits it.

* The input switches carry the signal at 0.5 V +- 0.125 V. Each has its own bootstrap, which
  holds its gate at about Vin + VDD in track, so the switch's resistance does not follow the
  input. In hold a 0.5 pF capacitor is recharged to VDD while the gate is pulled down through a
  stacked pair, so no device sees more than 1.5 V and no junction is forward-biased by
  more than 0.3 V. A fixed boosted gate left the SFDR at 68.6 dB at ss_cold in an earlier CI run
  on the schematics.
* The flip switches carry the output and have their gates boosted by a bootstrapped booster on
  phi2b, stacked so that no device sees more than 1.5 V. At the end of a hold phi2b stands
  0.23 V above VDD at ff_hot to 0.39 V above it at ss_cold (stability bench, CI run).
* The summing nodes are not reset to ground but to vsum = 0.2 V. At the flip they are kicked
  down by about 0.68 (Vin - Vocm), which stays above 0 V, so the off bottom-plate switches never
  conduct in hold.
* The input common mode equals the output common mode, so the summing nodes return to vsum in
  hold with no common-mode step, and the PMOS input pair of the OTA keeps its headroom.
* The published circuit is clocked freely. Here a sequencer releases the bias, presets the
  common-mode feedback and flags the first settled sample after power-down.

Results
-------

The table lists each row of the specification and of the project with its figure from the CI run
at 0a4db9b, `.ci/run` in a clean clone, which took 2432 s on 8 cores and ran `signoff run` on the
three configurations in signoff/. In the view "extracted OTA and CMFB" the whole circuit is
simulated with those two blocks extracted from their layouts (the OTA's fingers merged, see
layout) and the sampler, bias, clock generator and mapped sequencer from their schematics with
estimated routes. The commits after 0a4db9b change the documents, the pending list and a line
of .ci/run that prints its CPU time. The spectrum and wake plots come from the same run, and the
other plots from the crossing runs at 2206ce3, by the commands of `make plots`.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - View
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - held-sample error, fs/16 full-scale sine (function)
     - at most 5 mV
     - extracted OTA and CMFB
     - 0.52
     - 0.65
     - 0.71
     - 0.45
   * - hold settling after a full-scale step (settle)
     - at most 0.5 mV
     - extracted OTA and CMFB
     - 0.0003
     - 0.036
     - 0.0038
     - 0.0027
   * - SFDR at 11.33 MHz (sfdr)
     - at least 58 dB
     - extracted OTA and CMFB
     - 97.5
     - 86.2
     - 105.0
     - 97.3
   * - pedestal spread, -FS to +FS (pedestal)
     - at most 1 mV
     - extracted OTA and CMFB
     - 0.26
     - 0.28
     - 0.32
     - 0.33
   * - release to the end of the first settled hold, worst of the four release phases (wake
       benches)
     - at most 240 ns
     - extracted OTA and CMFB
     - 159.95
     - 159.95
     - 159.95
     - 159.95
   * - release to the first sample a consumer accepts, worst of the four phases (wake benches)
     - at most 240 ns
     - extracted OTA and CMFB
     - 159.95
     - 159.95
     - 159.95
     - 159.95
   * - unsettled samples flagged valid, four phases (wake benches)
     - 0
     - extracted OTA and CMFB
     - 0
     - 0
     - 0
     - 0
   * - power-down current (power_down)
     - at most 5 uA
     - extracted OTA and CMFB
     -
     -
     -
     - 0.83
   * - active current (active)
     - at most 1.6 mA
     - extracted OTA and CMFB
     - 1.17
     -
     -
     -
   * - hold-mode noise at 85 C, estimate (noise)
     - at most 300 uV
     - extracted OTA and CMFB
     - 234
     - 226
     - 226
     - 245
   * - differential phase margin (stability)
     - at least 60 deg
     - extracted OTA and CMFB
     - 67.5
     - 66.1
     - 68.9
     - 67.6
   * - common-mode phase margin (stability)
     - at least 45 deg
     - extracted OTA and CMFB
     - 83.0
     - 81.1
     - 82.7
     - 83.5
   * - gain-boost loop phase margin (stability)
     - at least 45 deg
     - extracted OTA and CMFB
     - 52.8
     - 50.6
     - 55.9
     - 55.4
   * - gain-boost loop phase margin of the common-mode replica (stability)
     - at least 45 deg
     - extracted OTA and CMFB
     - 60.9
     - 57.2
     - 63.5
     - 76.2
   * - vcmref loop phase margin of the common-mode replica (stability)
     - at least 45 deg
     - extracted OTA and CMFB
     - 82.2
     - 88.1
     - 85.0
     - 82.3
   * - start-up of bias, vocm, vsum, vcmfb and output common mode to 1 % (startup)
     - at most 100 ns
     - extracted OTA and CMFB
     - 40.05
     - 100.05, missed
     - 40.05
     - 40.05
   * - largest boosted-device voltage over the wake-up, four phases (wake benches)
     - at most 1.5 V
     - extracted OTA and CMFB
     - 1.252
     - 1.452
     - 1.246
     - 1.286
   * - largest boosted-device voltage in operation (function)
     - at most 1.5 V
     - extracted OTA and CMFB
     - 1.246
     - 1.452
     - 1.241
     - 1.286
   * - largest junction forward bias in the phi2b booster and the input bootstraps over the
       wake-up, four phases (wake benches)
     - at most 0.3 V
     - extracted OTA and CMFB
     - 0.209
     - 0.239
     - 0.194
     - 0.220
   * - largest junction forward bias in the phi2b booster and the input bootstraps in operation
       (function)
     - at most 0.3 V
     - extracted OTA and CMFB
     - 0.209
     - 0.238
     - 0.195
     - 0.220
   * - bottom-plate advance (pedestal)
     - at least 0.3 ns
     - extracted OTA and CMFB
     - 0.48
     - 0.58
     - 0.69
     - 0.43
   * - open-loop gain of the OTA over the output swing, at the settled common mode and +-45 mV
       (ota_gain)
     - at least 66 dB
     - extracted OTA, schematic bias
     - 70.33
     - 71.79
     - 66.88
     - 67.90
   * - CMFB common-mode settling (cmfb_settle)
     - at most 1 mV
     - extracted OTA and CMFB
     - 0.010
     - 0.184
     - 0.188
     - 0.028
   * - model SFDR less transistor SFDR, magnitude (model)
     - at most 3 dB
     - model against extracted OTA and CMFB
     - 1.80
     -
     -
     -
   * - failed checks of the sequencer's testbench (logic)
     - 0
     - model with the sequencer's RTL, Icarus
     - 0
     -
     -
     -
   * - unknown outputs after reset (logic)
     - 0
     - RTL and mapped netlist, Icarus
     - 0
     -
     -
     -
   * - worst setup slack at the slow and fast corners, 5 % derate (flow)
     - at least 0 ns
     - routed sequencer, extracted parasitics
     - 0.514
     -
     -
     -
   * - worst hold slack at the slow and fast corners, 5 % derate (flow)
     - at least 0 ns
     - routed sequencer, extracted parasitics
     - 0.124
     -
     -
     -
   * - violations after detailed routing (flow)
     - 0
     - routed sequencer
     - 0
     -
     -
     -


Under mismatch the SFDR of five fixed seeds at tt lies between 99.7 dB and 104.7 dB and the
pedestal spread between 0.252 mV and 0.260 mV. The untrimmed offset of 20 fixed seeds at tt has a
mean of 0.085 mV and a standard deviation of 1.054 mV (samples from -1.51 mV to 1.99 mV), so
3 sigma about the mean reaches 3.25 mV, within the 4 mV stretch goal. A block deck of the OTA with
200 seeds, run outside CI on the OTA as first drawn, gave 3.7 to 4.0 mV, so 20 seeds do not settle
the margin. Seven of eight fixed seeds of the stability bench at ss_cold give the common-mode
replica's booster loop 56.3 to 59.0 degrees and its vcmref loop 87.8 to 88.3 degrees (a
`signoff sim` run at 59cdae3, outside CI). The eighth gave no figure, because the plain hold-loop
deck found no operating point in the track state. The noise figure is an estimate, because
ngspice has no periodic noise analysis: it is the output noise of the hold configuration from
.noise plus the sampled term 2kT/(beta Cs) for both sides. The SFDR is 86.2 dB at ss_cold and
97.5 dB at tt, against 86.6 dB and 96.9 dB in the CI run at 88fb9af, before the common-mode
replica's booster pair and inner wire loads changed. The start-up row is missed at ss_cold by one
20 ns read, for the reason given under known limitations.

.. image:: plots/sfdr_spectrum.png

.. image:: plots/wake.png

Pedestal of a plain switch
--------------------------

The reference bench samples a DC input onto 1 pF through a plain 10/0.13 um NMOS switch with its
gate at VDD and compares the step with the channel-charge formula dV' = -Cox W L (VDD - Vtn -
Vin)/(2 Chld), using the kit's oxide and the threshold measured at each input, and with the
overlap feedthrough -Cov W (Vin + Vtn)/(Chld + Cov W), the gate's swing below Vin + Vtn after the
channel has gone, using the kit's overlap length and oxide (Cov is 0.45 fF/um).
The figures come from one `signoff sim` run of the reference bench at tt (kit devices, no layout).

.. list-table::
   :header-rows: 1

   * - Input
     - Pedestal
     - Channel charge, formula
     - Overlap feedthrough
     - Sum of both terms
   * - 0.3 V
     - -8.87 mV
     - -4.57 mV
     - -3.36 mV
     - -7.93 mV
   * - 0.4 V
     - -8.40 mV
     - -3.47 mV
     - -3.85 mV
     - -7.32 mV
   * - 0.5 V
     - -7.92 mV
     - -2.37 mV
     - -4.35 mV
     - -6.72 mV
   * - 0.6 V
     - -7.49 mV
     - -1.28 mV
     - -4.84 mV
     - -6.12 mV
   * - 0.7 V
     - -7.18 mV
     - -0.18 mV
     - -5.33 mV
     - -5.51 mV

The channel-charge term falls with the input as the switch's overdrive does, while the overlap
term grows with the gate swing that follows the channel's turn-off. Together they leave 0.9 mV
to 1.7 mV of the measured step unexplained. The track-and-hold itself does not see either term
as a signal-dependent error, because bottom-plate sampling fixes the charge before the input
switch opens.

.. image:: plots/pedestal_reference.png

Crossings of the ranges
-----------------------

The sign-off corners pair slow devices with low supply and fast devices with high supply. `make
crossings` runs each block's shortest bench at the crossings below, outside CI, with the extracted
OTA and CMFB, and the sfdr and pedestal benches at ss_cold and ff_hot with the input common mode at
the edges of its window, and sfdr at the slow and cold crossing with the common mode at 0.55 V.
The stability and startup rows come from those benches' crossing runs at 59cdae3, the circuit of
the CI run named under results. The other rows come from one run of `make -k -j4 crossings` at
2206ce3, before the common-mode replica's booster pair and inner wire loads changed, and were not
run again. Passives are fast (bcs) at every crossing. The start-up runs that miss the row end the
make with an error, so the summary file of the target was not written and the figures were read
from the runs' logs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 85 C
     - ff, 1.26 V, -40 C
     - ss, 1.14 V, 85 C
   * - phase margin (stability)
     - at least 60 deg
     - 65.7
     - 68.0
     - 65.6
     - 68.4
   * - common-mode phase margin (stability)
     - at least 45 deg
     - 81.8
     - 83.4
     - 83.2
     - 83.1
   * - booster loop phase margin (stability)
     - at least 45 deg
     - 51.4
     - 56.8
     - 49.3
     - 58.3
   * - replica gain-boost loop phase margin (stability)
     - at least 45 deg
     - 56.7
     - 75.9
     - 58.2
     - 63.6
   * - replica vcmref loop phase margin (stability)
     - at least 45 deg
     - 85.4
     - 82.6
     - 79.5
     - 82.8
   * - noise at 85 C (noise)
     - at most 300 uV
     - 244
     - 246
     - 245
     - 244
   * - start-up (startup)
     - at most 100 ns
     - 120, missed
     - 40
     - 40
     - 120, missed
   * - pedestal spread (pedestal)
     - at most 1 mV
     - 0.27
     - 0.39
     - 0.22
     - 0.41
   * - bottom-plate advance (pedestal)
     - at least 0.3 ns
     - 0.57
     - 0.49
     - 0.34
     - 0.68
   * - power-down current, clock stopped (power_down)
     - at most 5 uA
     - 0.001
     - 0.76
     - 0.020
     - 0.034
   * - largest held-sample error (function)
     - at most 5 mV
     - 0.57
     - 0.53
     - 0.40
     - 0.63
   * - largest boosted-device voltage (function)
     - at most 1.5 V
     - 1.452
     - 1.165
     - 1.294
     - 1.222
   * - largest junction forward bias in the phi2b booster and the input bootstraps (function)
     - at most 0.3 V
     - 0.277
     - 0.206
     - 0.220
     - 0.211

The noise bench runs at 85 C by the specification, so its figures at the cold crossings are
those of the same process and supply at 85 C.

.. list-table::
   :header-rows: 1

   * - Input common mode
     - SFDR at ss_cold
     - SFDR at ff_hot
     - pedestal spread at ss_cold
     - pedestal spread at ff_hot
   * - 0.45 V
     - 88.3 dB
     - 98.2 dB
     - 0.27 mV
     - 0.33 mV
   * - 0.55 V
     - 85.6 dB
     - 100.1 dB
     - 0.29 mV
     - 0.34 mV

The figures at 0.50 V are the sfdr and pedestal rows of the CI run under results. At ss_cold_bcs
with the input common mode at 0.55 V the SFDR is 89.2 dB.

.. image:: plots/sfdr_common_mode.png

The same target also runs the sfdr bench at tt and ss_cold with 5, 13 and 21 cycles in the 64
samples. At ss_cold the SFDR hardly depends on the input frequency, so the distortion there is
static. At tt it falls with frequency, and the tracking of the input switches sets it, but every
figure at tt lies within a few decibels of the simulator's own floor at the corner's tolerance
(see the model's agreement).

.. list-table::
   :header-rows: 1

   * - Input frequency
     - SFDR at tt
     - SFDR at ss_cold
   * - 1.95 MHz (5 cycles)
     - 116.2 dB
     - 86.3 dB
   * - 5.08 MHz (13 cycles)
     - 107.1 dB
     - 86.0 dB
   * - 8.20 MHz (21 cycles)
     - 105.6 dB
     - 87.0 dB

The 29-cycle figures (11.33 MHz) are the sfdr row of the CI run under results.

.. image:: plots/sfdr_frequency.png

Layout
------

The OTA and the CMFB are drawn by layout/ota.tcl and layout/cmfb.tcl, which place the kit's
Magic device generators and draw every wire. `make layout` builds the GDS, and every sign-off run
checks it with the kit's KLayout DRC and netgen LVS, extracts its capacitance and simulates the
top level with the extracted OTA and CMFB. The other blocks are simulated from their schematics.

Magic writes the extracted OTA with one device for each of its 185 fingers and dummies, and the
whole-circuit benches spend most of their time evaluating transistors. `make layout` therefore
also writes build/merged/ota.spice from `signoff extract`: scripts/merge_fingers.tcl turns the
fingers that are equal in every parameter into one instance of the kit's device with m set to
their count, and drops the dummies whose terminals are all on one supply. The kit passes m to the
model's multiplier, so the 45 instances are the same circuit, with every extracted capacitor
kept. signoff/turret_track.toml simulates this netlist (its extracted key). The stability bench
at ss_cold gave the same figures to five digits with it and with Magic's netlist, and the
function bench at tt 0.51736 mV against 0.51678 mV in 84 s instead of 109 s of CPU (single runs
at c296723). Summing the fingers into the schematic's devices with ng instead was tried and gave
a different circuit (design failures). Under mismatch the kit scales an instance's draw by
1/sqrt(m w l), so a merged instance draws as the mean of its fingers would, and the seeded
figures differ from a per-finger run only by the draws themselves. The OTA and CMFB
configurations keep Magic's netlist.

.. list-table::
   :header-rows: 1

   * - Cell
     - Matching
   * - ota
     - input pair as a 2-D common centroid, ABBA over BAAB, with a dummy finger at each end of
       each row; sources, PMOS cascodes and NMOS cascodes in ABBA rows; sinks and common-mode
       sinks in one row ABCDDCBA, so that every matched pair shares its centroid; one booster
       per side, mirrored; substrate and well ties within 20 um of every active area
   * - cmfb
     - sensing and refresh capacitors mirrored about the centre line, both vcmfb switches next
       to it

The extracted wiring differs from the estimates that the schematics carried before the cells were
drawn. The capacitances come from `signoff run` on signoff/ota.toml and signoff/cmfb.toml,
single runs outside CI made before the OTA's input pair was widened for offset, and the effects
from the last CI run.

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate
     - Extracted
     - Effect
   * - OTA inputs (summing nodes)
     - 10 fF
     - 8.4 fF
     - none
   * - OTA fold nodes
     - 20 fF
     - 62.6 fF and 61.0 fF
     - lowest open-loop gain over the output swing 66.88 dB, at ss_hot, against 66 dB
       (ota_gain)
   * - OTA outputs
     - 15 fF
     - 75.8 fF and 77.4 fF
     - hidden by the 0.5 pF load and the feedback capacitance
   * - CMFB vcmfb
     - 5 fF
     - 10 fF
     - CMFB settling within 0.19 mV at every corner against 1 mV (cmfb_settle)
   * - CMFB refresh capacitor bottom plates
     - 1 fF
     - 7.3 fF to 9.1 fF
     - included in cmfb_settle

The layout test (tests/layout_ota.test) reads the placed units from the OTA's layout and checks
that each matched pair (Minp and Minn, Msrcp and Msrcn, Mpcp and Mpcn, Mncp and Mncn, Mskp and
Mskn, Mcmp and Mcmn) shares its centroid within 10 nm. The booster and reference rows are
mirrored about the centre line, not common-centroid: a booster's offset moves only its fold node,
whose voltage sets the sinks' drain voltage and not their current.

Floorplan and routes
~~~~~~~~~~~~~~~~~~~~

Until the whole block is drawn, the nets between the blocks carry estimated route capacitors
(spice/routes.spice, and four more in spice/turret_track.spice for the sequencer's lines), sized
from this floorplan. The OTA and CMFB sizes are the drawn ones and the sequencer's is the flow's
die. The sampler, bias and clock generator sizes are estimates from their device areas.

::

   +------------------+  +-------------+
   |     sampler      |  |             |
   |    90 x 80 um    |  |     ota     |
   +---------+--------+  |   48.6 x    |
   | clkgen  |  bias  |  |   215.3 um  |
   | 40 x 40 | 60 x 60|  |             |
   +---------+--------+  |             |
   |    sequencer     |  |             |
   |    96 x 96 um    |  +-------------+
   |                  |  |    cmfb     |
   +------------------+  | 51.3 x 22.8 |
                         +-------------+

Each route is taken as Metal3 (Metal2 for the sequencer's lines) at minimum width with one
neighbour at minimum space, 0.1 fF/um from the kit's extraction rules (12 aF/um2 of area,
31 aF/um of fringe per edge and 38 aF/um to the neighbour). The bias lines and vcmref (30 fF
each), the phases and the summing nodes already carry route estimates in their own cells.

.. list-table::
   :header-rows: 1

   * - Net
     - Route
     - Length
     - Capacitance
   * - outp, outn
     - OTA outputs to the sampler's flip and reset switches and down to the CMFB
     - 150 um
     - 15 fF each
   * - vcmfb
     - CMFB to the OTA's common-mode sinks
     - 40 um
     - 4 fF
   * - vocm, vsum
     - bias cell to the CMFB and to the sampler
     - 80 um
     - 8 fF each
   * - cm_init
     - sequencer to the CMFB
     - 100 um
     - 10 fF
   * - run
     - sequencer to the clock generator
     - 40 um
     - 4 fF
   * - bias_pd, restart_n
     - sequencer to the bias cell
     - 60 um
     - 6 fF each

The stability, noise and cmfb_settle decks, which build the hold loop from the blocks, include
the same routes.

.. image:: plots/ota_layout.png

.. image:: plots/cmfb_layout.png

Model
-----

model/turret_track.sv is a real-number model of the track-and-hold for the chip's simulations.
It runs in Icarus 13, has the ports of turret_track with real values on the analog ones, and
contains the sequencer's own RTL, so its flag and wake-up follow the product's logic. Its
parameters come from one include file, by default the generated typical view
model/turret_track_tt.svh, which `make model-view` builds from block runs at tt and every sign-off
run rebuilds and compares.

The model advances in steps of 10 ps. In track, from the rising edge of clk plus the track delay,
the outputs are shorted (0 V differential) and each input plate v follows its input u with

  dv/dt = (u - v) / tau(u),  tau(u) = tau0 + tau1 (u - Vcm) + tau2 (u - Vcm)^2,

with separate coefficients for a rising and a falling plate. At the falling edge plus the sample
delay the difference of the plates, vs, is frozen, and the hold target is

  vh = offset + gain vs + k2 vs^2 + k3 vs^3 (+ a normal draw of the hold noise),

which the differential output approaches from the hold delay on with time constant tau_s,
limited to the slew rate. Before the bias restart time has passed since pd fell, the output is
held at 0 V differential. The clock generator's enables are modelled as in the circuit, so the
first track phase starts at the third edge after the release. The output common mode settles
to its fraction of vdd with tau_s. The noise draw is seeded from the name "held sample noise".
The typical view below is the one committed at 59cdae3, built by `make model-view` on the
schematic bias and the extracted OTA and CMFB.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical view
     - Block run
   * - gain, offset
     - 0.999494, -0.003 uV
     - benches/model/transfer.sp, whole circuit, DC inputs at -FS, 0, +FS/2 and +FS
   * - k2, k3
     - 5.00e-8 /V, -1.028e-4 /V^2
     - benches/model/transfer.sp
   * - tau0, tau1, tau2, rising plate
     - 97.4 ps, 15.4 ps/V, 4.3 ps/V^2
     - benches/model/track.sp, the sampler with its plates' lag behind a ramp at 0.375 V,
       0.5 V and 0.625 V
   * - tau0, tau1, tau2, falling plate
     - 98.4 ps, 16.7 ps/V, 3.6 ps/V^2
     - benches/model/track.sp
   * - hold time constant tau_s, slew rate
     - 1.527 ns, 0.499 V/ns
     - benches/model/transfer.sp, the +FS hold
   * - hold noise
     - 215 uV rms
     - benches/noise.sp at 27 C, an estimate from .noise and kT/(beta Cs)
   * - bias restart time
     - 37.5 ns
     - benches/model/transfer.sp, the last read of vbp, vbpc, vbnc, vbn and vsum more than 1 %
       from its settled value
   * - output common mode
     - 0.4153 vdd
     - benches/model/transfer.sp
   * - track, sample and hold delays after the clock edges
     - 2.340 ns, 0.383 ns, 2.378 ns
     - benches/model/transfer.sp, from phi1, phi1a and phi2

The model bench (scripts/model.tcl) runs these decks at the corner it is given, writes the view,
runs the model in Icarus on the stimulus and read-out of the sfdr bench with its noise off, because
the transistor transient is noiseless, and runs the sfdr deck on the transistors beside them. It
prints the two SFDRs and the magnitude of their difference, which the specification holds to 3 dB
at tt. The transistor samples come from four runs of 16 samples side by side, each after its own
wake-up and two samples more, with the sine advanced so that every sample and the one before it
see the inputs of the whole record.

Both spectra lie near -110 dBc, which is inside the simulator's default tolerances. Reltol 1e-4 of
a 0.6 V node is 60 uV, and the default vntol of 1 uV is -108 dB of the 0.25 V peak. The transistor
runs and the transfer and track decks therefore run at reltol 1e-6 and vntol 1e-9, with the
transistor runs at a step of 80 ps. The settings can be changed through MODEL_RELTOL, MODEL_VNTOL, MODEL_STEP_PS,
MODEL_FIT_RELTOL and MODEL_FIT_VNTOL, and MODEL_JOBS limits the ngspice runs at once, which
otherwise all start together. Each run's CPU seconds are printed (transistor_cpu_s, fit_cpu_s).

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Value
     - Run
   * - model SFDR, noise off
     - 109.59 dB
     - CI run at 0a4db9b, model with the view built in that run
   * - transistor SFDR, same stimulus
     - 111.39 dB
     - CI run at 0a4db9b, extracted OTA and CMFB
   * - magnitude of the difference (model_agreement, at most 3 dB)
     - 1.80 dB
     - CI run at 0a4db9b

The noise deck keeps the corner's tolerance, because its figure comes from .noise at the operating point and the clock
generator that it runs for phi2b's level finds no transient operating point at the tighter
setting.

The transistor figure was taken over the simulator's settings with `make convergence`, which runs
the model bench at tt for each setting and writes build/convergence/summary.txt. The figure
settles at 113.18 dB at reltol 1e-7, where halving the step changes nothing. Reltol 1e-6 at 80 ps
is the cheapest setting within 1 dB of it (0.58 dB), so it is the one the bench uses. Note that
the figures at reltol 1e-6 still scatter by 0.9 dB with the step. The differences are taken from
the model with its parameter decks at reltol 1e-6 and vntol 1e-9. CPU is the sum over the four
transistor runs on the shared machine, in minutes where it was recorded so with the runs at
6c1ed0c.

.. list-table::
   :header-rows: 1

   * - reltol
     - vntol
     - Step
     - Transistor SFDR
     - Difference from the model's 109.72 dB
     - CPU
     - Run
   * - 1e-5
     - 1 uV (default)
     - 80 ps
     - 115.27 dB
     - 5.55 dB
     - 958 s
     - make convergence at 2ee8a6e (the bench's setting before, which gave 4.34 dB against the
       model's former 110.93 dB)
   * - 1e-6
     - 1e-9
     - 80 ps
     - 112.60 dB
     - 2.87 dB
     - 1630 s, 1550 s and 1545 s
     - model bench at 2ee8a6e and at 6c03d9f, and make convergence at 305f88a
   * - 1e-6
     - 1e-9
     - 40 ps
     - 111.86 dB
     - 2.13 dB
     - 1837 s
     - make convergence at 02fc518, the same as at 6c1ed0c
   * - 1e-6
     - 1e-9
     - 20 ps
     - 112.76 dB
     - 3.04 dB
     - 66 min
     - model bench at 6c1ed0c
   * - 1e-7
     - 1e-9
     - 40 ps
     - 113.18 dB
     - 3.46 dB
     - 2838 s
     - make convergence at 2ee8a6e, the same as at 6c1ed0c
   * - 1e-7
     - 1e-9
     - 20 ps
     - 113.18 dB
     - 3.46 dB
     - 64 min
     - model bench at 6c1ed0c
   * - 1e-8
     - 1e-9
     - 10 ps
     - not finished within the bench's 30 minutes
     -
     -
     - model bench at 6c1ed0c

The convergence path was run on the circuit before the common-mode replica, the lower fold
reference, the route capacitors and the merged OTA netlist (6c1ed0c to 305f88a). There the model
lay 3.46 dB from the converged transistor figure, outside the 3 dB of the specification, while the
bench's setting gave 2.87 dB, so the row was met there only because the reference sat 0.58 dB
below the converged figure. On the present circuit the bench's setting gives 1.80 dB (CI run at
0a4db9b), and the converged figure was not run again on it. In both records the largest spur is the
third harmonic, at -113.2 dBc in the converged transistor run and -109.7 dBc in the model, 9
degrees apart in phase, so the model overstates the same harmonic.

The parameter decks' own tolerance moves the model. At the corner's reltol of 1e-4 the transfer
deck's cubic is -6.54e-5 /V^2, which is fitted from differences of about 1 uV in the held values,
and the model gives 110.93 dB. At reltol 1e-6 and 1e-7, both with vntol 1e-9, the cubic is
-9.94e-5 /V^2 and the model gives 109.72 dB at either, so the decks run at 1e-6. The three decks
take 97 s of CPU at the corner's tolerance (make convergence at 6c03d9f), 209 s at 1e-6 and 341 s
at 1e-7 (make convergence at 2ee8a6e), each a view-only run whose model was run by
scripts/model_terms.tcl. The bench's change adds about 600 to 670 s of CPU for the transistor runs
and about 115 s for the parameter decks to a CI run.

The model's largest spur is the third harmonic (bin 23 of the 64-sample record). It was traced by
running the model with one term of the typical view taken out at a time (scripts/model_terms.tcl,
run by `make convergence`, on the view of 6c03d9f).

.. list-table::
   :header-rows: 1

   * - Model run
     - SFDR
     - Third harmonic
   * - typical view
     - 109.72 dB
     - -109.72 dBc
   * - cubic k3 at zero
     - 114.58 dB
     - -114.58 dBc
   * - tau1 at zero, rising and falling
     - 114.39 dB
     - -114.39 dBc
   * - rising and falling plates at their mean
     - 114.35 dB
     - -114.35 dBc
   * - tau2 at zero, rising and falling
     - 110.23 dB
     - -110.23 dBc
   * - k2 at zero, or no slew limit
     - 109.72 dB
     - -109.72 dBc
   * - transfer only (k3, with one mean tau0 and no slew limit)
     - 116.17 dB
     - -116.17 dBc

The third harmonic comes from two parts of similar size that add partly in phase. The tracking
time constant, whose rising and falling plates differ in slope tau1 (15.4 against 16.7 ps/V),
gives -114.6 dBc with k3 at zero, and the transfer deck's cubic k3 gives -116.2 dBc with the
tracking made symmetric and constant. Taking out the slope, the difference between the plates or
the cubic lowers the spur by about 4.7 dB, and every other term moves it by 0.5 dB or less.

Sequencer
---------

The sequencer (rtl/sequencer.sv) is synthesised to sg13g2_stdcell by Yosys for the transistor
benches, and placed and routed by the stock OpenROAD flow for ihp-sg13g2 by scripts/flow.tcl with
flow/config.mk and flow/constraint.sdc. pd clears every register asynchronously.

.. list-table::
   :header-rows: 1

   * - Register
     - Clock edge
     - Set at
     - Drives
   * - sync[1:0]
     - rising
     - edges 1 and 2 after the release
     - run (sync[1])
   * - armed
     - rising
     - edge 3
     - cm_init = pd or not armed
   * - steady
     - rising
     - edge 4
     - restart_n = pd or steady
   * - sample_valid
     - falling
     - the falling edge after edge 3
     - the output flag

The self-checking testbench tests/logic/turret_track_tb.sv runs in Icarus 13 around two copies of
the model, with the model's noise off. One copy is released at random phases from a seed named
"pd release phases", the other stays awake and gives the settled output for the same input. Every
fourth release falls inside the flip-flop's recovery window before an edge (0.566 ns in the
typical Liberty) and every fourth inside its removal window after an edge (0.037 ns), and every
fourth is followed by a pd pulse of 1 ns to 60 ns before the flag can rise. At each rising edge
the bench checks that sample_valid is high exactly when the held sample is within 1 mV of the
awake copy's, that a consumer's first accepted sample comes within 240 ns of the release, and
that the flag falls within 0.5 ns of pd with no clock edge. Inputs are drawn between 20 mV and
full scale in magnitude, because the held output before the first settled hold is near 0 V and
would count as settled for a smaller input. Icarus resolves a release inside the recovery window
in one way only, so metastability itself is not simulated. The reset test
(tests/logic/sequencer_reset_tb.sv) starts every register unknown and checks every output of the
RTL and of the mapped netlist, with the kit's cell models, with pd high and the clock stopped,
then running.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - releases, of which pd pulses during wake-up
     - 100, 20
     - logic bench, last CI run
   * - rising edges checked
     - 622
     - logic bench, last CI run
   * - failed checks (logic_bench, at most 0)
     - 0
     - logic bench, last CI run
   * - latest first accepted sample after release
     - 160 ns
     - logic bench, last CI run
   * - unknown outputs after reset, RTL and netlist (logic_reset, at most 0)
     - 0
     - logic bench, last CI run
   * - worst setup slack, slow and fast corners, 5 % derate (flow_setup, at least 0)
     - 0.514 ns, slow corner
     - flow bench, last CI run
   * - worst hold slack, slow and fast corners, 5 % derate (flow_hold, at least 0)
     - 0.124 ns, fast corner
     - flow bench, last CI run
   * - violations after detailed routing (flow_route, at most 0)
     - 0
     - flow bench, last CI run

The flow times the routed database with its extracted parasitics at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners, one corner loaded at a time. The die is 96 um by 96 um,
because the stock power grid's TopMetal1 stripes need a core of at least about 54 um, and holds
19 cells besides fill. pd is a false path to the registers, since it has no phase relation to
clk and the synchroniser resolves its release, and every output to the analog blocks must change
within 2 ns of clk or pd. sample_valid has 10 ns of the half period before the consumer's edge
for the chip's wiring and the consumer's setup time, and must not change until 0.5 ns after the
rising edge.

Benches
-------

Every bench is a plain ngspice deck in benches/. Inputs, clock and pd are driven through 50 ohm
with 0.5 ns edges, every output carries 0.5 pF, and iref comes from its own supply so that it is
not counted in the supply current. The transient benches start in power-down and release pd at
2 ns, except the four wake benches. Each of them releases two copies of the circuit, at +FS and
-FS, at one phase of the clock: wake 1 ns after an edge, wake_mid in mid-period, wake_late 0.5 ns
and wake_edge 0.2 ns before an edge. They share their circuit and read-out through
benches/wake_copies.inc, and the project's rows hold every wake figure of wake_mid, wake_late and
wake_edge to the limits of the wake bench. A sample is read 0.2 ns before the rising edge of clk
that ends its hold.

The sfdr bench is a command, scripts/sfdr_parts.tcl, which runs benches/sfdr.sp as two parts of
32 samples side by side and takes the SFDR of the 64 samples with scripts/sfdr.tcl. The first part
starts at the first sample a consumer accepts, as the whole record does. The second part wakes up
on its own and throws two samples away, with the sine advanced so that every kept sample and the
one before it see the inputs of the whole record. The part deck with its defaults is the whole
record.

The stability, noise and cmfb_settle benches build the hold loop from the sampler, OTA, CMFB and
bias with the route capacitors of the floorplan. cmfb_settle takes every phase from the clock
generator, driven by a clock through 50 ohm. The stability and noise decks drive the phases from
sources, because their .op, .ac and .noise analyses need fixed levels. Each first runs the clock
generator on its own clock with a sampler as its load, reads phi2b at the end of its third hold,
sets the phi2b source to that level and resets the circuit before its own analyses. All three
print phi2b_high_v. The stability bench runs its deck a second time with the OTA's booster loops
cut at the cascode gates and the common-mode replica's booster and vcmref loops cut at its
cascode and cm sink gates, each measured after the hold-state operating point by voltage and
current injection. ota_gain holds the output common mode at the level that the closed hold loop
settles at in each corner (a parameter of each corner in signoff/ota.toml) and at that level
+-45 mV.

Each transient bench's time step was chosen by a convergence run at tt, in which the bench was
run again at half its step, and is kept where the two agree within 2 %. The step figures come from
single `signoff sim` runs with the extracted OTA and CMFB on the circuit of their time, or the run
that a row names. The last column gives the wall time of each run in the CI run at 88fb9af, with
all eight cores loaded, from the times of the files in its run folders. ngspice runs one thread
a run, but the sfdr and model benches run several ngspice runs side by side, so for part of the
CI run the machine had more runs than cores and these times are upper bounds of the CPU.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Step
     - Figure at the step
     - Figure at half the step
     - Time a run in CI
   * - function
     - 4
     - 160 ps
     - 0.5169 mV
     - 0.5178 mV
     - 92 s to 119 s
   * - settle
     - 4
     - 80 ps
     - 0.029445 mV at ss_cold
     - 0.043555 mV at 40 ps and ss_cold with the first-cut OTA pair (0.043525 mV at 80 ps)
     - 60 s to 63 s
   * - sfdr
     - 9, each of two parts side by side
     - 40 ps
     - 101.83 dB (whole record, CI run at ea6921f)
     - 103.4 dB (whole record)
     - 359 s to 592 s, two ngspice runs each
   * - pedestal
     - 9
     - 160 ps
     - 0.2567 mV, 0.4819 ns
     - 0.2558 mV, 0.4817 ns
     - 67 s to 86 s
   * - wake, wake_mid, wake_late, wake_edge
     - 16
     - 160 ps
     - 159.95 ns, 159.95 ns, 0, 1.2518 V, 0.2088 V, the largest of the four benches
     - 159.95 ns, 159.95 ns, 0, 1.2521 V, 0.2088 V, eight-copy deck in a run to 420 ns
     - 85 s to 162 s
   * - power_down
     - 1
     - 1 ns
     - 0.71361 uA at ff_hot
     - 0.71361 uA at ff_hot, before the input bootstraps
     - 13 s
   * - active
     - 1
     - 80 ps
     - 0.82417 mA
     - 0.82419 mA, before the input bootstraps
     - 62 s
   * - startup
     - 4
     - 400 ps
     - 80 ns at tt and 200 ns at ss_cold, every line as at 200 ps
     - 80 ns and 200 ns
     - 234 s to 275 s
   * - offset
     - 20
     - 80 ps
     - samples within 0.4 uV of the 40 ps run, before the input bootstraps
     -
     - 20 s to 37 s
   * - reference
     - 4
     - 10 ps
     - -7.9185 mV
     - -7.9138 mV
     - 12 s to 19 s
   * - model
     - 1, with up to seven ngspice runs side by side
     - 80 ps for the transistor samples and the transfer deck, 10 ps for the track deck, at
       reltol 1e-6 and vntol 1e-9
     - 112.60 dB (model bench at 6c03d9f); track time constants as at 2 ps within 0.02 ps
     - 111.86 dB (make convergence at 02fc518); 113.18 dB at reltol 1e-7 (see the model)
     - 485 s; its four transistor runs took 1337 s of CPU and its parameter decks 214 s
   * - cmfb_settle (cmfb configuration)
     - 4
     - 20 ps
     - 0.0878 mV (first cut of the deck)
     - 0.0877 mV
     - 134 s to 145 s
   * - ota_gain (ota configuration)
     - 12
     - DC sweep
     -
     -
     - 14 s to 29 s
   * - noise
     - 4
     - 20 ps, for the end-of-phase levels only
     -
     -
     - 48 s to 50 s
   * - stability
     - 4
     - 20 ps, for the end-of-phase levels only
     -
     -
     - 95 s to 102 s
   * - logic, flow
     - 1 each
     -
     -
     -
     - 45 s; 80 s

The settle figure at tt is 0.7 uV, where the change between steps is numerical (0.58 uV at
160 ps), so its convergence is given at ss_cold, where 160 ps gives 0.029507 mV. The sfdr figure
at tt lies near the simulator's floor at reltol 1e-4 (see the known limitations). KLU in place of
the default sparse solver gave the same figures, but made the wake deck a fifth faster at tt and a
quarter slower at ss_cold, so it is not used.

CPU time
--------

CI aims at 30 minutes on 8 cores, and must finish within 120 minutes on a machine of 2 cores, so
the whole run must stay near 200 CPU minutes with no run that holds the pool's end. A CI run in a
clean clone at 6c1ed0c took 2589 s of wall time and 301 CPU minutes on 8 cores. Its nine sfdr runs
took about 920 s each and its four wake runs about 990 s each, and the wake runs could start only
when the sfdr runs freed the pool.

Nearly all of the CPU goes into evaluating transistors. In the whole sfdr record at tt (run
stat_sfdr_tt, the deck run outside signoff with ngspice's rusage) the matrix load took 574 s of
630 s. The record has 85483 time points, 7147 of them rejected, and 2.6 Newton iterations a point,
at the 40 ps limit for most of its 2.71 us. The whole circuit then held 594 transistors: 202 in the
mapped sequencer, 185 in the extracted OTA (one for each finger and dummy), 102 in the clock
generator, 43 in the bias, 35 in the sampler and 27 in the CMFB. The first sfdr part run to 700 ns
at tt took 155.5 s, and 100.4 s with the sequencer replaced by ideal sources that step its outputs
at the edges its RTL gives (run seq_cost, outside signoff and CI). The mapped sequencer thus costs
about a third of every transient run, although its outputs stand still while the sfdr, function,
pedestal, settle and offset benches read their samples. It stays, because the specification asks
for the logic that acts during a run on transistors.

Five changes cut the CPU and the pool's tail, each keeping every row, corner, sample, fault and
case:

* The eight-copy wake deck became four decks of two copies, one for each release phase, with the
  project's rows holding the three new benches to the wake limits. Each two-copy deck has 4221
  equations against 16851, and the split saves 30 % of the wake CPU at tt and 5 % at ss_cold
  (runs split_wake*_tt, split_wake*_ss_cold and stat_wake_ss_cold), where the small decks need
  more iterations a point.
* The sfdr bench runs its record as two parts of 32 samples side by side (scripts/sfdr_parts.tcl).
  The second part's own wake-up and two thrown samples add about 5 % of the record's CPU and halve
  its wall time. The parts agree with the whole record: 101.90 dB against 101.83 dB at tt and
  88.64 dB against 88.77 dB at ss_cold (runs parts2_tt, stat_sfdr_tt, parts2_ss_cold and
  whole_ss_cold). Four parts, as in the model bench, added about a fifth (run parts4_tt).
* The sfdr parts, the offset and the settle decks end 1 ns after their last read, instead of 50 ns,
  81 ns and 50 ns after it, which halves the offset runs.
* The whole circuit simulates the extracted OTA with its equal fingers merged into m copies of one
  instance (45 instances instead of 185), which is the same circuit and takes a quarter off the
  function bench (see layout).
* The three sign-off configurations run side by side, the two blocks' while the model's view is
  built, and the three wake phases' project rows come first among the project's rows, so that
  their benches do not start last.

The model bench's transistor reference at reltol 1e-6 and vntol 1e-9 (see the model) added about
600 s of CPU, and the review's repairs added the clock generator fixtures, the three common modes
of ota_gain and the clock generator and extracted OTA in cmfb_settle.

.. list-table::
   :header-rows: 1

   * - CI run
     - Wall time on 8 cores
     - CPU
   * - 6c1ed0c, before these changes
     - 2589 s
     - 301 min
   * - 88fb9af, configurations one after another
     - 1891 s
     - not measured
   * - 956647d, configurations side by side
     - 1828 s
     - 214 min (user and system time of .ci/run and its children)
   * - 74ab6a1, the blocks' sign-off during the model's view, wake phase rows first
     - 1697 s
     - 207 min
   * - 0a4db9b, the common-mode replica's loops cut
     - 2432 s
     - 296 min

The last run misses the 30 minutes that CI aims at by 632 s, and its 296 CPU minutes need at
least 148 minutes on 2 cores, over the 120 minutes of CI's limit. The machine of this run was
slower than that of the runs before it: on it the function bench at tt took 104 s of CPU, against
84 s at c296723, and the circuit of 25b9df8, before the replica's booster changed, took 116 s in a
run beside it. The
change itself adds two loops to the stability bench's cut-loop deck. The longest single runs are
an sfdr run of two parts (up to 778 s loaded), the model bench (720 s, with up to seven ngspice
runs) and a startup run (up to 399 s).

Known limitations
-----------------

* The start-up row is missed at ss_cold by one read, 100.05 ns against 100 ns, and at the
  crossings ss_cold_bcs and ss_hot_bcs by two, 120.05 ns. tt, ss_hot and ff_hot give 40.05 ns
  (CI run at 0a4db9b), as do the crossings ff_hot_low and ff_cold_high (crossing runs at
  59cdae3). The failing read is the last one of the preset, where the outputs are held at vocm.
  During the preset the summing nodes float above vsum, where the OTA needs less on vcmfb than
  the common-mode replica gives, so the OTA pulls the outputs under vocm, while in operation the
  held output common mode at +FS lies a few millivolts above it. A switch that held the summing
  nodes at vsum during the preset removed that step, but the outputs then left the preset high
  while vcmref was still settling, and the first track phase missed instead (120.05 ns at
  ss_cold), so it was taken out again. The attempts are in the design failures.
* Vocm and vsum are fixed fractions of vdd, so the output common mode follows the supply: the
  closed hold loop settles at 474.6 mV at ss_cold (1.14 V) and 525.4 mV at ff_hot (1.26 V) in
  the stability bench (CI run at 0a4db9b). The input common-mode range of 0.45 V to 0.55 V holds
  at both supplies, where the crossing runs at 2206ce3 give at least 85.6 dB of SFDR and at most
  0.34 mV of pedestal spread.
* The largest junction forward bias in the phi2b booster and the input bootstraps is 0.277 V at
  the crossing of slow devices, fast passives, 1.14 V and -40 C, in the phi2b booster's plate
  well, against the 0.3 V bound. The clock generator's feedback nodes fb1 and fb2 are pulled below
  vss in every period, which forward-biases the drain junction of XMfb2_n by more than 0.3 V and
  puts more than 1.5 V across XMfb2_p, and no row holds them.
* The offset of 3.25 mV at 3 sigma rests on 20 seeds, which give it to about 16 %.
* The sfdr bench's figures at tt, ss_hot and ff_hot, near or above 100 dB, lie near the
  simulator's own floor at the project's reltol of 1e-4. The figure that sets the row, at
  ss_cold, is static distortion near -87 dBc, well above that floor.
* The model's agreement at tt is 1.80 dB against the bench's reference at reltol 1e-6 and 80 ps.
  On the circuit on which the convergence path was run, that reference lay 0.58 dB below the
  converged transistor figure, and the model 3.46 dB from it. The model's third harmonic comes
  from the tracking asymmetry of the plates and from the cubic (see the model).
* CI took 2432 s and 296 CPU minutes on 8 cores in the last run, over its 30 minutes, and needs
  at least 148 minutes on 2 cores, over CI's 120 (see the CPU time).
* Only the OTA and the CMFB are drawn. The sampler, the bias, the clock generator and the
  sequencer's cells are simulated from their schematics, and the routes between the blocks are
  estimated from a floorplan. The sequencer is placed and routed on its own, for timing.
* The logic bench resolves a release inside the synchroniser's recovery window in one way only,
  so metastability is not simulated, and it draws no input below 20 mV, where the unsettled
  output is as close to steady state as a settled one.
