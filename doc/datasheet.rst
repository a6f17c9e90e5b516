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
at once and the common-mode feedback is preset to its references, without waiting for a clock. Two
flip-flops on clk synchronise the release, the clock generator starts with a whole track phase,
and sample_valid rises on the fifth rising edge of clk after the release.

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
     - asynchronous
   * - iref
     - analog input
     - 10 uA into the pin
     - stays on in power-down, not counted in the power-down current
   * - sample_valid
     - digital output
     - high once samples are settled
     - low in power-down

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Content
   * - sampler
     - NMOS input switches (20/0.13 um, boosted gate), NMOS bottom-plate switches to vsum
       (10/0.13 um), NMOS flip switches (16/0.13 um, boosted gate), output reset switch, and two
       sampling capacitors of 16 cap_cmim units of 62.5 fF each
   * - ota
     - PMOS-input fully differential folded cascode with gain-boosted NMOS cascodes, common-mode
       control on part of the NMOS sinks
   * - cmfb
     - switched-capacitor common-mode feedback with 100 fF sensing and 50 fF refresh capacitors
       per side, preset while cm_init is high
   * - bias
     - cascode biases from iref, Vocm, vsum and the common-mode reference, with power-down clamps
       and charge kept for a fast restart
   * - clkgen
     - non-overlapping phase generator with the advanced phase phi1a and bootstrapped boosters for
       phi1b and phi2b
   * - sequencer
     - SystemVerilog wake-up logic, mapped to sg13g2_stdcell and simulated as the kit's
       transistor netlists

Changes from the published circuit
----------------------------------

The circuit follows the fully differential bottom-plate track-and-hold of Johns and Martin,
Sample-and-Holds, slides 8 to 12. That circuit assumes switches that conduct at every signal
level. A 1.2 V process with one threshold per device type does not give that: an NMOS switch of
10/0.13 um with its gate at VDD has 157 ohm at 0.3 V but 6.8 kohm at 0.6 V at ss, 1.14 V and
-40 C, and a transmission gate has a dead zone near mid-supply. Each switch is therefore placed
on a node whose voltage suits it.

* The input and flip switches carry the signal at 0.5 V +- 0.125 V and have their gates boosted
  to about VDD + 0.4 V. The boosters are stacked so that no device sees more than 1.5 V at the
  fast corner.
* The summing nodes are not reset to ground but to vsum = 0.2 V. At the flip they are kicked
  down by about 0.68 (Vin - Vocm), which stays above 0 V, so the off bottom-plate switches never
  conduct in hold.
* The input common mode equals the output common mode, so the summing nodes return to vsum in
  hold with no common-mode step, and the PMOS input pair of the OTA keeps its headroom.
* The published circuit is clocked freely. Here a sequencer releases the bias, presets the
  common-mode feedback and flags the first settled sample after power-down.

Results
-------

The table lists each row of the specification with the figure of the last sign-off run. Every
figure comes from the schematics of the five blocks with the sequencer as kit cells; none comes
from an extracted layout or from the model yet.

