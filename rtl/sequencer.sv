module sequencer (
  input  logic clk,
  input  logic pd,
  output logic bias_pd,
  output logic cm_init,
  output logic run,
  output logic sample_valid
);

  logic [1:0] sync;
  logic [1:0] count;

  assign bias_pd = pd;

  // release synchroniser, cleared at once by pd
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // pd is ORed in directly so that the preset does not wait for the flop reset
  assign cm_init = pd | ~run;

  // edges three to five after release
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      count        <= 2'd0;
      sample_valid <= 1'b0;
    end else if (run) begin
      if (count != 2'd2) count <= count + 2'd1;
      if (count == 2'd2) sample_valid <= 1'b1;
    end

endmodule
