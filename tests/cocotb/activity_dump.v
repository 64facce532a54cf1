`timescale 1ps/1ps

// Second top beside stofrac_ctrl: dumps every signal of the logic over a
// window of reference cycles that starts a little after LOCK rises.
module activity_dump;

  reg [8*256-1:0] file_name;
  integer settle, window;

  initial begin
    if (!$value$plusargs("activity_vcd=%s", file_name)) file_name = "activity.vcd";
    if (!$value$plusargs("activity_settle=%d", settle)) settle = 64;
    if (!$value$plusargs("activity_window=%d", window)) window = 2048;

    @(posedge stofrac_ctrl.lock);
    repeat (settle) @(posedge stofrac_ctrl.ref_clk);
    $dumpfile(file_name);
    $dumpvars(0, stofrac_ctrl);
    repeat (window) @(posedge stofrac_ctrl.ref_clk);
    $dumpflush;
  end

endmodule
