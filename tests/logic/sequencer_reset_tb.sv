`timescale 1ns/1ps

module sequencer_reset_tb;

  localparam real period = 40.0;

  real vdd = 1.2, vss = 0.0, iref = 10e-6, inp = 0.625, inn = 0.375;
  real outp, outn;
  logic clk, pd;
  logic bias_pd, cm_init, run, sample_valid, restart_n, model_valid;

  sequencer sequencer (.clk, .pd, .bias_pd, .cm_init, .run, .sample_valid, .restart_n);

  turret_track model (
    .vdd, .vss, .inp, .inn, .iref, .outp, .outn, .clk, .pd, .sample_valid(model_valid)
  );

  int checks = 0;
  logic [5:0] unknown = '0;

  task automatic check(string when);
    logic [5:0] outputs = {bias_pd, cm_init, run, sample_valid, restart_n, model_valid};
    string names = "bias_pd cm_init run sample_valid restart_n model.sample_valid";
    checks++;
    if ($isunknown(outputs))
      $display("unknown output: %b in {%s} %s", outputs, names, when);
    for (int i = 0; i < 6; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
  endtask

  task automatic clock(int count, string when);
    repeat (count) begin
      #(period / 2) clk = 1'b1;
      #(period / 2) clk = 1'b0;
      check(when);
    end
  endtask

  // every flop and both inputs start unknown
  initial begin
    #5 pd = 1'b1;
    #5 clk = 1'b0;
    #100 check("with pd high and the clock stopped");
    clock(4, "with pd high and the clock running");
    #7 pd = 1'b0;
    clock(8, "after release");
    #13 pd = 1'b1;
    #1 check("after pd rose again");
    $display("summary checks %0d unknown_outputs %0d", checks, $countones(unknown));
    $finish;
  end

endmodule
