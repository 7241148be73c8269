// hemdsm-wake calibration logic

module hemdsm_cal #(
  parameter int LAG = 2,
  parameter int SIGN = -1,
  parameter int EXPECT = 1314920,
  parameter int D_DIV = 960
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               pd,
  input  logic [14:0]        q,
  input  logic               cal_en,
  input  logic [4:0]         len_log2,
  input  logic [4:0]         hold_log2,
  output logic               tst,
  output logic [15:0]        sel,
  output logic signed [19:0] y,
  input  logic [3:0]         factor_index,
  output logic signed [15:0] factor,
  output logic [3:0]         rotation
);

  localparam int CCF_BITS = 53;
  localparam int SERIAL_BITS = 55;
  localparam int PASSES = 17;
  localparam logic [31:0] EXPECT_BITS = EXPECT;

  // check the parameters, since the serial divider takes 17 passes of 55 cycles one clock late
  if (D_DIV < PASSES * SERIAL_BITS + 2) begin : short_divider
    $fatal(1, "hemdsm_cal: D_DIV must be at least 937");
  end
  if (SIGN != 1 && SIGN != -1) begin : bad_sign
    $fatal(1, "hemdsm_cal: SIGN must be +1 or -1");
  end
  if (LAG < 0 || LAG > 15) begin : bad_lag
    $fatal(1, "hemdsm_cal: LAG must be 0 to 15");
  end

  // synchronise pd and skip 96 cycles after it falls
  logic       pd_first, pd_sync;
  logic [6:0] skip;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pd_first <= 1'b1;
      pd_sync <= 1'b1;
      skip <= '0;
    end else begin
      pd_first <= pd;
      pd_sync <= pd_first;
      if (pd_sync) skip <= 7'd96;
      else if (skip != 0) skip <= skip - 7'd1;
    end

  // The estimator is frozen by clock enables instead of a gated clock, so
  // the flow sees one clock tree.
  wire active = !pd_sync && skip == 0 && cal_en;

  // window position, PRBS, chop and unit rotation
  logic [23:0] position;
  logic [14:0] lfsr;
  logic        unit_window;
  logic [3:0]  unit;
  logic        started;

  wire [23:0] window_mask = ~(24'hffffff << len_log2);
  wire [23:0] pair_mask = ~(24'hffffff << ({1'b0, hold_log2} + 6'd1));
  wire        last = (position & window_mask) == window_mask;
  wire        write = (position & window_mask) == 24'(D_DIV - 1);
  wire        prbs = lfsr[0] ^ position[hold_log2];
  wire [3:0]  phase = position[3:0] + 4'd4;
  wire        chop = !phase[3];

  // tst and sel pass a few gates after their flops and must settle within
  // the high clock phase, because the modulator latches them on the falling edge.
  assign tst = !(prbs ^ chop);
  assign sel = unit_window ? 16'd1 << unit : 16'h8000;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      position <= '0;
      lfsr <= 15'd1;
      unit_window <= 1'b0;
      unit <= '0;
      rotation <= '0;
      started <= 1'b0;
    end else if (active) begin
      position <= position + 24'd1;
      if ((position & pair_mask) == pair_mask) lfsr <= {lfsr[13:0], lfsr[14] ^ lfsr[13]};
      if (last) begin
        started <= 1'b1;
        unit_window <= !unit_window;
        if (unit_window) begin
          if (unit == 4'd14) begin
            unit <= '0;
            if (rotation != 4'd15) rotation <= rotation + 4'd1;
          end else begin
            unit <= unit + 4'd1;
          end
        end
      end
    end

  // reference delay line, reset to the reset value of p
  logic delayed;

  generate
    if (LAG == 0) begin : no_delay
      assign delayed = prbs;
    end else begin : delay
      logic [LAG-1:0] line;
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) line <= '1;
        else if (active) line <= LAG'({line, prbs});
      assign delayed = line[LAG-1];
    end
  endgenerate

  wire [3:0] table_index = position[3:0] - 4'(LAG);

  // pipeline stage: the code and the test bit and unit it was driven with
  logic [14:0] q_stage;
  logic        tst_stage;
  logic [15:0] sel_stage;
  logic        delayed_stage;
  logic [3:0]  index_stage;
  logic [3:0]  unit_stage;
  logic        active_stage, last_stage, test_stage, started_stage, write_stage;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      q_stage <= '0;
      tst_stage <= 1'b0;
      sel_stage <= 16'h8000;
      delayed_stage <= 1'b1;
      index_stage <= '0;
      unit_stage <= '0;
      active_stage <= 1'b0;
      last_stage <= 1'b0;
      test_stage <= 1'b0;
      started_stage <= 1'b0;
      write_stage <= 1'b0;
    end else begin
      q_stage <= q;
      tst_stage <= tst;
      sel_stage <= sel;
      delayed_stage <= delayed;
      index_stage <= table_index;
      unit_stage <= unit;
      active_stage <= active;
      last_stage <= last;
      test_stage <= !unit_window;
      started_stage <= started;
      write_stage <= write;
    end

  // factor registers, c_15 = 0
  logic signed [12:0] factors [15];

  // Code part and corrected output are split at the unit weight 2^14. The
  // high part counts the code bits. The low part sums the factors of all
  // fifteen code bits in offset binary (each term plus 2^12, so no term needs
  // a sign extension), then moves the unit under test from its code bit to
  // the test bit.
  function automatic logic [3:0] count_ones(input logic [14:0] bits);
    count_ones = '0;
    for (int i = 0; i < 15; i++) count_ones = count_ones + 4'(bits[i]);
  endfunction

  wire [14:0] tested = sel_stage[14:0];
  wire [3:0]  code = count_ones(q_stage);
  wire        tested_bit = |(q_stage & tested);

  // terms summed as a balanced tree, the count of complemented terms as the sixteenth
  logic [12:0]        terms [16];
  logic [13:0]        pairs [8];
  logic [14:0]        quads [4];
  logic [15:0]        octets [2];
  logic [16:0]        offset_sum;
  logic signed [12:0] selected;

  always_comb begin
    selected = '0;
    for (int i = 0; i < 15; i++) begin
      terms[i] = (q_stage[i] ? factors[i] : ~factors[i]) ^ 13'h1000;
      if (tested[i]) selected = selected | factors[i];
    end
    terms[15] = 13'(4'd15 - code);
    for (int i = 0; i < 8; i++) pairs[i] = 14'(terms[2 * i]) + 14'(terms[2 * i + 1]);
    for (int i = 0; i < 4; i++) quads[i] = 15'(pairs[2 * i]) + 15'(pairs[2 * i + 1]);
    for (int i = 0; i < 2; i++) octets[i] = 16'(quads[2 * i]) + 16'(quads[2 * i + 1]);
    offset_sum = 17'(octets[0]) + 17'(octets[1]);
  end

  // the unit under test: its code bit leaves the code part, its test bit enters y
  wire signed [16:0] all_low = $signed(offset_sum) - 17'sd61440;
  wire signed [16:0] code_low = tested_bit ? all_low - 17'(selected) : all_low + 17'(selected);
  wire signed [16:0] y_low = tst_stage == tested_bit ? all_low :
                             tst_stage ? all_low + 17'(selected) * 2 : all_low - 17'(selected) * 2;

  // The test bit and the factor parts pass h[n] = (h[n-1] + m[n-1]) >>> 1
  // before they enter y, because DAC2 follows the code alone and the loop
  // makes DAC1 low-passed by about 1/(1 + k2 sT) follow the input. Both
  // registers step on every clock, frozen or not. h of y takes 17 bits, since
  // its m adds the test bit's 2^14 to at most 15 * 2^11 of factors.
  logic signed [16:0] filtered_y;
  logic signed [15:0] filtered_code;
  wire signed [17:0]  sum_y = 18'(filtered_y) + 18'(y_low) + (tst_stage ? 18'sd16384 : -18'sd16384);
  wire signed [16:0]  sum_code = 17'(filtered_code) + code_low;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      filtered_y <= '0;
      filtered_code <= '0;
    end else begin
      filtered_y <= sum_y[17:1];
      filtered_code <= sum_code[16:1];
    end

  wire signed [5:0]  code_high = $signed({1'b0, code, 1'b0}) - 6'sd15;
  wire signed [19:0] y_next = (20'(code_high) <<< 14) + 20'(filtered_y);
  wire signed [19:0] code_part = (20'(code_high) <<< 14) + 20'(filtered_code);

  // corrected output
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) y <= '0;
    else y <= y_next;

  // reference magnitude class and sign
  logic [1:0] magnitude;
  logic       negative_reference;

  always_comb begin
    case (index_stage)
      4'd0, 4'd7, 4'd8, 4'd15:  magnitude = 2'd0;
      4'd1, 4'd6, 4'd9, 4'd14:  magnitude = 2'd1;
      4'd2, 4'd5, 4'd10, 4'd13: magnitude = 2'd2;
      default:                  magnitude = 2'd3;
    endcase
    negative_reference = (index_stage >= 4'd4 && index_stage <= 4'd11) ^ !delayed_stage ^ (SIGN < 0);
  end

  // Second pipeline stage: the code part and its reference, with the flags
  // of the correlator and divider, which run one clock behind. The factor
  // write stays on the first stage's flags, so a new factor reaches y on the
  // cycle the model gives.
  logic signed [19:0] code_late;
  logic [1:0]         magnitude_late;
  logic               negative_late, active_late, last_late, test_late, started_late;
  logic [3:0]         unit_late;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code_late <= '0;
      magnitude_late <= '0;
      negative_late <= 1'b0;
      active_late <= 1'b0;
      last_late <= 1'b0;
      test_late <= 1'b0;
      started_late <= 1'b0;
      unit_late <= '0;
    end else begin
      code_late <= code_part;
      magnitude_late <= magnitude;
      negative_late <= negative_reference;
      active_late <= active_stage;
      last_late <= last_stage;
      test_late <= test_stage;
      started_late <= started_stage;
      unit_late <= unit_stage;
    end

  // The product with the cosine table uses the radix-4 digits of its four
  // magnitudes (125, 106, 71, 25), negated with the sign of the reference.
  logic signed [2:0] digits [4];

  always_comb
    case (magnitude_late)
      2'd0:    digits = '{3'sd1, -3'sd1, 3'sd0, 3'sd2};
      2'd1:    digits = '{3'sd2, 3'sd2, 3'sd2, 3'sd1};
      2'd2:    digits = '{-3'sd1, 3'sd2, 3'sd0, 3'sd1};
      default: digits = '{3'sd1, 3'sd2, 3'sd1, 3'sd0};
    endcase

  // partial products as one's complements, their carries added once
  logic signed [2:0]  digit [4];
  logic signed [20:0] multiple [4];
  logic signed [27:0] product;
  logic [7:0]         carries;

  always_comb begin
    product = '0;
    carries = '0;
    for (int d = 0; d < 4; d++) begin
      digit[d] = negative_late ? -digits[d] : digits[d];
      if (digit[d] == 3'sd0) multiple[d] = '0;
      else if (digit[d] == 3'sd2 || digit[d] == -3'sd2) multiple[d] = 21'(code_late) <<< 1;
      else multiple[d] = 21'(code_late);
      carries[2 * d] = digit[d] < 0;
      product = product + (28'(digit[d] < 0 ? ~multiple[d] : multiple[d]) <<< (2 * d));
    end
    product = product + 28'(carries);
  end

  // correlator
  logic signed [CCF_BITS-1:0] accumulator;

  wire signed [CCF_BITS-1:0] total = accumulator + CCF_BITS'(product);

  // The divider works one bit a cycle, LSB first, on registers that shift
  // right. Pass 0 adds the two test-unit correlations into ccf_new and
  // compares the newer one with the threshold, pass 1 subtracts the
  // denominator from the unit correlation (saturation), and passes 2 to 16
  // give the quotient bits by non-restoring division.
  logic [SERIAL_BITS-1:0] ccf_test, ccf_new, remainder;
  logic [5:0]             bit_count;
  logic [4:0]             pass;
  logic                   carry, borrow, previous, remainder_negative;
  logic [14:0]            quotient;
  logic                   low_test, bad, negative, saturated, due;
  logic [3:0]             divide_unit;

  wire first_bit = bit_count == 6'd0;
  wire last_bit = bit_count == 6'(SERIAL_BITS - 1);
  wire running = pass != 5'(PASSES);
  wire adding = pass == 5'd0;
  wire subtract = pass == 5'd1 || (pass != 5'd0 && !remainder_negative);

  // one full adder for every pass
  wire operand_a = adding ? ccf_new[0] : pass == 5'd1 ? remainder[0] : !first_bit && previous;
  wire operand_b = adding ? ccf_test[0] : ccf_new[0] ^ subtract;
  wire carry_in = first_bit ? subtract : carry;
  wire sum = operand_a ^ operand_b ^ carry_in;
  wire carry_out = operand_a && operand_b || carry_in && (operand_a ^ operand_b);

  // threshold (EXPECT << len_log2) >> 2, one bit a cycle, subtracted from ccf_new
  wire signed [7:0] threshold_index = $signed({2'b0, bit_count}) + 8'sd2 - $signed({3'b0, len_log2});
  wire threshold_bit = threshold_index >= 0 && threshold_index < 32 && EXPECT_BITS[threshold_index[4:0]];
  wire borrow_in = first_bit || borrow;
  wire compare = ccf_new[0] ^ !threshold_bit ^ borrow_in;
  wire borrow_out = ccf_new[0] && !threshold_bit || borrow_in && (ccf_new[0] ^ !threshold_bit);

  // new factor, clamped to +/-1/8
  wire signed [15:0] offset = $signed({1'b0, quotient}) - 16'sd16384;
  wire signed [12:0] new_factor =
      negative || offset < -16'sd2048 ? -13'sd2048 :
      saturated || offset > 16'sd2048 ? 13'sd2048 : offset[12:0];

  // correlator and divider registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      ccf_test <= '0;
      ccf_new <= '0;
      remainder <= '0;
      bit_count <= '0;
      pass <= 5'(PASSES);
      carry <= 1'b0;
      borrow <= 1'b0;
      previous <= 1'b0;
      remainder_negative <= 1'b0;
      quotient <= '0;
      low_test <= 1'b0;
      bad <= 1'b0;
      negative <= 1'b0;
      saturated <= 1'b0;
      due <= 1'b0;
      divide_unit <= '0;
    end else begin
      if (active_late && running) begin
        carry <= carry_out;
        borrow <= borrow_out;
        if (adding) begin
          ccf_new <= {sum, ccf_new[SERIAL_BITS-1:1]};
          ccf_test <= {ccf_new[0], ccf_test[SERIAL_BITS-1:1]};
        end else begin
          ccf_new <= {ccf_new[0], ccf_new[SERIAL_BITS-1:1]};
          remainder <= {sum, remainder[SERIAL_BITS-1:1]};
          previous <= remainder[0];
        end
        if (pass == 5'd1 && first_bit) negative <= remainder[SERIAL_BITS-1];
        if (last_bit) begin
          bit_count <= '0;
          pass <= pass + 5'd1;
          remainder_negative <= sum;
          if (adding) begin
            low_test <= compare;
            bad <= low_test || compare;
          end else if (pass == 5'd1) begin
            saturated <= !sum;
          end else begin
            quotient <= {quotient[13:0], !sum};
          end
        end else begin
          bit_count <= bit_count + 6'd1;
        end
      end

      if (active_stage && write_stage && due) due <= 1'b0;

      if (active_late && last_late) begin
        accumulator <= '0;
        if (test_late) begin
          ccf_new <= SERIAL_BITS'(total);
          bit_count <= '0;
          pass <= '0;
          due <= started_late;
        end else begin
          remainder <= SERIAL_BITS'(total);
          divide_unit <= unit_late;
        end
      end else if (active_late) begin
        accumulator <= total;
      end
    end

  // factor write, D_DIV active cycles after the end of a test-unit window
  wire write_factor = active_stage && write_stage && due && !bad;

  generate
    for (genvar i = 0; i < 15; i++) begin : factor_register
      always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) factors[i] <= '0;
        else if (write_factor && divide_unit == 4'(i)) factors[i] <= new_factor;
    end
  endgenerate

  // factor readout
  assign factor = factor_index == 4'd15 ? 16'sd0 : 16'(factors[factor_index]);

endmodule
