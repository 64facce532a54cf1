`timescale 1ps/1ps

// The divider word, mode, seed and output delay are read from plusargs, so
// one build serves every run (d_cosim passes its sim_args to vvp).
module stofrac_mod_cosim #(
  parameter int TCO_PS = 150
) (
  input  logic [1:0] din,
  output logic [3:0] dout
);

  logic              div_clk, rst_n;
  logic              frac_en = 1'b1;
  logic [4:0]        n_int = 5'd21;
  logic [19:0]       frac = 20'h80000;
  logic [19:0]       seed = 20'h00001;
  logic signed [3:0] y;
  logic [3:0]        p;
  integer            value;
  integer            tco = TCO_PS;

  assign div_clk = din[1];
  assign rst_n   = din[0];

  initial begin
    if ($value$plusargs("n_int=%d", value)) n_int = value[4:0];
    if ($value$plusargs("frac=%h", value)) frac = value[19:0];
    if ($value$plusargs("seed=%h", value)) seed = value[19:0];
    if ($value$plusargs("frac_en=%d", value)) frac_en = value[0];
    if ($value$plusargs("tco_ps=%d", value)) tco = value;
    $display("stofrac_mod_cosim: n_int=%0d frac=%05h seed=%05h frac_en=%0d tco_ps=%0d",
             n_int, frac, seed, frac_en, tco);
  end

  stofrac_mash mash (
    .div_clk(div_clk), .rst_n(rst_n), .frac_en(frac_en), .hold(1'b0),
    .frac(frac), .seed(seed), .y(y)
  );

  stofrac_modulus modulus (
    .div_clk(div_clk), .rst_n(rst_n), .n_int(n_int), .y(y), .p(p)
  );

  // clock-to-output delay of the logic, in place of the bridges' 1 ns default
  always @(p) dout <= #(tco) p;

endmodule
