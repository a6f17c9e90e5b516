module sequencer (
  input  logic clk,
  input  logic pd,
  output logic bias_pd,
  output logic cm_init,
  output logic run,
  output logic sample_valid,
  output logic restart_n
);

  logic [1:0] sync;
  logic       armed;

  assign bias_pd = pd;

  // release synchroniser, cleared at once by pd
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // pd is ORed in directly so that the preset does not wait for the flop reset. The preset
  // lasts until the third edge, through the first track and hold, because the ota's bias
  // needs that long to balance its common-mode current; that first sample is never flagged
  assign cm_init = pd | ~armed;

  // the bias holds its stiff restart path from release until the flag
  assign restart_n = pd | sample_valid;

  // the flag is set by the fourth edge after release, so a consumer latching on the
  // fifth edge sees it together with the first settled sample
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      armed        <= 1'b0;
      sample_valid <= 1'b0;
    end else if (run) begin
      armed        <= 1'b1;
      sample_valid <= armed;
    end

endmodule
