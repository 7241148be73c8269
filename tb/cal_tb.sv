// hemdsm_cal against a case file
`timescale 1ns / 1ps

module cal_tb #(
  parameter int LAG = 2,
  parameter int SIGN = -1,
  parameter int EXPECT = 1314920,
  parameter int D_DIV = 960
);

  logic               clk = 1'b0, rst_n = 1'b0, pd = 1'b1, cal_en = 1'b0;
  logic [14:0]        q = '0;
  logic [4:0]         len_log2 = '0, hold_log2 = '0;
  logic [3:0]         factor_index = '0;
  logic               tst;
  logic [15:0]        sel;
  logic signed [19:0] y;
  logic signed [15:0] factor;
  logic [3:0]         rotation;

  // a synthesised netlist carries its parameters already
`ifdef GATES
  hemdsm_cal dut (.*);
`else
  hemdsm_cal #(.LAG(LAG), .SIGN(SIGN), .EXPECT(EXPECT), .D_DIV(D_DIV)) dut (.*);
`endif

  // 64 MHz
  always #7.8125 clk = !clk;

  int          file, fields, cycle, cycles, count;
  int          header_len, header_hold, header_lag, header_sign, header_expect, header_divide;
  int          mismatches = 0, checked = 0;
  int          misses [5] = '{0, 0, 0, 0, 0};
  string       path, line, word;
  logic [31:0] control, code, expected_tst, expected_sel, expected_y, expected_rotation;
  logic [31:0] write_index, write_value;
  logic signed [15:0] expected_factor [16];

  // compare one output and count a miss
  task automatic judge(input logic [31:0] value, input logic [31:0] expected, input int bits,
                       input int output_number, input string name);
    logic [31:0] mask;
    mask = (32'd1 << bits) - 1;
    checked++;
    if ((value & mask) !== (expected & mask)) begin
      mismatches++;
      misses[output_number]++;
      if (misses[output_number] <= 5)
        $display("cycle %0d: %s = %h, expected %h", cycle, name, value & mask, expected & mask);
    end
  endtask

  // refuse a short or garbled case file
  task automatic refuse(input string reason);
    $display("cal_tb: %s: %s", path, reason);
    $fatal(1, "cal_tb: case refused");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", path)) $fatal(1, "cal_tb: no +case=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cal_tb: cannot open %s", path);

    // header lines
    if (!$fgets(line, file) || line.substr(0, 0) != "#") refuse("no generator line");
    if (!$fgets(line, file)) refuse("no parameter line");
    fields = $sscanf(line, "%s %d %d %d %d %d %d %d", word, header_len, header_hold, header_lag,
                     header_sign, header_expect, header_divide, cycles);
    if (fields != 8 || word != "parameters") refuse("garbled parameter line");
    if (header_lag != LAG || header_sign != SIGN || header_expect != EXPECT || header_divide != D_DIV)
      refuse("case made for other module parameters");
    $display("cal_tb: %s, %0d cycles, len_log2 %0d, hold_log2 %0d", path, cycles, header_len, header_hold);
    len_log2 = 5'(header_len);
    hold_log2 = 5'(header_hold);
    foreach (expected_factor[i]) expected_factor[i] = '0;

    // reset with the clock running, released between two rising edges
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    for (cycle = 0; cycle < cycles; cycle++) begin
      if (!$fgets(line, file)) refuse($sformatf("ends at cycle %0d", cycle));
      fields = $sscanf(line, "%h %h %h %h %h %h %h %h", control, code, expected_tst, expected_sel,
                       expected_y, expected_rotation, write_index, write_value);
      if (fields != 6 && fields != 8) refuse($sformatf("garbled line at cycle %0d", cycle));
      if (fields == 8) expected_factor[write_index[3:0]] = write_value[15:0];

      // check the outputs of this cycle, then drive its inputs
      judge(32'(tst), expected_tst, 1, 0, "tst");
      judge(32'(sel), expected_sel, 16, 1, "sel");
      judge(32'(y), expected_y, 20, 2, "y");
      judge(32'(rotation), expected_rotation, 4, 3, "rotation");
      judge(32'(factor), 32'(expected_factor[factor_index]), 16, 4, "factor");
      pd = control[0];
      cal_en = control[1];
      q = code[14:0];
      factor_index = 4'(cycle + 1);
      @(negedge clk);
    end

    // the end marker and nothing after it
    if (!$fgets(line, file)) refuse("no end line");
    fields = $sscanf(line, "%s %d", word, count);
    if (fields != 2 || word != "end" || count != cycles) refuse("garbled end line");
    if ($fgets(line, file)) refuse("lines after the end line");
    $fclose(file);

    $display("misses: tst %0d, sel %0d, y %0d, rotation %0d, factor %0d", misses[0], misses[1],
             misses[2], misses[3], misses[4]);
    $display("mismatches = %0d", mismatches);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
