`timescale 1ps/1ps

module stofrac_shadow #(
  parameter logic [4:0]  N_INT_RESET = 5'd21,
  parameter logic [19:0] FRAC_RESET  = 20'h80000,
  parameter logic [19:0] SEED_RESET  = 20'h00001
) (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic [4:0]  n_int_in,
  input  logic [19:0] frac_in,
  input  logic [19:0] seed_in,
  input  logic        frac_en_in,
  output logic        loaded,
  output logic [4:0]  loaded_n_int,
  output logic [19:0] loaded_frac,
  output logic        loaded_frac_en,

  input  logic        div_clk,
  input  logic        div_rst_n,
  output logic [4:0]  n_int,
  output logic [19:0] frac,
  output logic [19:0] seed,
  output logic        frac_en
);

  logic [4:0]  hold_n_int;
  logic [19:0] hold_frac, hold_seed;
  logic        hold_frac_en;
  logic        request, acknowledge, acknowledge_ref;
  logic        request_div, request_div_q;
  logic        busy, changed;

  // ref_clk side
  // The hold copy stays still from the request toggle until the
  // acknowledge returns, so the div_clk side may take it as a whole word.
  assign busy    = request != acknowledge_ref;
  assign changed = n_int_in != hold_n_int || frac_in != hold_frac ||
                   seed_in != hold_seed || frac_en_in != hold_frac_en;

  stofrac_sync acknowledge_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d(acknowledge), .q(acknowledge_ref)
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      hold_n_int   <= N_INT_RESET;
      hold_frac    <= FRAC_RESET;
      hold_seed    <= {SEED_RESET[19:1], 1'b1};
      hold_frac_en <= 1'b0;
      request      <= 1'b0;
    end else if (!busy && changed) begin
      hold_n_int   <= n_int_in;
      hold_frac    <= frac_in;
      hold_seed    <= seed_in;
      hold_frac_en <= frac_en_in;
      request      <= !request;
    end
  end

  // The load is reported for one cycle while the hold copy still shows the
  // word that was loaded, since a new word can be taken at the end of it.
  logic acknowledge_ref_q;
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n)
      acknowledge_ref_q <= 1'b0;
    else
      acknowledge_ref_q <= acknowledge_ref;
  end

  assign loaded = acknowledge_ref != acknowledge_ref_q;

  assign loaded_n_int   = hold_n_int;
  assign loaded_frac    = hold_frac;
  assign loaded_frac_en = hold_frac_en;

  // div_clk side
  stofrac_sync request_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d(request), .q(request_div)
  );

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      request_div_q <= 1'b0;
      n_int         <= N_INT_RESET;
      frac          <= FRAC_RESET;
      seed          <= {SEED_RESET[19:1], 1'b1};
      frac_en       <= 1'b0;
    end else begin
      request_div_q <= request_div;
      if (request_div != request_div_q) begin
        n_int   <= hold_n_int;
        frac    <= hold_frac;
        seed    <= hold_seed;
        frac_en <= hold_frac_en;
      end
    end
  end

  assign acknowledge = request_div_q;

endmodule
