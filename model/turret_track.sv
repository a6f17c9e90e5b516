`timescale 1ns / 1ps

`ifndef TURRET_TRACK_VIEW
`define TURRET_TRACK_VIEW "turret_track_tt.svh"
`endif

module turret_track #(
  parameter bit    noise_enabled   = 1'b1,
  parameter string noise_seed_name = "held sample noise"
) (
  input  real  vdd, vss, inp, inn, iref,
  output real  outp, outn,
  input  logic clk, pd,
  output logic sample_valid
);

  `include `TURRET_TRACK_VIEW

  localparam real time_step_ns = 0.01;

  // wake-up sequencer
  logic bias_pd, cm_init, run, restart_n;

  sequencer wake_sequencer (
    .clk          (clk),
    .pd           (pd),
    .bias_pd      (bias_pd),
    .cm_init      (cm_init),
    .run          (run),
    .sample_valid (sample_valid),
    .restart_n    (restart_n)
  );

  // bias restart
  realtime released_at = 0.0;
  logic    bias_ready  = 1'b0;

  always @(negedge bias_pd) released_at = $realtime;

  // clock generator enables
  // track_enable is open while clk is low and hold_enable while clk is high, as in the clkgen
  // latches, so run rising at a clock edge starts the generator with a whole track phase
  logic track_enable = 1'b0;
  logic hold_enable  = 1'b0;

  always @(clk or run)
    if (run !== 1'b1)       track_enable = 1'b0;
    else if (clk === 1'b0)  track_enable = 1'b1;

  always @(clk or track_enable)
    if (!track_enable)      hold_enable = 1'b0;
    else if (clk === 1'b1)  hold_enable = 1'b1;

  // phases
  logic    tracking = 1'b0;
  logic    holding  = 1'b0;
  real     plate_p = 0.0, plate_n = 0.0;
  real     sampled = 0.0, target = 0.0;
  integer  noise_state;

  function automatic integer name_seed(string name);
    integer value = 0;
    for (int i = 0; i < name.len(); i++)
      value = value * 31 + name[i];
    return value;
  endfunction

  initial noise_state = name_seed(noise_seed_name);

  function automatic real tracking_tau(input real level, input real plate);
    real deviation;
    deviation = level - input_cm_v;
    if (level >= plate)
      return rise_tau_ns + rise_tau_slope_ns_per_v * deviation
             + rise_tau_curve_ns_per_v2 * deviation * deviation;
    return fall_tau_ns + fall_tau_slope_ns_per_v * deviation
           + fall_tau_curve_ns_per_v2 * deviation * deviation;
  endfunction

  function automatic real held_value(input real level);
    return offset_v + gain * level + square_per_v * level * level
           + cube_per_v2 * level * level * level;
  endfunction

  always @(posedge clk) begin
    holding = 1'b0;
    if (track_enable) begin
      #(track_delay_ns);
      tracking = track_enable;
    end
  end

  // the sample freezes when the bottom plate opens, before the hold phase starts
  always @(negedge clk) begin
    if (tracking) begin
      #(sample_delay_ns);
      sampled  = plate_p - plate_n;
      tracking = 1'b0;
      target   = held_value(sampled);
      if (noise_enabled)
        target += 1.0e-9 * $dist_normal(noise_state, 0, $rtoi(1.0e3 * noise_uvrms));
      #(hold_delay_ns - sample_delay_ns);
      holding = hold_enable;
    end
  end

  always @(posedge pd) begin
    tracking = 1'b0;
    holding  = 1'b0;
  end

  // outputs
  real difference = 0.0;
  real common     = 0.0;
  real common_target, step, limit;

  initial begin
    outp = 0.0;
    outn = 0.0;
  end

  always #(time_step_ns) begin
    bias_ready = (bias_pd === 1'b0) && ($realtime - released_at >= bias_start_ns);

    if (tracking) begin
      plate_p += (inp - plate_p) * (1.0 - $exp(-time_step_ns / tracking_tau(inp, plate_p)));
      plate_n += (inn - plate_n) * (1.0 - $exp(-time_step_ns / tracking_tau(inn, plate_n)));
      difference = 0.0;
    end else if (holding && bias_ready) begin
      step  = (target - difference) * (1.0 - $exp(-time_step_ns / settle_tau_ns));
      limit = slew_v_per_ns * time_step_ns;
      if (step > limit)  step = limit;
      if (step < -limit) step = -limit;
      difference += step;
    end
    if (!bias_ready)
      difference = 0.0;

    common_target = bias_ready ? vss + output_cm_per_vdd * (vdd - vss) : vss;
    common += (common_target - common) * (1.0 - $exp(-time_step_ns / settle_tau_ns));

    outp = common + difference / 2.0;
    outn = common - difference / 2.0;

    // the input plates follow the outputs through the flip switches in hold
    if (holding) begin
      plate_p = outp;
      plate_n = outn;
    end
  end

endmodule
