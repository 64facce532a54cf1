`timescale 1ps/1ps

module stofrac_mash (
  input  logic              div_clk,
  input  logic              rst_n,
  input  logic              frac_en,
  input  logic              hold,
  input  logic [19:0]       frac,
  input  logic [19:0]       seed,
  output logic signed [3:0] y
);

  logic [19:0] acc1, acc2, acc3;
  logic        c2_d, c3_d, c3_dd;
  logic        run;

  logic [20:0] sum1, sum2, sum3;
  logic        c1, c2, c3;

  // three cascaded first-order stages
  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[19:0]};
  assign c1 = sum1[20];
  assign c2 = sum2[20];
  assign c3 = sum3[20];

  // error cancellation c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3
  logic signed [3:0] y_net;
  assign y_net = $signed({3'b000, c1})
               + $signed({3'b000, c2}) - $signed({3'b000, c2_d})
               + $signed({3'b000, c3}) - $signed({2'b00, c3_d, 1'b0})
               + $signed({3'b000, c3_dd});
  assign y = (run && frac_en) ? y_net : 4'sd0;

  // The seed is loaded on the first edge after reset and on every edge in
  // integer mode or on hold, because an asynchronous load of a register
  // input would need set/reset flops on every bit of acc1. Holding it while
  // the band search runs the divider fast keeps any state made there out of
  // the locked loop, which starts from the seed.
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1  <= 20'd0;
      acc2  <= 20'd0;
      acc3  <= 20'd0;
      c2_d  <= 1'b0;
      c3_d  <= 1'b0;
      c3_dd <= 1'b0;
      run   <= 1'b0;
    end else if (!run || !frac_en || hold) begin
      acc1  <= {seed[19:1], 1'b1};
      acc2  <= 20'd0;
      acc3  <= 20'd0;
      c2_d  <= 1'b0;
      c3_d  <= 1'b0;
      c3_dd <= 1'b0;
      run   <= frac_en && !hold;
    end else begin
      acc1  <= sum1[19:0];
      acc2  <= sum2[19:0];
      acc3  <= sum3[19:0];
      c2_d  <= c2;
      c3_d  <= c3;
      c3_dd <= c3_d;
    end
  end

endmodule
