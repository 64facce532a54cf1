`timescale 1ps/1ps

module stofrac_regs #(
  parameter logic [4:0]  N_INT_RESET = 5'd21,
  parameter logic [19:0] FRAC_RESET  = 20'h80000,
  parameter logic [19:0] SEED_RESET  = 20'h00001
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic [4:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic        enable,
  output logic        frac_en,
  output logic        auto_recal,
  output logic        test_mode,
  output logic        short_gate,
  output logic        start,
  output logic [4:0]  n_int,
  output logic [19:0] frac,
  output logic [19:0] seed,
  output logic        band_ovr,
  output logic [3:0]  band_override,
  output logic        trim_ovr,
  output logic [3:0]  trim_override,
  output logic        override_changed,

  input  logic        lock,
  input  logic        lol_event,
  input  logic        cal_done,
  input  logic        cal_fail_event,
  input  logic        lock_fail_event,
  input  logic [3:0]  band,
  input  logic [3:0]  trim,
  input  logic [3:0]  state,
  input  logic [15:0] monitor_count,
  input  logic        monitor_valid,
  input  logic        monitor_short,
  output logic        irq
);

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] DIVIDER  = 3'd1;
  localparam logic [2:0] SEED     = 3'd2;
  localparam logic [2:0] OVERRIDE = 3'd3;
  localparam logic [2:0] STATUS   = 3'd4;
  localparam logic [2:0] MONITOR  = 3'd5;

  logic [2:0] index;
  logic       write;
  logic       refused;
  logic       lol;
  logic       cal_fail;
  logic       lock_fail;
  logic       n_error;
  logic       clear;
  logic [4:0] new_n_int;
  logic [12:0] gate_cycles;
  logic       new_frac_en;

  assign index  = paddr[4:2];
  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  // n_int must stay in 19 to 24, and 24 only in integer mode
  assign new_n_int   = pwdata[24:20];
  assign new_frac_en = pwdata[1];
  always_comb begin
    refused = 1'b0;
    if (index == DIVIDER)
      refused = new_n_int < 5'd19 || new_n_int > 5'd24 || (new_n_int == 5'd24 && frac_en);
    else if (index == CTRL)
      refused = n_int == 5'd24 && new_frac_en;
  end

  assign pslverr = write && refused;

  // sticky bits are written 1 to clear, and a new event wins over the clear
  assign clear = write && index == STATUS;

  // writes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b0;
      frac_en          <= 1'b0;
      auto_recal       <= 1'b0;
      test_mode        <= 1'b0;
      short_gate       <= 1'b0;
      start            <= 1'b0;
      n_int            <= N_INT_RESET;
      frac             <= FRAC_RESET;
      seed             <= {SEED_RESET[19:1], 1'b1};
      band_ovr         <= 1'b0;
      band_override    <= 4'd0;
      trim_ovr         <= 1'b0;
      trim_override    <= 4'd7;
      override_changed <= 1'b0;
      lol              <= 1'b0;
      cal_fail         <= 1'b0;
      lock_fail        <= 1'b0;
      n_error          <= 1'b0;
    end else begin
      start            <= 1'b0;
      override_changed <= 1'b0;

      if (write && refused)
        n_error <= 1'b1;
      else if (clear && pwdata[16])
        n_error <= 1'b0;

      if (lol_event)
        lol <= 1'b1;
      else if (clear && pwdata[1])
        lol <= 1'b0;

      if (cal_fail_event)
        cal_fail <= 1'b1;
      else if (clear && pwdata[3])
        cal_fail <= 1'b0;

      if (lock_fail_event)
        lock_fail <= 1'b1;
      else if (clear && pwdata[17])
        lock_fail <= 1'b0;

      if (write && !refused) begin
        case (index)
          CTRL: begin
            enable     <= pwdata[0];
            frac_en    <= pwdata[1];
            auto_recal <= pwdata[2];
            test_mode  <= pwdata[3];
            start      <= pwdata[4];
            short_gate <= pwdata[5];
          end
          DIVIDER: begin
            n_int <= new_n_int;
            frac  <= pwdata[19:0];
          end
          SEED:
            seed <= {pwdata[19:1], 1'b1};
          OVERRIDE: begin
            override_changed <= {trim_ovr, trim_override, band_ovr, band_override} !=
                                {pwdata[12:8], pwdata[4:0]};
            band_override <= pwdata[3:0];
            band_ovr      <= pwdata[4];
            trim_override <= pwdata[11:8];
            trim_ovr      <= pwdata[12];
          end
          default: ;
        endcase
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      irq <= 1'b0;
    else
      irq <= lol || cal_fail || lock_fail;
  end

  // reads
  assign gate_cycles = monitor_short ? 13'd256 : 13'd4096;

  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite) begin
      case (index)
        CTRL:     prdata = {26'd0, short_gate, 1'b0, test_mode, auto_recal, frac_en, enable};
        DIVIDER:  prdata = {7'd0, n_int, frac};
        SEED:     prdata = {12'd0, seed};
        OVERRIDE: prdata = {19'd0, trim_ovr, trim_override, 3'd0, band_ovr, band_override};
        STATUS:   prdata = {14'd0, lock_fail, n_error, state, trim, band,
                                cal_fail, cal_done, lol, lock};
        MONITOR:  prdata = {2'd0, gate_cycles, monitor_valid, monitor_count};
        default:  prdata = 32'd0;
      endcase
    end
  end

endmodule
