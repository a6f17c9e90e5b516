Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made.
The entries up to the floating sampler plates come from the first cut, whose figures are from block
decks of the schematics run outside CI, except where an entry names a sign-off bench. The
later entries name the bench, corner and view of each figure; those runs were single
`signoff sim` runs outside CI.

OTA gain of a plain folded cascode
----------------------------------

A plain PMOS-input folded cascode reached only 43 dB of open-loop gain against 66 dB needed. The
cause is the low intrinsic gain of the kit's LV devices at the low drain voltages of the NMOS
side (gm/gds of about 20 for the sinks at 0.2 V, about 15 for the cascodes). The NMOS cascodes
were given one gain-boosting amplifier per side, and the PMOS side was made wide at low current
density. The open-loop gain at +-0.25 V differential output is now 2038 to 2691 (66.2 to 68.6 dB)
over the four corners.

Phase margin short of the design target
---------------------------------------

With 0.88 pF of load and beta of 0.82 the hold loop had 65 degrees and a unity-gain frequency of
174 MHz at tt, against 70 degrees designed. A 0.2 pF cap_cmim was added on each output, which
brings the margin to 70 degrees at every corner. A wider input pair (96/0.3 um) lowered beta to
0.73 and was returned to 68/0.3 um.

Operating point of the hold loop in .ac and .noise
--------------------------------------------------

A fixed 1 Gohm DC path on the summing nodes let nanoampere leakage move them by 50 mV, and a
fixed level on vcmfb gave an operating-point common mode of 405 mV against 511 mV in the
transient, because the common-mode gain from vcmfb is about 1000. The DC paths are now 1 Mohm to
levels that follow the outputs, which sets the operating point to the transient state within
0.2 mV and leaves the loop untouched above a few hundred kilohertz.

Synthesised sequencer with undriven outputs
-------------------------------------------

Yosys reported undriven outputs after mapping, because it did not know the kit cells. The
Liberty file is now read with read_liberty -lib before the design. Mapping also gave one pd
inverter per flip-flop, which opt_merge before abc folds into one.

Boosted phases too high
-----------------------

The first boosters reached 1.81 V and 1.88 V at tt. The boost capacitors were cut from 14 and
12 um squares to 11.6 and 10.8 um, which gives 1.63 V at tt and 1.75 V at ff_hot on the boosted
nodes, with every booster device at or below 1.44 V between its terminals.

Non-overlap gaps too short
--------------------------

The first gaps between the two phase families were 0.45 to 0.6 ns against 1 ns. The delay
devices were lengthened (PMOS L of 2.3 and 2.6 um, NMOS L of 1.5 um), which gives 1.39 to 2.03 ns
over the corners.

Floating pass gate in the booster
---------------------------------

Parking the pass device's gate after the kick left it floating, and the falling kick pulled it to
-0.45 V, which put 1.71 V across the pass device at ff_hot. The gate is again held by its
pull-down, whose turn-on is delayed instead.

Slow drift of the PMOS bias after release
-----------------------------------------

At ss_cold vbp drifted by 1 % over 1 us after release. A charge-sharing switch on vbp was barely
on (VSG of 0.56 V) and left a capacitor hanging off the line through a subthreshold device. The
PMOS lines are now restored by kick capacitors driven from a delayed pd inverter, and charge
sharing is used only on vbn and vcmref, whose levels are low.

Mirror error in the bias
------------------------

A 4 um reference against a 10 um mirror with other finger widths gave 35 uA instead of 25 uA.
Every mirror now uses the same 2 um fingers as the reference diode, with L = 2 um.

Reference gate kicked at release
--------------------------------

The drains of the mirrors on iref jump from 0 V at release and kicked the reference gate by
30 mV, which took 10 ns to recover. Only one NMOS mirror now hangs on iref, and the sink of the
PMOS cascode replica is a copy of the vbn diode behind a short switch.

Power-down leakage of the vbp cascode
-------------------------------------

The bias block leaked 0.35 uA at ff_hot in power-down, because the new 60 um cascode on vbp saw
the full supply across it. A short switch was placed above it, which brings the block to
0.075 uA.

Slow tail on vbp
----------------

With 25 uA in its diode, vbp took about 25 ns longer than the other lines to settle, because it
drives the gates of the OTA tail and sources. The vbp diode now carries 50 uA, and the startup
bench of the last CI run settles in 46.6 to 58.7 ns over the corners.

Overshoot of the NMOS bias lines at release
-------------------------------------------

vbn, vbnc and vcmref overshot after release because the kick into the feed diode was too large.
Its capacitor was cut from 8 um to 3 um.

Operating point of the floating sampler plates
----------------------------------------------

In the clock generator's block deck the operating point failed at ss_cold, because the sampler's
plates are connected only to capacitors and off switches, and at -40 C their leakage is too small
to define them. Every sign-off simulation now adds 1 Tohm from each node to ground (rshunt). At
tt this moved the function error from 0.682 mV to 0.680 mV and the SFDR from 86.73 dB to
86.79 dB.

Booster loop margin
-------------------

Cut at the cascode gates, each gain-boost loop of the OTA had 41.5 degrees of phase margin at tt
and 39.8 degrees at ss_cold (stability bench, schematic OTA), because the pole of the booster's
4/2 um NMOS mirror lay close to the booster loop's crossover near 130 MHz. The mirror devices
were shortened to 1/0.5 um at the same ratio, which costs 1.8 dB of booster gain. On the
extracted OTA the loops then have 52 to 57 degrees over the four corners. A 54 fF capacitor on
each booster output was tried as well and gave 56 to 61 degrees on the schematic, but it was left
out because the margin without it is enough and it would have had to be drawn.

Start-up of the whole circuit
-----------------------------

Measured in the whole circuit instead of with ideal loads, the first cut's bias took 296 ns at
tt to bring every line within 1% (startup bench, 0.1 ns step, schematic). During the preset the
OTA's common-mode current flowed through the preset switches into vocm, whose 7.3 kohm divider let
it fall to 0.17 V, while vbpc, which slews 1.8 pF of cascode gates with 25 uA, needed 115 ns.
The output common mode was left 270 mV low at the end of the preset and the switched-capacitor
loop took about 200 ns more to remove it. Four changes were made, each measured in the same
bench at tt:

* A second vocm and vsum divider of a sixteenth of the main one's resistance, tied to them by
  tap switches from release until sample_valid. In its first form the lower resistors of this
  string stayed across vsum and vocm after the restart, which pulled vocm to 49 mV (500 ns). The
  string now falls away entirely behind its taps.
* The PMOS cascode replica carries 100 uA instead of 25 uA, so vbpc settles in about 20 ns
  (207 ns overall, now set by the output common mode).
* The preset lasts until the third edge after release instead of the second, so the OTA's
  common-mode current is balanced before the outputs are released (143 ns, now set by vocm and
  vsum at the end of the restart).
* The taps open before the string's 64 um supply switch, whose gate kick reached vocm through
  them, and half-size dummy switches take back the taps' own charge (110 ns with the lines judged
  continuously, 80 ns judged at the end of each track and hold phase).

Ending the restart at the third edge instead of at sample_valid was tried and gave 223 ns,
because vocm and vsum were left on the weak divider while the common mode was still moving.

At the other corners the row is still missed. With the extracted OTA and CMFB the output common
mode needs 200 ns at ss_cold, 180 ns at ss_hot and 160 ns at ff_hot in the CI run, while every
bias line, vocm and vsum settle within about 100 ns. The preset
sets vcmfb to vcmref, the gate voltage of a diode at the density of the OTA's sinks, but the OTA
needs a vcmfb that differs from it by the corner's imbalance between its PMOS sources and NMOS
sinks. After the preset the switched-capacitor loop removes about a third of that difference
each clock, so an imbalance of a few tens of millivolts takes four to five clocks to fall within
1 %. Meeting 100 ns at every corner needs a preset level that follows the OTA, such as a replica
of its common-mode path, or a continuous common-mode loop during the preset. The replica that was
built is the subject of the next entry.

Preset level of the common-mode feedback
----------------------------------------

vcmref, the CMFB's preset and refresh level, now comes from a replica of half of one OTA side in
the bias cell, with its cm sink diode-connected through a boosted cascode, so that it settles at
the gate level where that half side balances. Five failures were met on the way. The figures come
from the startup deck run outside signoff at each corner with the extracted OTA and CMFB and the bias
schematic swapped in, read as the bench reads it, and from an operating-point deck of the bias
schematic with the extracted OTA, its inputs at vsum and its outputs held at vocm, which gives the
vcmfb at which the OTA carries no common-mode current. The first three were design failures of
the replica itself.

* A quarter-scale replica in 11.25 um sink fingers and a 7.5 um cm finger put vcmref 38 to 48 mV
  above the OTA's level at the four corners, because those fingers carry 10 to 20 % less than the
  OTA's 15 um ones at this overdrive. The replica is now half a side in the OTA's own fingers.
* With its cascode gate on vbnc, the replica's fold node sat 30 mV below the OTA's, since that
  cascode has only 0.05 to 0.2 V across it, and vcmref was 4 to 13 mV off. A copy of an OTA
  booster and of the OTA's fold reference now hold the replica's fold node where the OTA's sits.
  The operating-point deck then puts vcmref within 0.4 mV of the OTA's level at the four corners
  and the four crossings.
* With the replica's booster tail on vbp, the booster came on after the replica's PMOS side, and
  vcmref swung from 0.44 V down to 0.13 V before it settled (300 ns at ss_cold). The booster tail
  now hangs on the feed line, which is up before vbp, and the kick and store capacitors were
  enlarged for the replica's gate load (120 ns at ss_cold and tt).

The next two were the slow tails of the bias lines. The replica follows vbp with a gain of three
to five, and the output common mode repeats a move of vcmfb after the preset about three times
over, so a vbp still 0.2 mV off at the end of the preset costs a read.

* Twice the vbp diode current gave 60 ns at tt and ff_hot but 120 ns at ss_cold and ss_hot, and
  four times (200 uA) gave 80 ns at ss_cold and 120 ns at ss_hot, where vbn, fed by 25 uA, was
  still 3 mV low 40 ns after the release. The vbn diode now carries 100 uA as well, and Cstore_n
  and Ckick_pc grew with their loads, which gave 40 ns at ss_hot.
* A 25 mV tap above vsum on the replica's input device, to aim the preset between the OTA's
  levels in the preset and in operation, moved the failing read at ss_cold by 0.4 mV, because the
  held output common mode in operation moved with it. It was left out, as was an RC filter on the
  same gate against the step on vsum at the first track phase (0.2 mV).

With the replica settled, ss_cold misses by one read, the last one of the preset. During the
preset the summing nodes float 80 mV above vsum, lifted through the input pair's gate
capacitance as the tail node rises, and there the OTA needs about 1.5 mV less on vcmfb than in
operation. It therefore sinks current through the preset switches, which leaves the outputs
3.4 mV under vocm and vocm 0.8 mV under its level, while the held output common mode at +FS in
operation lies 3.6 mV above vocm. That read is 7.9 mV under the value 1 us later, against 4.8 mV
allowed. Holding the summing nodes at vsum during the preset, for example by closing the
bottom-plate switches while cm_init is high, would remove the step. A switch of that kind was
built next and is the subject of the next entry.

Summing nodes held at vsum during the preset
--------------------------------------------

A 1/0.13 um NMOS switch from each summing node to vsum, gated by cm_init, was added to the
sampler to remove the step of the previous entry. It made the row worse and was taken out again.
With it the startup bench gave 40.05 ns at tt and ff_hot as before, 60.05 ns at ss_hot instead of
40.05 ns and 120.05 ns at ss_cold instead of 100.05 ns, and at the crossings 160.05 ns at
ss_cold_bcs instead of 120.05 ns and 120.05 ns at ss_hot_bcs, unchanged (single `signoff sim`
runs, extracted OTA and CMFB). The cm_init route estimate was raised from 10 fF to 20 fF for the
branch to the sampler. The ss_cold and ss_cold_bcs runs still had 10 fF, and the deck run outside signoff
below, with 20 fF, gave the same 120.05 ns at ss_cold.

The switch did what it was meant to do. In the startup deck at ss_cold, run outside signoff with the
summing nodes saved, they sat at 189 mV at the end of the preset instead of 307 mV, with vsum at
189 mV, and the last read of the preset came within 0.4 mV of its later value instead of 12.3 mV
under it (the same deck with the switches' gates on vss). The failing read moved to the end of
the first track phase, which lay 5.8 mV above its later value against 4.7 mV allowed. At the end
of the preset vcmref was still rising (364.9, 365.3 and 365.6 mV at the last three reads against
365.8 mV later), and vcmfb with it. The OTA, no longer pulled down by its raised inputs, drove
the outputs above vocm through the preset switches by 16.8, 5.0 and 1.5 mV at those reads, about
ten to fifteen times the remaining shortfall of vcmfb, and lifted vocm 1.8 mV above its later
level through the restart divider. The CMFB's sensing capacitors were therefore left with
109.7 mV between the outputs and vcmfb, against 106.0 mV at the end of a track phase in
operation. Without the switch the raised inputs pulled the preset low, and the first track phase
then rose by 5.3 mV, so the two errors partly cancelled.

With the switch the row needs vcmref and vcmfb settled well within 0.1 mV before the end of the
preset, or a preset that does not pass the OTA's common-mode current through vocm. The circuit
was returned to the one before this attempt, whose best figure at ss_cold is 100.05 ns.

Wiring of the drawn OTA's fold nodes
------------------------------------

The schematic allowed 20 fF of wiring on each fold node. The first drawn OTA, extracted, had
87 fF there, because the fold nets shared the row channels with the supply and bias nets and
took the tracks farthest from the devices. The fold nodes were also unequal, since one side
always got the longer strips. The high-impedance nets (inputs, fold nodes and outputs) now take
the tracks nearest the devices, with p and n alternating from row to row, which gave 62.6 fF and
61.0 fF. With that load the extracted OTA has 66.95 dB of open-loop gain over the output swing at
ss_cold (ota_gain, single `signoff sim` run), against 66 dB needed. The outputs carry 75.8 fF and
77.4 fF against 15 fF estimated, which the 0.5 pF output load and the feedback capacitance hide.

Device generators in the OTA's layout script
--------------------------------------------

The first layout script placed devices with no diffusion, because its own procedures named units
and grid replaced Magic's commands of the same names. LVS then failed on finger width, because
the kit's generator takes the width of one finger while the schematic gives the total, and on
duplicate unit names in the interdigitated rows. The script's procedures were renamed, the width
is divided by the finger count before it is passed to the generator, and each unit carries its
device name and finger index.

Wiring of the drawn CMFB's control node
---------------------------------------

vcmfb drives the gates of the OTA's common-mode sinks and is switched by the refresh capacitors,
so wiring on it adds to their charge sharing. The first drawn CMFB had 18.8 fF on vcmfb against
5 fF estimated. Both vcmfb switches were moved next to the centre line and vcmfb was made the
first bus under the switches, which gave 10 fF. The CMFB then settles within 0.067 to 0.360 mV
over the four corners (cmfb_settle, extracted).

Offset of the first cut
-----------------------

The offset bench at tt gave 4.72 mV at 3 sigma of the 20 fixed seeds with the OTA and CMFB
extracted, against the 4 mV stretch row. A block deck of the OTA alone in unity feedback, run by
hand outside CI with 200 seeds, placed 34 % of the offset variance in the NMOS sinks, 30 % in the
input pair, 21 % in the 1/0.5 um booster mirrors and 11 % in the common-mode sinks. The rest of
the circuit added 0.08 mV (sigma) with the OTA free of mismatch. The sinks could not be made
longer, because a 2.5 um NMOS has a threshold 40 mV lower than the 1.25 um diode that sets vbn,
and a larger sink would load vbn, whose restart charge is sized to that line. The pair's gm was
raised instead, so that the sinks' share at the input falls. Three attempts were made, each on
the same bench:

* The pair widened to 102/0.3 um and the booster mirrors enlarged to 2/1 um gave 4.33 mV,
  because the larger gate capacitance lowered beta from 0.84 to 0.79.
* The pair made 153/0.2 um, which raises gm/id from 14.5 to about 20 at a similar gate area,
  with the same mirrors, gave 2.90 mV. Its stability bench stopped, because the track-state
  operating point of the deck with the booster loops cut did not converge. That deck now stops
  after its own runs.
* The same pair with the booster mirrors back at 1/0.5 um gave 3.60 mV, with 68.2 degrees in
  the hold loop and 53.0 degrees in the booster loops at tt. This sizing was kept.

A pair with 267 uA in the tail and 67 uA in the PMOS sources was also tried on the schematic. It
left 52.7 degrees in the hold loop and 42.2 degrees in the booster loops and was dropped. Note
that 20 seeds give the 3 sigma figure to about 16 %. The 200-seed block deck puts the kept sizing
at 3.7 to 4.0 mV at the output.

Flag one edge after the first settled sample
--------------------------------------------

The wake bench's sample record (tt, ss_cold, ss_hot and ff_hot, CI run at adc1c1d, extracted OTA
and CMFB) showed every release phase settled within 0.02 mV at the fourth edge caught after the
release, while sample_valid was set by that edge and first seen high at the fifth. A consumer
therefore skipped the first settled sample and took the next, and the logic bench's rule that the
flag is high at exactly the settled edges could not hold. The cause was the clock generator's
start: it waits for a whole track phase, which begins at the third edge, so the first hold ends
at the fourth edge and not at the fifth as planned. The flag is now set by the third edge, and a
second flip-flop keeps the restart divider on until the fourth, so the analog sequence is
unchanged. Single wake runs at tt and ss_cold then gave consumer_wake of 159.95 ns and no
unsettled sample flagged.

Model SFDR against the transistors
----------------------------------

The first model bench gave 118.65 dB for the model and 102.20 dB for the transistors at tt, 16.45
dB apart (model bench, extracted OTA and CMFB). With the bias restart time taken from the transfer
deck and the earlier flag merged, it gave 116.19 dB against 101.83 dB, 14.36 dB apart. The
transistors' largest spur was the third harmonic at -101.8 dBc, the model's the third harmonic at
-116.2 dBc from the curvature of the tracking time constant. Three attempts followed, each a model
bench run at tt with the extracted OTA and CMFB.

* The tracking time constant was fitted separately for rising and falling plates (slopes of 15.4
  and 16.8 ps/V). The difference does not cancel between the two sides and adds a third harmonic
  in phase with the signal. The model gave 110.93 dB against 101.83 dB, 9.10 dB apart. This
  change was kept.
* The sfdr bench at tt with reltol 1e-5 instead of 1e-4 put the transistors' third harmonic at
  -107.9 dBc, with the spurs in bins 5, 9, 12 and 17 within 2 dB of it, so most of the -102 dBc
  spur was the simulator's error. The agreement run's transistor deck was set to reltol 1e-5.
  The model gave 110.93 dB against 107.93 dB, 3.005 dB apart, just outside the 3 dB of the
  specification. The model's harmonic stayed in phase with the signal while the transistors'
  was mostly in quadrature, so the tracking extraction was checked next.
* The track deck was changed to read the charge held on the capacitors after both switches had
  opened, against still copies at the same levels, which includes the bottom-plate turn-off and
  the advance. It gave time constants of 0.24 ns with a smaller slope and curvature, and the
  model gave 112.13 dB, 4.20 dB from the transistors. This change was dropped.

The transfer deck was also read for a dependence of the held value on the previous sample. The
first sample after each level step differs from the second by 0.3 uV to 0.8 uV, which is linear in
the step, about 3e-6 of the previous output, and makes no harmonic. At reltol 1e-5 the transistor
spectrum still holds a -109 dBc spur at the fourth harmonic (bin 12), which a balanced circuit
does not produce, so the transistor figure is still set by the simulator at the level where the
3 dB is decided.

A fourth run checked the transistor figure itself. The same sfdr deck at reltol 1e-5 and 80 ps
gave 108.47 dB (against 107.93 dB at 40 ps), with its largest spurs in bins 15, 26, 27 and 7,
none of them a harmonic, so the long run's floor near -108 dBc is the simulator's. The agreement
run now takes the 64 transistor samples from four runs of 16 side by side at reltol 1e-5 and 80
ps, each after its own wake-up and two samples more, with the sine advanced so that every sample
and the one before it see the inputs of the whole record. Their spectrum has its largest spurs
at -115.3 dBc (bins 9 and 17) and the third harmonic at -115.7 dBc, and the run takes 248 s of
wall time instead of about 900 s. The track deck's rise and fall time constants were also run
again at a 2 ps step and reltol 1e-6 and moved by less than 0.02 ps, so the asymmetry that the
model carries is the circuit's. The model gave 110.93 dB against 115.27 dB, 4.34 dB apart
(single model bench run at tt, extracted OTA and CMFB). The transistor figure moves by more than
the 3 dB of the specification with the simulator's settings (101.8 dB to 115.3 dB over the runs
above), so the agreement cannot be decided at tt, where both spectra lie below -110 dBc. The row
stays unmet.

Tolerance of the model's agreement run
--------------------------------------

The model bench's transistor reference ran at reltol 1e-5 with the default vntol of 1 uV, which
is -108 dB of the 0.25 V peak, so the spurs near -110 dBc that decide the agreement were inside
the simulator's tolerance. With vntol 1e-9 the transistor SFDR at tt settled at 113.18 dB at
reltol 1e-7, at 40 ps and 20 ps alike, against 115.27 dB at the bench's setting (model bench
runs at 6c1ed0c and make convergence at 2ee8a6e, extracted OTA and CMFB). The reference now runs
at reltol 1e-6, vntol 1e-9 and 80 ps, which gives 112.60 dB, 0.58 dB from the converged figure.

The model's parameter decks ran at the corner's reltol of 1e-4, where the transfer deck's cubic is
fitted from differences of about 1 uV in the held values. At reltol 1e-6 with vntol 1e-9 the
cubic moved from -6.54e-5 to -9.94e-5 /V^2, and did not move further at 1e-7, and the model's
SFDR went from 110.93 dB to 109.72 dB. The decks now run at reltol 1e-6 and vntol 1e-9 as well,
and the typical view was rebuilt. The model bench at 6c03d9f gave 109.72 dB against 112.60 dB,
2.87 dB apart. Against the converged transistor figure the model is 3.46 dB off, so the agreement
is met in the bench only by the reference's own error. The model's third harmonic comes from the
rising and falling plates' different tracking slopes and from the cubic, in about equal parts.

Flow under a parallel make
--------------------------

The first CI run with `make -k -j4 test` stopped the sequencer's flow after floorplanning, with
"No rule to make target" for the flow's intermediate constraint files. The parent make's -j and
-k reached the flow's own make through MAKEFLAGS and broke the order of its steps, while the same
script run alone passed. scripts/flow.tcl now clears MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES before it calls the flow.

Hold at the flag's consumer
---------------------------

With sample_valid launched by the rising edge, the routed sequencer had -0.090 ns of hold slack at
the flow's fast corner (1.32 V, -40 C), because the flag changed 0.41 ns after the edge while the
constraints give a consumer latching on that edge 0.5 ns for its hold time and clock skew. The
flow's hold repair inserted nothing, since its delay cell would have broken the 2 ns bound from pd
to the flag at the slow corner. The flag is now launched by the falling edge from the register
that ends the preset, and the flow bench gave 0.514 ns of setup and 0.124 ns of hold slack over
both corners.

Operating point of cmfb_settle with route capacitors
----------------------------------------------------

With the route capacitors on outp, outn, vcmfb, vocm and vsum, the cmfb_settle deck's operating
point failed at ss_cold (dynamic and true gmin stepping, source stepping and the transient
operating point), although capacitors are open at DC. The extra entries changed the sparse
matrix's pivot order, and the floating sensing capacitors left gmin stepping no good path. With
only the capacitors on vocm and vsum removed the run passed, so the deck now gives the outputs a
starting guess at 0.417 vdd, as the ota_gain deck does. cmfb_settle then gave 0.4187 mV at
ss_cold (single `signoff sim` runs, extracted OTA and CMFB).

OTA gain with the output common mode 45 mV low
----------------------------------------------

Run at the output common mode that the closed loop settles at in each corner and at that level
+-45 mV, the ota_gain bench gave 65.92 dB at ss_hot with the common mode 45 mV low, against
66 dB (single `signoff sim` run of signoff/ota.toml, extracted OTA). At the bottom of the swing
the NMOS cascodes had about 0.11 V across them, near the 4kT/q that a device in weak inversion
needs at 85 C, while the sinks had the fold node's 0.19 V. The fold reference resistor Rrep_nc
was cut from 6.6 kohm to 5.6 kohm, which lowers the fold node to 0.15 V at tt and 0.16 V at
ss_hot. The lowest gain over the three common modes is now 66.90 dB at ss_hot, 67.90 dB at ff_hot
and 70.33 dB at tt (single runs); 5.9 kohm gave 66.77 dB at ss_hot.

Merged fingers of the extracted OTA
-----------------------------------

To cut the transient benches' CPU, the extracted OTA's 185 finger devices were first summed into
the schematic's 26 devices with ng fingers each. The stability bench at ss_cold then gave
64.70 degrees of phase margin and a feedback factor of 0.807, against 66.08 degrees and 0.831 with
Magic's netlist. Two causes were found. ng changes the model's own finger geometry, so the summed
device is not the drawn one. And the merge dropped Magic's pre_layout=0, so the kit's model added
its own estimate of the gate fringe on top of the extracted wiring, 53 fF more at each OTA input
in a deck of the OTA alone. scripts/merge_fingers.tcl now merges only fingers that are equal in
every parameter, as m copies of one instance with every parameter kept, which is the same
circuit: 45 instances and the stability figures equal to Magic's to five digits.

Gain-boost loop of the common-mode replica
------------------------------------------

The replica's booster was a full copy of the OTA's booster, with its 40/1 pair, driving a cascode
of half the OTA's width. Cut at the replica's cascode gate in the stability bench, its loop had
15.7 degrees of margin at tt, 8.5 at ss_cold, 23.0 at ss_hot and 42.0 at ff_hot, against the
45 degrees that the OTA's boosters are held to (single `signoff sim` runs at tt and ss_cold, the
same deck by hand at ss_hot and ff_hot). Half the gate load doubled the crossover, and the
replica's cascode drains into vcmref, which also drives cm_fold through the cm sink, while the
OTA's drains into a loaded output. The 40/1 pair's gate also loaded cm_fold, whose pole lay near
the crossover. The figures of the attempts below come from the stability and startup benches
with the extracted OTA and CMFB, in single `signoff sim` runs unless a deck run by hand is
named.

* A booster scaled to the half cascode (12.5 uA tail, 20/1 pair, 0.5/0.5 mirror) with wire loads
  on the replica's inner nodes gave 44.9 degrees at ss_cold and 43.9 at ff, 1.26 V, -40 C (the
  cut-loop deck by hand).
* The same with a 7 um by 7 um cap_cmim on cm_gb gave 65.2 degrees at ss_cold, but half the tail
  current now charged a larger load on cm_gb. Start-up went from 40.05 ns to 60.05 ns at tt and
  from 100.05 ns to 120.05 ns at ss_cold. In the startup deck run by hand with its waveforms
  saved, vcmref overshot by 16 mV at tt and 14 mV at ss_cold at the first read after the
  release, and the preset pulled vocm and the outputs down with it.
* A 5/1 pair on the booster's own 25 uA tail and mirror gave 71.6 degrees at ss_cold, but
  start-up went from 40.05 ns to 60.05 ns at ss_hot. In the deck run by hand, vcmref overshot by
  1.7 mV at the second read there, and the output common mode missed that read by 5.8 mV against
  4.7 mV allowed.

The booster now has a 10/1 pair on the 25 uA tail and 1/0.5 mirror of the OTA's booster, which
gives 57.2 degrees at ss_cold and start-up as before, 40.05 ns at tt, ss_hot and ff_hot and
100.05 ns at ss_cold. vcmref stays within 0.34 mV of the level at which the OTA carries no
common-mode current at the four corners and the four crossings, against 0.37 mV with the 40/1
pair (the operating-point deck of the previous entries, run by hand).

Operating point of ota_gain with the new replica booster
--------------------------------------------------------

With the replica's 10/1 booster pair, the ota_gain deck at ff_hot with the output common mode
45 mV high failed dynamic and true gmin stepping and source stepping, and ngspice's transient
fallback did not end within the bench's time-out, in the first CI run at 59cdae3. The deck's
starting guess held the OTA's nodes but none of the replica's, whose fold node closes two loops
through the bias cell. A guess of 0.167 vdd on the replica's fold node, as on the OTA's, gives an
operating point at once there, and the twelve points give the same gains as before, lowest
66.88 dB at ss_hot (single `signoff sim` run of signoff/ota.toml, extracted OTA).
