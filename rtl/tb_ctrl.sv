`timescale 1ps/1ps

module tb_ctrl;

  localparam real V_MID = 0.325;

  logic        ref_clk = 1'b0, div_clk = 1'b0, mon_clk = 1'b0, rst_n = 1'b0;
  logic [4:0]  paddr = '0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band, trim, p;
  logic        en, cal, pre, lock, irq;
  logic [2:0]  sel;

  stofrac_ctrl dut (.*);

  // made-up ring with equal band ratios, frequencies in GHz
  real band0_ghz = 7.0;
  real ratio = 1.085;
  real gain_ghz_v = 3.0;
  real ring_ghz;
  real div_ratio = 21.0;
  bit  div_fast = 1'b0;
  bit  ring_on = 1'b1;

  function automatic real tap(input logic [2:0] code);
    case (code)
      3'd1:    tap = V_MID - 0.08;
      3'd2:    tap = V_MID + 0.08;
      3'd3:    tap = 0.20;
      3'd4:    tap = 0.45;
      default: tap = V_MID;
    endcase
  endfunction

  function automatic real ring(input logic [3:0] code, input logic [2:0] select);
    ring = band0_ghz / (ratio ** code) - gain_ghz_v * (tap(select) - V_MID);
  endfunction

  always #2000 ref_clk = !ref_clk;

  always begin
    ring_ghz = ring(band, sel);
    if (!ring_on || !en) begin
      mon_clk = 1'b0;
      #1000;
    end else begin
      #(8000.0 / ring_ghz) mon_clk = !mon_clk;
    end
  end

  // divider: free running in calibration, on the reference once closed
  always begin
    if (!en) begin
      #1000;
    end else if (cal) begin
      #(500.0 * div_ratio / ring_ghz) div_clk = !div_clk;
    end else if (div_fast) begin
      #1980 div_clk = !div_clk;
    end else begin
      // edges wander up to 1.5 ns after the reference, as in fractional lock
      @(posedge ref_clk);
      #(300 + $urandom_range(1500)) div_clk = 1'b1;
      #1800 div_clk = 1'b0;
    end
  end

  integer failures = 0;
  integer cycle = 0;
  always @(posedge ref_clk) cycle <= cycle + 1;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  task automatic apb_write(input logic [4:0] addr, input logic [31:0] data, output bit error);
    @(posedge ref_clk);
    #100 paddr = addr; pwdata = data; pwrite = 1'b1; psel = 1'b1; penable = 1'b0;
    @(posedge ref_clk);
    #100 penable = 1'b1;
    #1700 error = pslverr;
    @(posedge ref_clk);
    #100 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] addr, output logic [31:0] data);
    @(posedge ref_clk);
    #100 paddr = addr; pwrite = 1'b0; psel = 1'b1; penable = 1'b0;
    @(posedge ref_clk);
    #100 penable = 1'b1;
    #1700 data = prdata;
    @(posedge ref_clk);
    #100 psel = 1'b0; penable = 1'b0;
  endtask

  // nearest band to the target at V_M, from the ring itself
  function automatic int nearest_band(input real target_ghz);
    real best;
    nearest_band = 0;
    best = 1.0e9;
    for (int b = 0; b < 16; b++)
      if ((ring(b, 3'd0) - target_ghz) ** 2 < best) begin
        best = (ring(b, 3'd0) - target_ghz) ** 2;
        nearest_band = b;
      end
  endfunction

  function automatic int expected_trim(input int target, input int delta);
    expected_trim = 0;
    for (int j = 1; j < 16; j++)
      if (target * dut.TRIM_K >= delta * dut.sequencer.trim_search.threshold(j[3:0]))
        expected_trim++;
  endfunction

  // Every calibration count must be within one of the number of mon_clk
  // edges in its gate, which is itself the rate times the gate, rounded up or
  // down. The half period is rounded to 1 ps as the generator above does.
  integer count_checks = 0, count_misses = 0;
  always @(posedge ref_clk) begin
    if (dut.sequencer.handback && dut.state != 4'd1) begin
      real expected;
      expected = (dut.state == 4'd5 || dut.state == 4'd6 ? 2048000.0 : 1024000.0) /
                 (2.0 * $rtoi(8000.0 / ring(band, sel) + 0.5));
      if (!ring_on)
        expected = 0.0;
      count_checks++;
      if ((dut.sequencer.value - expected) ** 2 >= 4.0) begin
        count_misses++;
        $display("     count %0d against %.2f in state %0d", dut.sequencer.value, expected, dut.state);
      end
    end
  end

  logic [31:0] data;
  bit          error;
  integer      start_cycle, close_cycle, lock_cycle, target, delta;

  task automatic cold_start(input logic [31:0] ctrl_word);
    apb_write(5'h00, ctrl_word, error);
    wait (dut.state == 4'd1);
    start_cycle = cycle;
    wait (!cal);
    close_cycle = cycle;
  endtask

  // one cold start against the made-up ring, with the steps it should add
  task automatic calibrate_case(input real band0, input real gain, input int n_int,
                                input logic [19:0] fraction, input bit fractional,
                                input int band_expected, input int extra_steps, input bit fails);
    string name;
    name = $sformatf("band 0 at %.1f GHz, %.1f GHz/V, n_int %0d frac %05h:", band0, gain, n_int, fraction);
    apb_write(5'h00, 32'h0, error);
    band0_ghz = band0;
    gain_ghz_v = gain;
    div_ratio = n_int + fraction / 1048576.0;
    apb_write(5'h04, {7'd0, 5'(n_int), fraction}, error);
    cold_start({30'd0, fractional, 1'b1});
    target = 16 * n_int + (fractional ? (fraction + 32768) >> 16 : 0);
    delta = dut.sequencer.count_a - dut.monitor.count;
    check(close_cycle - start_cycle == 2224 + 272 * extra_steps,
          $sformatf("%s loop closes after %0d cycles", name, close_cycle - start_cycle));
    check(band == band_expected, $sformatf("%s band %0d", name, band));
    check(dut.cal_fail == fails, $sformatf("%s cal_fail %0d", name, dut.cal_fail));
    check(trim == (fails ? 7 : expected_trim(target, delta)),
          $sformatf("%s trim %0d for delta %0d", name, trim, delta));
    if (!fails) begin
      wait (lock);
      check(cycle - start_cycle == 2855 + 272 * extra_steps,
            $sformatf("%s LOCK after %0d cycles", name, cycle - start_cycle));
    end
  endtask

  initial begin
    #10000 rst_n = 1'b1;
    repeat (8) @(posedge ref_clk);

    // refused writes keep the old values
    apb_write(5'h04, {7'd0, 5'd18, 20'h12345}, error);
    check(error, "n_int 18 refused");
    apb_read(5'h04, data);
    check(data == {7'd0, 5'd21, 20'h80000}, "DIVIDER kept after a refused write");
    apb_read(5'h10, data);
    check(data[16], "n_error set");
    apb_write(5'h04, {7'd0, 5'd24, 20'hFFFFF}, error);
    check(!error, "n_int 24 in integer mode accepted");
    apb_write(5'h00, 32'h2, error);
    check(error, "frac_en with n_int 24 refused");
    apb_read(5'h00, data);
    check(data == 32'h0, "CTRL kept after a refused write");
    apb_write(5'h10, 32'h10000, error);
    apb_read(5'h10, data);
    check(!data[16], "n_error cleared");

    // shadow load into the div_clk domain
    apb_write(5'h04, {7'd0, 5'd22, 20'h12345}, error);
    apb_write(5'h08, 32'h2F0C4, error);
    check(dut.div_n_int == 5'd21, "shadow waits for div_clk");
    ring_on = 1'b1;
    force dut.en = 1'b1;
    force dut.cal = 1'b1;
    repeat (20) @(posedge ref_clk);
    check(dut.div_n_int == 5'd22 && dut.div_frac == 20'h12345 && dut.div_seed == 20'h2F0C5,
          "shadow loaded as one word");
    check(p == 4'd6, "p follows the loaded n_int");
    release dut.en;
    release dut.cal;

    // cold start at N = 21.5
    div_ratio = 21.5;
    apb_write(5'h04, {7'd0, 5'd21, 20'h80000}, error);
    cold_start(32'h3);
    target = 16 * 21 + 8;
    check(close_cycle - start_cycle == 2224, $sformatf("loop closes %0d cycles after RESET", close_cycle - start_cycle));
    check(band == nearest_band(5.375), $sformatf("band %0d, nearest %0d", band, nearest_band(5.375)));
    delta = dut.sequencer.count_a - dut.monitor.count;
    $display("     count_a %0d count_b %0d delta %0d expected %.1f",
             dut.sequencer.count_a, dut.monitor.count, delta,
             gain_ghz_v * 0.16 / 16.0 * 2048.0);
    check(trim == expected_trim(target, delta), $sformatf("trim %0d against %0d", trim, expected_trim(target, delta)));
    check(!dut.cal_fail, "no cal_fail");
    wait (lock);
    lock_cycle = cycle;
    check(lock_cycle - start_cycle == 2855, $sformatf("LOCK %0d cycles after RESET", lock_cycle - start_cycle));

    // monitor in test mode
    apb_write(5'h00, 32'hB, error);
    repeat (2 * 4112 + 20) @(posedge ref_clk);
    apb_read(5'h14, data);
    $display("     monitor count %0d valid %0d", data[15:0], data[16]);
    check(data[16] && (data[15:0] - ring_ghz * 1024.0) ** 2 <= 1.0,
          $sformatf("monitor count against %.1f", ring_ghz * 1024.0));
    apb_write(5'h00, 32'h3, error);

    // one percent fast, so loss of lock
    div_fast = 1'b1;
    wait (!lock);
    repeat (4) @(posedge ref_clk);
    apb_read(5'h10, data);
    check(data[1] && irq, "loss of lock is sticky and raises irq");
    div_fast = 1'b0;
    apb_write(5'h10, 32'h2, error);

    // loss of lock with auto_recal restarts at RESET
    wait (lock);
    apb_write(5'h00, 32'h7, error);
    div_fast = 1'b1;
    wait (dut.state == 4'd1);
    check(!lock, "auto_recal restarts calibration on loss of lock");
    div_fast = 1'b0;
    apb_write(5'h00, 32'h3, error);
    apb_write(5'h10, 32'h2, error);

    // retune restarts at RESET
    wait (lock);
    apb_write(5'h04, {7'd0, 5'd21, 20'h40000}, error);
    repeat (12) @(posedge ref_clk);
    check(dut.state == 4'd1 && !lock, "retune restarts calibration");
    wait (!cal);

    // other rings and ratios, end bands and failures
    calibrate_case(7.0, 2.0, 19, 20'h0, 1'b0, 5, 0, 1'b0);
    calibrate_case(7.0, 4.0, 24, 20'h0, 1'b0, 2, 0, 1'b0);
    calibrate_case(7.0, 3.0, 22, 20'h23456, 1'b1, 3, 0, 1'b0);
    calibrate_case(5.2, 3.0, 21, 20'h80000, 1'b1, 0, 2, 1'b0);
    calibrate_case(4.8, 3.0, 21, 20'h80000, 1'b1, 0, 2, 1'b1);
    calibrate_case(19.0, 3.0, 21, 20'h80000, 1'b1, 15, 1, 1'b0);
    calibrate_case(20.0, 3.0, 21, 20'h80000, 1'b1, 15, 1, 1'b1);
    repeat (600) @(posedge ref_clk);
    check(!lock && irq, "LOCK stays low on cal_fail");

    // a stopped ring reads as zero counts
    band0_ghz = 7.0;
    gain_ghz_v = 3.0;
    ring_on = 1'b0;
    apb_write(5'h00, 32'h0, error);
    cold_start(32'h13);
    check(dut.cal_fail && trim == 4'd7, "stopped ring sets cal_fail");
    check(close_cycle - start_cycle == 2224 + 2 * 272, "stopped ring runs the whole sequence");

    check(count_checks >= 28 && count_misses == 0,
          $sformatf("%0d calibration counts within one of the gate's edges, %0d misses", count_checks, count_misses));

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #1_000_000_000;
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
