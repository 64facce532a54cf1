`timescale 1ps/1ps

module stofrac_lock (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic run,
  output logic locked,
  output logic lol,

  input  logic div_clk,
  input  logic div_rst_n
);

  localparam logic [7:0] WINDOW = 8'd64;

  logic [7:0] div_count, div_next, div_gray;
  logic [7:0] sample, sample_sync;
  logic [7:0] count_now, count_start;
  logic [5:0] timer;
  logic [1:0] clean;
  logic signed [9:0] d, sum, sum_next;

  // divider edge count, Gray coded
  assign div_next = div_count + 8'd1;

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      div_count <= 8'd0;
      div_gray  <= 8'd0;
    end else begin
      div_count <= div_next;
      div_gray  <= div_next ^ (div_next >> 1);
    end
  end

  // Sampled on the falling edge of ref_clk, which lies half a reference
  // period from every divider edge in lock. The second flop only matters out
  // of lock, where the Gray code keeps a metastable sample within one count.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      sample      <= 8'd0;
      sample_sync <= 8'd0;
    end else begin
      sample      <= div_gray;
      sample_sync <= sample;
    end
  end

  // Gray to binary
  assign count_now[7] = sample_sync[7];
  for (genvar i = 0; i < 7; i++) begin : gray_to_binary
    assign count_now[i] = count_now[i + 1] ^ sample_sync[i];
  end

  // window compare
  assign d        = $signed({2'b00, count_now - count_start}) - $signed({2'b00, WINDOW});
  assign sum_next = sum + d;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      timer       <= 6'd0;
      count_start <= 8'd0;
      clean       <= 2'd0;
      sum         <= 10'sd0;
      locked      <= 1'b0;
      lol         <= 1'b0;
    end else begin
      lol <= 1'b0;
      if (!run) begin
        timer       <= 6'd0;
        count_start <= count_now;
        clean       <= 2'd0;
        sum         <= 10'sd0;
        locked      <= 1'b0;
      end else begin
        timer <= timer + 6'd1;
        if (timer == 6'd63) begin
          count_start <= count_now;
          if (!locked) begin
            sum <= 10'sd0;
            if (d != 10'sd0)
              clean <= 2'd0;
            else if (clean == 2'd3)
              locked <= 1'b1;
            else
              clean <= clean + 2'd1;
          end else if (d >= 10'sd2 || d <= -10'sd2 || sum_next >= 10'sd2 || sum_next <= -10'sd2) begin
            locked <= 1'b0;
            lol    <= 1'b1;
            clean  <= 2'd0;
            sum    <= 10'sd0;
          end else begin
            sum <= sum_next;
          end
        end
      end
    end
  end

endmodule
