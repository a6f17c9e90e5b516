`timescale 1ns/1ps

module turret_track_tb;

  localparam real period = 40.0;
  localparam real first_edge = 20.0;
  localparam real read_ahead = 0.2;
  localparam real full_scale = 0.25;
  localparam real settled_limit = 1e-3;
  localparam real accept_limit = 240.0;
  localparam int  release_count = 80;
  localparam int  printed_misses = 20;
  localparam string seed_name = "pd release phases";

  // recovery and removal of sg13g2_dfrbpq_1 from the typical 1.2 V liberty, largest entry of
  // each table, so that releases land on both sides of an edge inside the unsafe window
  localparam real recovery = 0.566;
  localparam real removal = 0.037;

  // inputs below 20 mV are not drawn, because the unsettled samples at edges 1 to 3 are near
  // 0 V and would then read as settled
  localparam real smallest_input = 0.02;

  real vdd = 1.2, vss = 0.0, iref = 10e-6;
  real inp = 0.5, inn = 0.5;
  real outp, outn, reference_outp, reference_outn;
  logic clk = 1'b0, pd, reference_pd;
  logic sample_valid, reference_valid;

  // noise off in both copies, so that a settled sample cannot miss the 1 mV window on a draw
  turret_track #(.noise_enabled(1'b0)) dut (
    .vdd, .vss, .inp, .inn, .iref, .outp, .outn, .clk, .pd, .sample_valid
  );

  // a second copy that stays awake gives the settled output for the present input
  turret_track #(.noise_enabled(1'b0)) reference (
    .vdd, .vss, .inp, .inn, .iref, .outp(reference_outp), .outn(reference_outn),
    .clk, .pd(reference_pd), .sample_valid(reference_valid)
  );

  integer seed = 0;
  int releases = 0;
  int edges = 0;
  int failures = 0;
  int pulses = 0;
  real release_time = 0.0;
  bit accepted = 1'b0;
  bit late = 1'b0;
  int edge_index = 0;
  real latest_accept = 0.0;

  function automatic integer name_seed(string name);
    integer value = 0;
    for (int i = 0; i < name.len(); i++)
      value = value * 31 + name[i];
    return value;
  endfunction

  function automatic real uniform();
    return ($random(seed) & 32'h7fff_ffff) / 2147483648.0;
  endfunction

  function automatic real next_edge(real time_now);
    int count = $rtoi((time_now - first_edge) / period) + 1;
    real upcoming = first_edge + count * period;
    if (upcoming - period > time_now) upcoming = upcoming - period;
    return upcoming;
  endfunction

  task automatic miss(string what);
    failures++;
    if (failures <= printed_misses)
      $display("miss at %0.3f ns, release %0d: %s", $realtime, releases, what);
  endtask

  // clock, read-out and per-edge checks
  initial begin
    real sample, steady, elapsed;
    logic flag;
    bit settled;
    #(first_edge - read_ahead);
    forever begin
      sample = outp - outn;
      steady = reference_outp - reference_outn;
      #(read_ahead);
      flag = sample_valid;

      if (pd === 1'b0) begin
        edges++;
        edge_index++;
        elapsed = $realtime - release_time;
        settled = (sample - steady <= settled_limit) && (steady - sample <= settled_limit);
        if (flag !== settled)
          miss($sformatf("edge %0d: flag %b with sample %0.5f V against steady %0.5f V",
                         edge_index, flag, sample, steady));
        if (flag === 1'b1 && !accepted) begin
          accepted = 1'b1;
          if (elapsed > latest_accept) latest_accept = elapsed;
          if (elapsed > accept_limit)
            miss($sformatf("first sample accepted %0.3f ns after release", elapsed));
        end else if (!accepted && !late && elapsed > accept_limit) begin
          late = 1'b1;
          miss($sformatf("no sample accepted within %0.0f ns", accept_limit));
        end
      end else if (flag !== 1'b0) begin
        miss($sformatf("flag %b at an edge in power-down", flag));
      end

      if (releases > 0 && reference_valid !== 1'b1)
        miss("the reference copy is not settled");

      clk = 1'b1;
      #(period / 2) clk = 1'b0;
      #(period / 2 - read_ahead);
    end
  end

  always @(posedge sample_valid)
    if (pd === 1'b1) miss("flag rose in power-down");

  task automatic wake(real delay);
    #(delay);
    pd = 1'b0;
    releases++;
    release_time = $realtime;
    accepted = 1'b0;
    late = 1'b0;
    edge_index = 0;
  endtask

  // pd rises at least 1 ns from any edge, so the flag must fall with no clock
  task automatic power_down(real earliest);
    real target = earliest;
    real phase = target - (next_edge(target) - period);
    if (phase < 1.0) target = target + 1.0;
    else if (phase > period - 1.0) target = target + 2.0;
    #(target - $realtime);
    if (!accepted && !late && $realtime - release_time > accept_limit)
      miss($sformatf("no sample accepted within %0.0f ns", accept_limit));
    pd = 1'b1;
    #0.5;
    if (sample_valid !== 1'b0)
      miss($sformatf("flag %b 0.5 ns after pd rose", sample_valid));
  endtask

  // stimulus
  initial begin
    real input_voltage, upcoming, delay, width;
    int style;

    // both copies start unknown, so pd must rise as an edge to clear their flops
    seed = name_seed(seed_name);
    #1 pd = 1'b1;
    reference_pd = 1'b1;
    #4 reference_pd = 1'b0;
    #(4 * period);

    for (int r = 0; r < release_count; r++) begin
      input_voltage = (r % 5 == 0) ? full_scale
                    : smallest_input + (full_scale - smallest_input) * uniform();
      if (uniform() < 0.5) input_voltage = -input_voltage;
      inp = 0.5 + input_voltage / 2;
      inn = 0.5 - input_voltage / 2;
      #(2 * period);

      style = r % 4;
      upcoming = next_edge($realtime);
      if (upcoming - $realtime < 1.0) upcoming += period;
      case (style)
        0, 3: delay = upcoming - $realtime + 0.002 + (period - 0.004) * uniform();
        1:    delay = upcoming - $realtime - 0.001 - (recovery - 0.001) * uniform();
        2:    delay = upcoming - $realtime + 0.001 + (removal - 0.001) * uniform();
      endcase
      wake(delay);

      // pd pulse before the flag can rise at the third edge
      if (style == 3) begin
        delay = (next_edge($realtime) - $realtime + 2 * period - 0.5) * uniform();
        #(delay);
        if (sample_valid === 1'b0) pulses++;
        pd = 1'b1;
        width = 1.0 + 59.0 * uniform();
        wake(width);
      end

      power_down($realtime + 250.0 + 80.0 * uniform());
    end

    #(2 * period);
    $display("summary releases %0d pulses %0d edges %0d failures %0d latest_accept_ns %0.3f",
             releases, pulses, edges, failures, latest_accept);
    $finish;
  end

endmodule
