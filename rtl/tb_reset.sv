`timescale 1ps/1ps

module tb_reset;

  logic        ref_clk, div_clk, mon_clk, rst_n;
  logic [4:0]  paddr;
  logic        psel, penable, pwrite;
  logic [31:0] pwdata;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band, trim, p;
  logic        en, cal, pre, lock, irq;
  logic [2:0]  sel;

  stofrac_ctrl dut (.*);

  localparam int OUTPUTS = 12;
  string names [OUTPUTS] = '{"prdata", "pready", "pslverr", "band", "trim", "p",
                             "en", "cal", "sel", "pre", "lock", "irq"};
  bit    unknown [OUTPUTS];
  bit    running = 1'b0;
  int    total = 0;

  function automatic bit is_unknown(input logic [31:0] value);
    return ^value === 1'bx;
  endfunction

  task automatic sample;
    bit now [OUTPUTS];
    now = '{is_unknown(prdata), is_unknown({31'd0, pready}), is_unknown({31'd0, pslverr}),
            is_unknown({28'd0, band}), is_unknown({28'd0, trim}), is_unknown({28'd0, p}),
            is_unknown({31'd0, en}), is_unknown({31'd0, cal}), is_unknown({29'd0, sel}),
            is_unknown({31'd0, pre}), is_unknown({31'd0, lock}), is_unknown({31'd0, irq})};
    for (int i = 0; i < OUTPUTS; i++)
      unknown[i] |= now[i];
  endtask

  // clocks once reset is released
  always #2000 if (running) ref_clk = !ref_clk;
  always #1950 if (running) div_clk = !div_clk;
  always #1500 if (running) mon_clk = !mon_clk;

  task automatic apb(input logic [4:0] addr, input logic write, input logic [31:0] data);
    @(posedge ref_clk);
    #100 paddr = addr; pwrite = write; pwdata = data; psel = 1'b1; penable = 1'b0;
    @(posedge ref_clk);
    #100 penable = 1'b1;
    #1000 sample();
    @(posedge ref_clk);
    #100 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  initial begin
    // every input unknown
    {ref_clk, div_clk, mon_clk, rst_n} = 'x;
    {paddr, psel, penable, pwrite, pwdata} = 'x;
    #20000;

    // reset with unknown and toggling inputs
    rst_n = 1'b0;
    for (int k = 0; k < 80; k++) begin
      ref_clk = k % 2 ? 1'bx : 1'b1;
      div_clk = k % 3 ? 1'bx : 1'b0;
      mon_clk = k % 2 ? 1'b1 : 1'bx;
      paddr   = k % 2 ? 'x : 5'($urandom);
      psel    = k % 2 ? 'x : 1'($urandom);
      penable = k % 3 ? 'x : 1'($urandom);
      pwrite  = k % 2 ? 1'($urandom) : 'x;
      pwdata  = k % 2 ? 'x : $urandom;
      #1000;
    end

    // inputs driven, then reset released
    {ref_clk, div_clk, mon_clk} = 3'b000;
    {paddr, psel, penable, pwrite, pwdata} = '0;
    running = 1'b1;
    #10000 rst_n = 1'b1;
    #100000;

    for (int k = 0; k < 200; k++) begin
      #500 sample();
    end
    for (int a = 0; a < 8; a++)
      apb(5'(4 * a), 1'b0, 32'd0);

    // enabled, through the first cycles of the sequence
    apb(5'h00, 1'b1, 32'h1);
    for (int k = 0; k < 400; k++) begin
      #1000 sample();
    end

    for (int i = 0; i < OUTPUTS; i++)
      total += unknown[i];
    $display("unknown_outputs = %0d", total);
    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i])
        $display("# %s", names[i]);
    $finish(0);
  end

endmodule
