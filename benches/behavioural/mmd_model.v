`timescale 1ps/1ps

// stand-in divider: a division's ratio is 16 + p, with p taken at the edge that starts it
module mmd_model #(parameter WIDTH = 8) (
    input        clock,
    input  [3:0] p,
    output       out
);
  reg [4:0] count = 5'd0;
  reg [4:0] ratio = 5'd21;
  reg divided = 1'b0;

  always @(posedge clock) begin
    if (count >= ratio - 5'd1) begin
      count <= 5'd0;
      ratio <= 5'd16 + {1'b0, p};
      divided <= 1'b1;
    end else begin
      count <= count + 5'd1;
      if (count == WIDTH - 1) divided <= 1'b0;
    end
  end

  // the output delay sits in the event simulator, since Icarus can't step back with ngspice
  assign out = divided;
endmodule

// one Icarus model a run, so the stand-in divider shares the modulator's
module mmd_logic (
    input  [1:0] din,
    output [4:0] dout
);
  wire rst_n = din[0];
  wire ring = din[1];
  wire divided;
  wire [3:0] p;

  stofrac_mod_cosim modulator (.din({divided, rst_n}), .dout(p));
  mmd_model divider (.clock(ring), .p(p), .out(divided));

  assign dout = {p, divided};
endmodule
