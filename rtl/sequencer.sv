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
  logic       steady;

  assign bias_pd = pd;

  // release synchroniser, cleared at once by pd
  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // pd is ORed in directly so that the preset does not wait for the flop reset. The preset
  // lasts until the third edge, where the clock generator's first track phase begins,
  // because the ota's bias needs that long to balance its common-mode current
  assign cm_init = pd | ~sample_valid;

  // the hold that follows the first track phase is settled, so the edge that ends the
  // preset raises the flag, and a consumer latching on the fourth edge takes that sample
  // together with the flag
  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      sample_valid <= 1'b0;
      steady       <= 1'b0;
    end else if (run) begin
      sample_valid <= 1'b1;
      steady       <= sample_valid;
    end

  // the bias holds its stiff restart path for one more clock, so that the switch-over
  // lands after the first flagged sample
  assign restart_n = pd | steady;

endmodule
