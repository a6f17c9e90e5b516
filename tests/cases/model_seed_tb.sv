`timescale 1ns / 1ps

module model_seed_tb;

  real  vdd = 1.2, vss = 0.0, iref = 10.0e-6, inp = 0.5, inn = 0.5;
  real  outp, outn, other_outp, other_outn;
  logic clk = 1'b0, pd = 1'b1, sample_valid, other_valid;

  turret_track named (.vdd, .vss, .inp, .inn, .iref, .outp, .outn, .clk, .pd, .sample_valid);

  turret_track #(.noise_seed_name("another name")) other (
    .vdd, .vss, .inp, .inn, .iref, .outp(other_outp), .outn(other_outn), .clk, .pd,
    .sample_valid(other_valid)
  );

  initial begin
    #1;
    $display("%0d %0d", named.noise_state, other.noise_state);
    $finish;
  end

endmodule
