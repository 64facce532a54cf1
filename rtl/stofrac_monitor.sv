`timescale 1ps/1ps

module stofrac_monitor (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        gate,
  output logic [15:0] count,
  output logic        fresh,

  input  logic        mon_clk,
  input  logic        mon_rst_n
);

  logic        gate_mon, gate_mon_q;
  logic [15:0] count_mon;
  logic        counting_ref, gate_q, seen;

  // mon_clk side
  stofrac_sync gate_sync (
    .clk(mon_clk), .rst_n(mon_rst_n), .d(gate), .q(gate_mon)
  );

  always_ff @(posedge mon_clk or negedge mon_rst_n) begin
    if (!mon_rst_n) begin
      gate_mon_q <= 1'b0;
      count_mon  <= 16'd0;
    end else begin
      gate_mon_q <= gate_mon;
      if (gate_mon && !gate_mon_q)
        count_mon <= 16'd1;
      else if (gate_mon && count_mon != 16'hFFFF)
        count_mon <= count_mon + 16'd1;
    end
  end

  // hand-back to ref_clk
  // The count stops on the mon_clk edge that lowers gate_mon, and gate_mon
  // comes back through two ref_clk flops, so count_mon has been still for at
  // least one ref_clk cycle when it is taken as a whole word.
  stofrac_sync counting_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(gate_mon), .q(counting_ref)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gate_q <= 1'b0;
      seen   <= 1'b0;
      fresh  <= 1'b0;
      count  <= 16'd0;
    end else begin
      gate_q <= gate;
      if (gate && !gate_q) begin
        seen  <= 1'b0;
        fresh <= 1'b0;
      end else if (counting_ref) begin
        seen <= 1'b1;
      end else if (seen && !gate) begin
        seen  <= 1'b0;
        fresh <= 1'b1;
        count <= count_mon;
      end
    end
  end

endmodule
