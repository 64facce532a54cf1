`timescale 1ps/1ps

module stofrac_trim #(
  parameter int unsigned TRIM_K = 1716
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [8:0]  target,
  input  logic [15:0] delta,
  output logic [3:0]  code
);

  // level thresholds, round(2^12 * 1.11^(j - 0.5))
  function automatic logic [14:0] threshold(input logic [3:0] j);
    case (j)
      4'd1:    threshold = 15'd4315;
      4'd2:    threshold = 15'd4790;
      4'd3:    threshold = 15'd5317;
      4'd4:    threshold = 15'd5902;
      4'd5:    threshold = 15'd6551;
      4'd6:    threshold = 15'd7272;
      4'd7:    threshold = 15'd8072;
      4'd8:    threshold = 15'd8959;
      4'd9:    threshold = 15'd9945;
      4'd10:   threshold = 15'd11039;
      4'd11:   threshold = 15'd12253;
      4'd12:   threshold = 15'd13601;
      4'd13:   threshold = 15'd15097;
      4'd14:   threshold = 15'd16758;
      4'd15:   threshold = 15'd18601;
      default: threshold = 15'd0;
    endcase
  endfunction

  // Any 9-bit target times TRIM_K stays below DELTA_MAX * threshold(1), so
  // every delta from DELTA_MAX up gives code 0, and saturating it there keeps
  // the multiplier small without changing a code (204 and 8 bits at 1716).
  localparam int unsigned DELTA_MAX  = (511 * TRIM_K) / 4315 + 1;
  localparam int          DELTA_BITS = $clog2(DELTA_MAX + 1);

  logic [DELTA_BITS-1:0] delta_q;
  logic [3:0]  bit_mask, trial;
  logic [31:0] scaled_target, scaled_delta;

  // The thresholds rise with j, so the number of j that pass is found by
  // successive approximation, one bit a cycle, most significant first.
  assign trial         = code | bit_mask;
  assign scaled_target = 32'(target) * 32'(TRIM_K);
  assign scaled_delta  = 32'(delta_q) * 32'(threshold(trial));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      delta_q  <= '0;
      bit_mask <= 4'd0;
      code     <= 4'd0;
    end else if (start) begin
      delta_q  <= delta >= 16'(DELTA_MAX) ? DELTA_BITS'(DELTA_MAX) : delta[DELTA_BITS-1:0];
      bit_mask <= 4'd8;
      code     <= 4'd0;
    end else if (bit_mask != 4'd0) begin
      if (scaled_target >= scaled_delta)
        code <= trial;
      bit_mask <= bit_mask >> 1;
    end
  end

endmodule
