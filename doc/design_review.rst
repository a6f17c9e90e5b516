Design review
=============

The architecture was reviewed against the specification before design work began, by reading and
hand calculation. A second reading of the architecture added the cases S1 and S2. Each finding below has
the test or run that covers it. Where that run belongs to later work (the model and the logic
bench), the row says so, and the item stands on the pending list in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Settling budgeted as one pole. At 60 degrees of margin the second pole stretches settling
       from 6.2 to about 8 time constants, and the pair's own capacitance on the summing node
       lowers beta to 0.82 and raises the load to 0.88 pF. At ss_hot the residual reaches 0.7 mV.
     - major
     - Two-pole budget with 70 degrees designed, GBW of 160 MHz into 0.88 pF, loop time constant
       at most 1.8 ns at every corner and a settling error of 0.15 mV.
     - stability prints pm_deg and beta at every corner. settle on the extracted core at ss_hot
       and ss_cold runs with the extracted OTA and CMFB in every sign-off run.
   * - R2
     - Every hold starts from the reset output, so DC inputs at +FS and -FS carry the settling
       error with opposite signs and double it in the pedestal spread.
     - major
     - Pedestal budget of 0.3 mV gain error, 0.3 mV for twice the settling error and 0.1 mV
       injection, which sets the settling target of R1.
     - pedestal and settle at every corner.
   * - R3
     - pd is asynchronous. Released just after a clock edge, the first usable edge comes up to
       40 ns later, and a valid flag on the sixth edge lands past 240 ns.
     - major
     - Bias release and CMFB preset are combinational from pd. sample_valid rises on the fifth
       rising edge after release, counting the synchroniser.
     - wake releases pd just after an edge, mid-period and just before an edge and prints the
       worst. The logic bench with random release phases is later work.
   * - R4
     - A quarter-area hold capacitor as planted fault leaves the noise row met at every corner,
       and the model's noise parameter moves no judged figure.
     - major
     - The planted slip is the 16-unit Cs array instantiated as one unit. The sampled term is
       kT/(beta Cs) from the instantiated capacitance. A second entry fails the rebuilt model
       parameters.
     - noise forms kT/(beta Cs) from the netlist's Cs. The fault one_capacitor_unit fails the
       noise row. Its entry against the rebuilt model parameters comes with the model.
   * - R5
     - Bottom plate on phi1 as planted fault is harmless, because the bottom-plate gate still
       turns off first, and the advance was given between the wrong edges.
     - major
     - The planted slip swaps phi1a and phi1b at the sampler. The advance is taken between the
       bottom-plate gate through its threshold and phi1b through Vin + Vtn at +FS, at least
       0.3 ns at every corner.
     - pedestal prints advance_ns, held to 0.3 ns by the project's advance row. The fault
       swapped_phases fails the pedestal_spread row. With the bootstrapped input switches phi1b
       is their late phase, and the advance is taken against the bootstrapped gate.
   * - R6
     - In hold the summing nodes and the CMFB node have no DC path, so the operating point of an
       .ac or .noise run is set by open-loop current balance and can sit volts away from the
       real state.
     - major
     - Those nodes get a DC path that is open at crossover and reproduces the end-of-hold state.
       Both common modes are printed, and no figure is printed when they differ by more than
       20 mV.
     - stability and noise print the operating-point and transient common modes.
   * - R7
     - With the summing node reset to ground, the flip kicks it below ground and the off
       bottom-plate switch conducts on the high side only.
     - major
     - Summing nodes return to vsum = 0.2 V from the bias block. The input common-mode window
       is Vocm +- 0.05 V.
     - sfdr and pedestal at ss_cold and ff_hot with the input common mode at 0.45 V and 0.55 V,
       by make crossings, recorded in the datasheet.
   * - R8
     - A booster sized for +0.4 V at 1.2 V reaches about 1.68 V at ff_hot, and the pull-down of
       the boosted node holds that for a whole phase.
     - minor
     - Pull-down and precharge devices of the boosters are stacked. Every VGS, VGD and VDS stays
       at or below 1.5 V at ff_hot.
     - function prints stress_v, held to 1.5 V by the project's function_stress row at every
       corner.
   * - R9
     - The offset estimate counted the input pair only. The NMOS sinks add 1.6 to 2.2 mV at the
       input and the total reaches 6 to 8.5 mV at 3 sigma.
     - minor
     - Sinks and sources are sized by their input-referred weight, and the input pair is
       153/0.2 um, whose gm/id near 20 lowers the sinks' share at the input. The three attempts
       are in the design failures.
     - offset with 20 mismatch samples. startup at ss_cold loads the bias with the final OTA.
   * - R10
     - The CPU budget left out the mismatch rows and extraction.
     - minor
     - SFDR warm-up kept short and the offset run short. Every transient bench starts from
       power-down, because the sequencer flip-flops must be cleared, so the warm-up is the
       four clocks of wake-up and the record starts at the edge that raises sample_valid.
     - CI prints its wall time. The sfdr bench runs with the extracted OTA and CMFB at every
       corner, and its CPU time is in the datasheet's bench table.
   * - R11
     - The CM loop was checked in hold only. In track each output carries less capacitance and
       the CM crossover moves up.
     - minor
     - cm_pm_deg is the lower of the track and hold states.
     - stability runs both states.
   * - R12
     - Held samples of a near-Nyquist sine compared with the input spend 2 to 4 mV of the 5 mV
       on tracking and aperture lag alone.
     - major
     - The function stimulus is one period of a full-scale sine at fs/16 over 16 samples,
       compared with the input at the bottom-plate turn-off.
     - function at every corner.
   * - S1
     - A sample flagged by sample_valid can be off by a few millivolts while the wake time still
       passes, because the wake figure alone does not compare the flag with the output.
     - major
     - wake applies a full-scale DC input and counts every sample at or after the edge that
       raises sample_valid that is more than 1 mV from steady state, at each release phase.
     - the project's valid_unsettled row, at most 0, at every corner.
   * - S2
     - The 1.5 V stress bound had no row, and a release in the hold half of the clock could fire
       the flip booster while the outputs still rest near 0 V.
     - major
     - The clock generator starts with a whole track phase after the synchroniser, so no hold
       phase fires before the outputs are reset to Vocm.
     - the project's wake_stress row, at most 1.5 V over all three release phases, at every
       corner.

Review of the first cut
-----------------------

The first cut was reviewed against the specification and the architecture by reading its
schematics, benches and sign-off logs and by calculation, and a second reading ran a few of
the project's benches at other stimuli and corners. Each finding has the test or run below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - sample_valid was set by the fifth rising edge, so a consumer latching the output and the
       flag on the same edge rejected the first settled sample and accepted the next, up to
       240.7 ns after a release inside the synchroniser's recovery window. The wake figure was
       the sequencer's edge count, not an analog figure.
     - major
     - The flag is set by the fourth edge and is high at the fifth, which ends the first settled
       hold (moved one edge earlier by W1). wake prints the analog figure (end of the first hold within 1 mV that stays there)
       and the time to the first sample that a consumer accepts, with a fourth release 0.2 ns
       before an edge and both signs of full scale.
     - wake at every corner: wake_ns (wake row), consumer_wake_ns (project row consumer_wake,
       at most 240 ns) and valid_unsettled (project row, at most 0). The logic bench with
       random release phases belongs to the model and logic work.
   * - D2
     - The startup bench held the OTA with ideal sources. In the whole circuit the OTA's
       common-mode current during the preset flowed through the preset switches into vocm, whose
       source impedance was 7.3 kohm, and the summing nodes pulled vsum down when they first
       connected.
     - major
     - From release until the preset ends, vocm and vsum are tied to a second divider string of a
       sixteenth of the main one's resistance (restart_n from the sequencer), the cascode bias
       replica carries four times its current so that vbpc settles in about 20 ns, the preset
       lasts until the third edge, and vocm and vsum carry 1.9 pF and 2.4 pF.
     - startup in the whole circuit at every corner, judging every bias line, vsum, vocm, vcmfb
       and the output common mode against its value 1 us later.
   * - D3
     - The booster precharge PMOS had its drain on the boosted plate and its well on vdd, so its
       junction was forward-biased by up to 0.49 V in every boosted phase. The gain-boost
       amplifiers of the OTA are feedback loops whose margin was not shown.
     - major
     - The phi1b booster is gone, since the input switches now have their own bootstraps. The
       phi2b booster's pass and precharge PMOS sit in the boosted plate's well, as do each
       bootstrap's pass and precharge PMOS, so the well is never below their p+ regions. The
       booster loops are cut at the cascode gates in the stability bench, and the booster
       mirrors were shortened from 4/2 um to 1/0.5 um, which moved their pole away from the
       booster loop's crossover.
     - function and wake print the largest forward bias of each booster and bootstrap well,
       held to 0.3 V at every corner by the project rows function_junction and wake_junction.
       stability prints booster_pm_deg, held to 45 degrees by the project row booster_stability at every corner.
   * - D4
     - The wake and SFDR plots had no readable axis labels or tick values, and the wake plot's
       floor hid samples below 1 uV.
     - minor
     - Both axes are labelled with units and tick values, level text only because the PNG
       converter drops rotated text, and the wake plot's floor is 1 nV.
     - the plots in doc/plots, redrawn by make plots.
   * - D5
     - The reference bench printed the plain switch's pedestal beside the channel-charge formula,
       but the datasheet showed one point and named overlap capacitance without a figure.
     - minor
     - reference prints the overlap feedthrough term from the model's overlap length and oxide
       (0.45 fF/um at tt) at each input level, and the datasheet tabulates the pedestal against
       input.
     - reference at every corner.
   * - D6
     - The input switch's gate was boosted to a fixed level, so its resistance followed the
       input. The SFDR was lowest at ss_cold and fell by about 4 dB with the input common mode at
       0.55 V.
     - major
     - Each input switch has its own input-tracking bootstrap. In hold a 0.5 pF capacitor is
       charged to vdd, and in track it is placed between the input and the switch's gate, so
       the gate follows the input at about Vin + VDD and the switch's resistance no longer
       depends on the input. The flip switches stay on the boosted phi2b.
     - sfdr at every corner and under five mismatch samples. sfdr and pedestal at ss_cold and
       ff_hot with the input common mode at 0.45 V and 0.55 V, and the other crossings, by make
       crossings, recorded in the datasheet. The lowest SFDR of those runs is 86.8 dB, at ss_cold
       with the common mode at 0.55 V.
   * - D7
     - The clock generator's script wrote its own schematic while the OTA and CMFB scripts shared
       xschem/schematic.tcl.
     - minor
     - One writer serves every generated schematic.
     - duplicates over the tree.
   * - D8
     - CI took 31 minutes on 8 cores before extraction, faults, the model and the flow. The SFDR
       bench alone took about 126 CPU minutes.
     - minor
     - Each transient bench's time step is chosen by a convergence run at tt. The function run
       ends one period after its last sample. The model's transistor
       samples come from four short runs side by side, and its parameter decks also run side by
       side.
     - the datasheet's bench table gives each step, its figure at half the step and the CPU
       time. CI prints its wall time, 2146 s on 8 cores in the last run, over the 30 minutes aimed at.

Review of the wake flag
-----------------------

The sequencer's flag was read again against the wake bench's sample record and the routed
sequencer's timing, while the model and the logic bench were built. Both findings changed the
sequencer.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - W1
     - The clock generator starts with the whole track phase that begins at the third edge, so
       the first settled hold ends at the fourth edge, within 0.02 mV at every corner of the CI
       run at adc1c1d. The flag was first seen high at the fifth, so a consumer skipped the first
       settled sample, and the flag could not be high at exactly the settled edges.
     - major
     - The flag is set at the third edge, and a second flip-flop keeps the restart divider on
       until the fourth edge, so the analog sequence is unchanged.
     - wake at every corner (consumer_wake, valid_unsettled); the logic bench, which counts every
       edge where the flag and a settled sample disagree; the fault early_valid.
   * - W2
     - A flag launched by the rising edge changes 0.41 ns after the edge at the flow's fast
       corner, so a consumer latching on that edge with 0.5 ns of hold time and clock skew saw
       -0.09 ns of hold slack on the routed sequencer.
     - major
     - The flag is launched by the falling edge from the third-edge flip-flop, which gives the
       consumer half a period of hold margin. pd still clears it asynchronously.
     - flow (flow_setup, flow_hold and flow_route rows); wake and the logic bench for the
       consumer's view.

Review of the drawn core
------------------------

The drawn OTA and CMFB, the model, the sequencer bench and the flow were read against the
specification and the plan, and the sign-off logs and the pending list were read a second time.
No case failed a binding row. Each finding has the test or run below, and the figures are from
the CI run that the datasheet names.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - The ota_gain bench held the output common mode at vocm with an ideal loop, while the closed
       loop settled at 442 mV at ss_cold and 549 mV at ff_hot, so the gain over the swing was not
       checked over the swing in use.
     - moderate
     - The bench holds the output common mode at the level that the closed hold loop settles at
       in each corner (a parameter of each corner in signoff/ota.toml, from the stability
       bench) and at that level +-45 mV. The new points found 65.92 dB at ss_hot 45 mV low,
       which lowering the fold reference to 0.15 V repaired (design failures).
     - ota_gain at every corner and three common modes.
   * - E2
     - cmfb_settle ran the drawn CMFB against the OTA's schematic, without its extracted wiring.
     - minor
     - signoff/cmfb.toml lists the OTA with its layout, so the hold loop of cmfb_settle uses
       the extracted OTA.
     - cmfb_settle at every corner.
   * - E3
     - No route between the blocks carried capacitance.
     - minor
     - Estimated route capacitors on outp, outn, vcmfb, vocm, vsum and the sequencer's lines at
       the top level, sized from a floorplan of the drawn blocks in the datasheet. The decks that
       build the hold loop from the blocks include the same routes.
     - stability, settle and cmfb_settle at every corner.
   * - E4
     - The stability, noise and cmfb_settle decks drove phi2b from an ideal source at VDD + 0.4 V,
       while the booster makes VDD + 0.23 V at ff_hot to VDD + 0.39 V at ss_cold.
     - minor
     - cmfb_settle takes every phase from the clock generator. The stability and noise decks run
       the clock generator with a sampler as its load, read phi2b at the end of its third hold,
       and set their phase sources to that level before their own analyses.
     - stability, noise and cmfb_settle at every corner; each prints phi2b_high_v.
   * - E5
     - Documents: the crossings table was misaligned and older than the flag change, the offset
       was given three ways, the README table was older than the last CI run, and two comments
       in bias.sch were untrue.
     - minor
     - make crossings rerun and its table rewritten; the offset given once with its sample
       count and spread beside the 200-seed block run; README and datasheet from one CI run;
       the Mclamp_cm and Cstore_n comments say what the circuit does.
     - make crossings, recorded in the datasheet; README and datasheet against the CI run they
       name.
   * - E6
     - The OTA's sinks and sources were mirrored, not common-centroid, so a linear gradient gave
       a systematic offset.
     - minor
     - Sources and both cascode rows are ABBA rows, and the sinks and common-mode sinks one
       ABCDDCBA row (three-finger and one-finger units).
     - tests/layout_ota.test checks the centroid of every matched pair within 10 nm;
       broken_centroid is still caught; offset at 3 sigma.
   * - E7
     - Start-up missed 100 ns at three corners, because the preset put vcmfb at a fixed vcmref.
     - major
     - vcmref comes from a replica of half of one OTA side whose common-mode sink gate settles
       where that side balances, so the preset and the refresh reference follow the OTA.
     - startup at every corner and crossing, with the startup bench unchanged; wake,
       consumer_wake, valid_unsettled, power_down and active.
   * - E8
     - The model's agreement was undecidable at tt, because the transistor figure moved from
       101.8 dB to 115.3 dB with the simulator's settings.
     - major
     - make convergence runs the transistor reference over reltol, vntol and step and records
       each figure and its CPU. The bench's reference and the model's parameter decks run at
       reltol 1e-6 and vntol 1e-9, 0.58 dB from the converged figure.
     - make convergence, recorded in the datasheet; model_agreement at tt.

Review after closing
--------------------

The common-mode replica, the split benches and the repairs of the drawn core's review were read
again. The row below has its fix and test. The other findings of that reading are not yet taken
up.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The replica's booster, a full OTA booster on half its cascode, had 8.5 degrees at ss_cold,
       and no bench cut its loops.
     - major
     - A 10/1 booster pair, and wire loads on the replica's inner nodes.
     - replica_booster_stability and replica_stability at every corner.
