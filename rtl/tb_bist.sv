`timescale 1ps/1ps

// A tester's read of the monitor through the register bus, run in ngspice's
// d_cosim against the transistor ring and div16. It is a test model and no
// part of stofrac_ctrl.
module tb_bist (
  input  logic [1:0] din,
  output logic [1:0] dout
);

  localparam logic [4:0]  CTRL_ADDRESS    = 5'h00;
  localparam logic [4:0]  MONITOR_ADDRESS = 5'h14;
  localparam logic [31:0] TEST_MODE       = 32'h08;
  localparam logic [31:0] SHORT_GATE      = 32'h20;
  localparam int          RESET_CYCLES    = 8;
  localparam int          POLL_LIMIT      = 200;

  logic        ref_clk, mon_clk, rst_n;
  logic [4:0]  paddr;
  logic        psel, penable, pwrite, pready, pslverr;
  logic [31:0] pwdata, prdata, word;
  logic        error, done, valid;
  integer      polls;

  assign ref_clk = din[1];
  assign mon_clk = din[0];
  assign dout    = {done, valid};

  // The divider is not in the deck, so the divider's domain runs on the
  // reference. With enable low nothing in that domain reaches MONITOR.
  stofrac_ctrl ctrl (
    .ref_clk(ref_clk), .div_clk(ref_clk), .mon_clk(mon_clk), .rst_n(rst_n),
    .paddr(paddr), .psel(psel), .penable(penable), .pwrite(pwrite), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .band(), .trim(), .p(), .en(), .cal(), .sel(), .pre(), .lock(), .irq()
  );

  // bus signals change on the falling edge of ref_clk
  task automatic apb(input logic [4:0] address, input logic write, input logic [31:0] data);
    @(negedge ref_clk);
    paddr   <= address;
    pwrite  <= write;
    pwdata  <= data;
    psel    <= 1'b1;
    penable <= 1'b0;
    @(negedge ref_clk);
    penable <= 1'b1;
    do @(posedge ref_clk); while (!pready);
    word  = prdata;
    error = pslverr;
    @(negedge ref_clk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  // times of the reference-side gate, for the ring's frequency over the same window
  always @(posedge ctrl.sequencer.gate)
    $display("bist: gate_open_ps = %0t", $time);
  always @(negedge ctrl.sequencer.gate)
    if (rst_n) $display("bist: gate_close_ps = %0t", $time);

  initial begin
    rst_n   = 1'b0;
    paddr   = 5'd0;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
    pwdata  = 32'd0;
    word    = 32'd0;
    error   = 1'b0;
    done    = 1'b0;
    valid   = 1'b0;

    // reset
    repeat (RESET_CYCLES) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(negedge ref_clk);

    // test mode with the short gate, enable low
    apb(CTRL_ADDRESS, 1'b1, TEST_MODE | SHORT_GATE);
    $display("bist: ctrl_write_ps = %0t pslverr = %0d", $time, error);
    apb(CTRL_ADDRESS, 1'b0, 32'd0);
    $display("bist: ctrl = 0x%08h", word);

    // poll until a count is valid
    polls = 0;
    do begin
      apb(MONITOR_ADDRESS, 1'b0, 32'd0);
      polls = polls + 1;
    end while (!word[16] && polls < POLL_LIMIT);

    valid = word[16];
    $display("bist: monitor = 0x%08h polls = %0d read_ps = %0t", word, polls, $time);
    $display("bist: count = %0d valid = %0d gate = %0d", word[15:0], word[16], word[29:17]);
    done = 1'b1;
  end

endmodule
