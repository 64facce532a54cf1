`timescale 1ps/1ps

module stofrac_ctrl #(
  parameter int unsigned TRIM_K = 1716
) (
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        mon_clk,
  input  logic        rst_n,

  input  logic [4:0]  paddr,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  output logic [3:0]  band,
  output logic [3:0]  trim,
  output logic [3:0]  p,
  output logic        en,
  output logic        cal,
  output logic [2:0]  sel,
  output logic        pre,
  output logic        lock,
  output logic        irq
);

  localparam logic [4:0]  N_INT_RESET = 5'd21;
  localparam logic [19:0] FRAC_RESET  = 20'h80000;
  localparam logic [19:0] SEED_RESET  = 20'h00001;

  logic ref_rst_n, div_rst_n, mon_rst_n;

  logic        enable, frac_en, auto_recal, test_mode, short_gate, start;
  logic [4:0]  n_int;
  logic [19:0] frac, seed;
  logic        band_ovr, trim_ovr, override_changed;
  logic [3:0]  band_override, trim_override;

  logic        divider_loaded, loaded_frac_en;
  logic [4:0]  loaded_n_int;
  logic [19:0] loaded_frac;

  logic [4:0]  div_n_int;
  logic [19:0] div_frac, div_seed;
  logic        div_frac_en, div_cal;
  logic signed [3:0] y;

  logic        gate, count_fresh;
  logic [15:0] count;
  logic        detect, locked, lol;
  logic [3:0]  state;
  logic        cal_done, cal_fail, cal_fail_event, lock_fail_event;
  logic [15:0] monitor_count;
  logic        monitor_valid, monitor_short;

  // resets
  stofrac_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  stofrac_reset_sync div_reset (.clk(div_clk), .rst_n(rst_n), .rst_n_sync(div_rst_n));
  stofrac_reset_sync mon_reset (.clk(mon_clk), .rst_n(rst_n), .rst_n_sync(mon_rst_n));

  // registers
  stofrac_regs #(
    .N_INT_RESET(N_INT_RESET), .FRAC_RESET(FRAC_RESET), .SEED_RESET(SEED_RESET)
  ) regs (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .enable(enable), .frac_en(frac_en), .auto_recal(auto_recal), .test_mode(test_mode),
    .short_gate(short_gate), .start(start), .n_int(n_int), .frac(frac), .seed(seed),
    .band_ovr(band_ovr), .band_override(band_override),
    .trim_ovr(trim_ovr), .trim_override(trim_override), .override_changed(override_changed),
    .lock(lock), .lol_event(lol), .cal_done(cal_done),
    .cal_fail_event(cal_fail_event), .lock_fail_event(lock_fail_event),
    .band(band), .trim(trim), .state(state),
    .monitor_count(monitor_count), .monitor_valid(monitor_valid), .monitor_short(monitor_short),
    .irq(irq)
  );

  // divider word into div_clk
  stofrac_shadow #(
    .N_INT_RESET(N_INT_RESET), .FRAC_RESET(FRAC_RESET), .SEED_RESET(SEED_RESET)
  ) shadow (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .n_int_in(n_int), .frac_in(frac), .seed_in(seed), .frac_en_in(frac_en),
    .loaded(divider_loaded), .loaded_n_int(loaded_n_int), .loaded_frac(loaded_frac),
    .loaded_frac_en(loaded_frac_en),
    .div_clk(div_clk), .div_rst_n(div_rst_n),
    .n_int(div_n_int), .frac(div_frac), .seed(div_seed), .frac_en(div_frac_en)
  );

  // modulator, held at its seed while cal is high
  stofrac_sync #(.RESET(1'b1)) cal_sync (
    .clk(div_clk), .rst_n(div_rst_n), .d(cal), .q(div_cal)
  );

  stofrac_mash mash (
    .div_clk(div_clk), .rst_n(div_rst_n), .frac_en(div_frac_en), .hold(div_cal),
    .frac(div_frac), .seed(div_seed), .y(y)
  );

  stofrac_modulus modulus (
    .div_clk(div_clk), .rst_n(div_rst_n), .n_int(div_n_int), .y(y), .p(p)
  );

  // calibration
  stofrac_sequencer #(.TRIM_K(TRIM_K)) sequencer (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(enable), .start(start), .auto_recal(auto_recal), .test_mode(test_mode),
    .short_gate(short_gate), .n_int(n_int), .frac(frac), .frac_en(frac_en),
    .divider_loaded(divider_loaded), .loaded_n_int(loaded_n_int),
    .loaded_frac(loaded_frac), .loaded_frac_en(loaded_frac_en),
    .band_ovr(band_ovr), .band_override(band_override),
    .trim_ovr(trim_ovr), .trim_override(trim_override), .override_changed(override_changed),
    .gate(gate), .count(count), .count_fresh(count_fresh),
    .detect(detect), .locked(locked), .lol(lol),
    .en(en), .cal(cal), .pre(pre), .sel(sel), .band(band), .trim(trim),
    .state(state), .cal_done(cal_done), .cal_fail(cal_fail),
    .cal_fail_event(cal_fail_event), .lock_fail_event(lock_fail_event),
    .monitor_count(monitor_count), .monitor_valid(monitor_valid), .monitor_short(monitor_short)
  );

  stofrac_monitor monitor (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .gate(gate),
    .count(count), .fresh(count_fresh),
    .mon_clk(mon_clk), .mon_rst_n(mon_rst_n)
  );

  // lock
  stofrac_lock lock_detect (
    .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .run(detect),
    .locked(locked), .lol(lol),
    .div_clk(div_clk), .div_rst_n(div_rst_n)
  );

  assign lock = locked && !cal_fail;

endmodule
