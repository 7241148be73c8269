// hemdsm_cal outputs after reset, with pd high and low
`timescale 1ns / 1ps

module reset_tb;

  logic               clk = 1'b0, run_clock = 1'b0, rst_n = 1'b1, pd = 1'bx, cal_en = 1'b1;
  logic [14:0]        q = 'x;
  logic [4:0]         len_log2 = 5'd10, hold_log2 = 5'd5;
  logic [3:0]         factor_index = '0;
  logic               tst;
  logic [15:0]        sel;
  logic signed [19:0] y;
  logic signed [15:0] factor;
  logic [3:0]         rotation;

  hemdsm_cal dut (.*);

  // 64 MHz while run_clock is set
  always #7.8125 if (run_clock) clk = !clk;

  int unknown = 0, samples = 0, seed = 7;

  // count every output sample that holds an x or z
  task automatic look(input string phase);
    samples++;
    if ($isunknown({tst, sel, y, factor, rotation})) begin
      unknown++;
      if (unknown <= 5)
        $display("%s: unknown output at %0t: tst %b sel %h y %h factor %h rotation %h", phase,
                 $realtime, tst, sel, y, factor, rotation);
    end
  endtask

  // random codes and a sweep of the readout index
  task automatic run_cycles(input int count, input string phase);
    repeat (count) begin
      @(negedge clk);
      look(phase);
      q = 15'($urandom(seed));
      factor_index = factor_index + 4'd1;
    end
  endtask

  initial begin
    // reset with the clock stopped and pd unknown: the reset alone must clear every output
    #20 rst_n = 1'b0;
    #20 look("reset, clock stopped");
    pd = 1'b1;

    // pd high through reset and release, then converting
    run_clock = 1'b1;
    run_cycles(4, "pd high, in reset");
    rst_n = 1'b1;
    run_cycles(200, "pd high");
    pd = 1'b0;
    run_cycles(3000, "pd low after release");

    // reset taken between clock edges with pd low
    #3 rst_n = 1'b0;
    #1 look("pd low, in reset");
    run_cycles(3, "pd low, in reset");
    rst_n = 1'b1;
    run_cycles(5000, "pd low");

    // pd pulses after a reset with pd low
    pd = 1'b1;
    run_cycles(40, "pd pulse");
    pd = 1'b0;
    run_cycles(500, "pd low again");

    $display("checked %0d output samples", samples);
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
