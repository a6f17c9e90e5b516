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
  assign cm_init = pd | ~armed;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      armed  <= 1'b0;
      steady <= 1'b0;
    end else if (run) begin
      armed  <= 1'b1;
      steady <= armed;
    end

  // the bias holds its stiff restart path for one more clock, so that the switch-over
  // lands after the first flagged sample
  assign restart_n = pd | steady;

  // the hold that follows the first track phase is settled, so the flag is up for the fourth
  // edge. It is launched on the falling edge, which gives a consumer latching on the rising
  // edge half a period of hold margin whatever the clock skew between the two
  always_ff @(negedge clk or posedge pd)
    if (pd) sample_valid <= 1'b0;
    else    sample_valid <= armed;

endmodule
