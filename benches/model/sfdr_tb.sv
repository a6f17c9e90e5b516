`timescale 1ns / 1ps

// same stimulus and read-out as the transistor sfdr bench, noise off
module sfdr_tb;

  localparam real period_ns    = 40.0;
  localparam real first_edge_ns = 20.25;
  localparam real frequency_ghz = 29.0 / (64.0 * period_ns);
  localparam real amplitude    = 0.125;
  localparam real common_mode  = 0.5;
  localparam int  count        = 64;

  real  vdd = 1.2, vss = 0.0, iref = 10.0e-6;
  real  inp = common_mode, inn = common_mode;
  real  outp, outn;
  logic clk = 1'b0, pd = 1'b1, sample_valid;

  string path;
  integer file;
  realtime valid_at, read_at;

  turret_track #(.noise_enabled(1'b0)) dut (
    .vdd, .vss, .inp, .inn, .iref, .outp, .outn, .clk, .pd, .sample_valid
  );

  initial begin
    #(first_edge_ns - period_ns / 2);
    forever #(period_ns / 2) clk = ~clk;
  end

  initial #2.25 pd = 1'b0;

  always #0.01 begin
    inp = common_mode + amplitude * $sin(2.0 * 3.14159265358979 * frequency_ghz * $realtime);
    inn = 2.0 * common_mode - inp;
  end

  // the record starts at the edge after the one that raises sample_valid, read 0.2 ns before
  // the start of each clock ramp as in the transistor bench
  initial begin
    if (!$value$plusargs("samples=%s", path)) path = "model_samples.txt";
    file = $fopen(path, "w");
    @(posedge sample_valid);
    valid_at = $realtime;
    read_at = 20.0 + period_ns * $floor((valid_at - 20.0) / period_ns) + period_ns - 0.2;
    #(read_at - $realtime);
    for (int index = 0; index < count; index++) begin
      $fdisplay(file, "%0d %.12e", index, outp - outn);
      #(period_ns);
    end
    $fclose(file);
    $finish;
  end

endmodule
