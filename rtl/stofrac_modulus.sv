`timescale 1ps/1ps

// The reset value gives a ratio of 21, the nearest to lock at N = 21.5.
module stofrac_modulus #(
  parameter logic [3:0] P_RESET = 4'd5
) (
  input  logic              div_clk,
  input  logic              rst_n,
  input  logic [4:0]        n_int,
  input  logic signed [3:0] y,
  output logic [3:0]        p
);

  logic signed [6:0] ratio;
  logic [3:0]        p_next;

  assign ratio = $signed({2'b00, n_int}) + $signed({{3{y[3]}}, y}) - 7'sd16;

  // clamp to the divider's legal span 16 to 27
  assign p_next = (ratio < 7'sd0)  ? 4'd0 :
                  (ratio > 7'sd11) ? 4'd11 : ratio[3:0];

  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n)
      p <= P_RESET;
    else
      p <= p_next;
  end

endmodule
