`timescale 1ns / 1ps

module wake_tb;

  localparam real period_ns = 40.0;
  localparam real first_edge_ns = 20.25;
  localparam int  edges = 10;

  logic clk = 1'b0;
  real  vdd = 1.2, vss = 0.0, iref = 10.0e-6;

  initial begin
    #(first_edge_ns - period_ns / 2);
    forever #(period_ns / 2) clk = ~clk;
  end

  // releases 1 ns after an edge, mid-period, 0.5 ns and 0.2 ns before an edge, at +FS and -FS
  for (genvar copy = 0; copy < 8; copy++) begin : copies
    real  release_ns, inp, inn, outp, outn;
    logic pd, valid;
    int   count;

    initial begin
      case (copy % 4)
        0: release_ns = 21.25;
        1: release_ns = 40.25;
        2: release_ns = 59.75;
        3: release_ns = 100.05;
      endcase
      inp = copy < 4 ? 0.625 : 0.375;
      inn = copy < 4 ? 0.375 : 0.625;
      pd  = 1'b1;
      #(release_ns);
      pd = 1'b0;
    end

    turret_track #(.noise_enabled(1'b0)) dut (
      .vdd(vdd), .vss(vss), .inp(inp), .inn(inn), .iref(iref), .outp(outp), .outn(outn),
      .clk(clk), .pd(pd), .sample_valid(valid)
    );

    // read 0.2 ns before every rising edge after release
    initial begin
      count = 0;
      #(first_edge_ns - 0.2);
      while (count < edges) begin
        if ($realtime + 0.2 > release_ns) begin
          count++;
          $display("copy %0d release_ns %.2f edge %0d held_mv %.4f valid %0d",
                   copy, release_ns, count, 1.0e3 * (outp - outn), valid);
        end
        #(period_ns);
      end
    end
  end

  initial #(first_edge_ns + (edges + 4) * period_ns) $finish;

endmodule
