// hemdsm-wake calibration logic

module hemdsm_cal #(
  parameter int LAG = 2,
  parameter int SIGN = 1,
  parameter int EXPECT = 262144,
  parameter int D_DIV = 20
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

  localparam int ONE = 16384;
  localparam int CLAMP = 2048;
  localparam int CCF_BITS = 53;

  // check the parameters, since the divider takes 18 cycles to form a factor
  if (D_DIV < 18) begin : short_divider
    $fatal(1, "hemdsm_cal: D_DIV must be at least 18");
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
  logic signed [12:0] unit_factor [16];

  always_comb begin
    for (int i = 0; i < 15; i++) unit_factor[i] = factors[i];
    unit_factor[15] = '0;
  end

  // unit bits as the multiplexer sets them
  wire [14:0] code_bits = q_stage & ~sel_stage[14:0] | {15{tst_stage}} & sel_stage[14:0];
  wire        test_unit_bit = sel_stage[15] ? tst_stage : |(q_stage & sel_stage[14:0]);
  wire [15:0] bits = {test_unit_bit, code_bits};

  // corrected output and its code part
  logic signed [19:0] y_next, selected, code_part;

  always_comb begin
    y_next = '0;
    selected = '0;
    for (int i = 0; i < 16; i++) begin
      if (bits[i]) y_next = y_next + (20'sd16384 + unit_factor[i]);
      else y_next = y_next - (20'sd16384 + unit_factor[i]);
      if (sel_stage[i]) selected = selected | 20'(unit_factor[i]);
    end
    code_part = tst_stage ? y_next - (20'sd16384 + selected) : y_next + (20'sd16384 + selected);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) y <= '0;
    else y <= y_next;

  // fundamental reference from the cosine table
  logic signed [7:0] cosine;

  always_comb
    case (index_stage)
      4'd0, 4'd15:  cosine = 8'(SIGN * 125);
      4'd1, 4'd14:  cosine = 8'(SIGN * 106);
      4'd2, 4'd13:  cosine = 8'(SIGN * 71);
      4'd3, 4'd12:  cosine = 8'(SIGN * 25);
      4'd4, 4'd11:  cosine = 8'(SIGN * -25);
      4'd5, 4'd10:  cosine = 8'(SIGN * -71);
      4'd6, 4'd9:   cosine = 8'(SIGN * -106);
      default:      cosine = 8'(SIGN * -125);
    endcase

  wire signed [7:0]  reference = delayed_stage ? cosine : -cosine;
  wire signed [27:0] product = code_part * reference;

  // correlator and divider
  logic signed [CCF_BITS-1:0] accumulator, ccf_test, ccf_unit;
  logic signed [CCF_BITS:0]   ccf_new;
  logic [4:0]                 step;
  logic [14:0]                quotient;
  logic                       low_test, bad, negative, saturated, due;
  logic [3:0]                 divide_unit;

  wire signed [CCF_BITS-1:0] total = accumulator + CCF_BITS'(product);
  wire signed [CCF_BITS-1:0] threshold = (CCF_BITS'(EXPECT) << len_log2) >> 2;
  wire                       low_new = $signed(ccf_new[CCF_BITS-1:0]) < threshold;

  // restoring division of the remainder, held in ccf_unit, by the denominator
  wire [CCF_BITS:0]   trial = step == 5'd2 ? {1'b0, ccf_unit} : {ccf_unit, 1'b0};
  wire [CCF_BITS+1:0] difference = {1'b0, trial} - {1'b0, ccf_new};
  wire                fits = !difference[CCF_BITS+1];

  wire signed [15:0] offset = $signed({1'b0, quotient}) - 16'sd16384;
  wire signed [12:0] new_factor =
      negative || offset < -16'sd2048 ? -13'sd2048 :
      saturated || offset > 16'sd2048 ? 13'sd2048 : offset[12:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      ccf_test <= '0;
      ccf_unit <= '0;
      ccf_new <= '0;
      step <= '0;
      quotient <= '0;
      low_test <= 1'b0;
      bad <= 1'b0;
      negative <= 1'b0;
      saturated <= 1'b0;
      due <= 1'b0;
      divide_unit <= '0;
    end else if (active_stage) begin
      case (step)
        5'd0: ;
        5'd1: begin
          ccf_new <= ccf_new + ccf_test;
          ccf_test <= ccf_new[CCF_BITS-1:0];
          low_test <= low_new;
          bad <= low_test || low_new;
          negative <= ccf_unit[CCF_BITS-1];
          step <= 5'd2;
        end
        5'd2: begin
          saturated <= fits;
          step <= 5'd3;
        end
        default: begin
          if (fits) ccf_unit <= difference[CCF_BITS-1:0];
          else ccf_unit <= trial[CCF_BITS-1:0];
          quotient <= {quotient[13:0], fits};
          step <= step == 5'd17 ? 5'd0 : step + 5'd1;
        end
      endcase

      if (write_stage && due) due <= 1'b0;

      if (last_stage) begin
        accumulator <= '0;
        if (test_stage) begin
          ccf_new <= total;
          step <= 5'd1;
          due <= started_stage;
        end else begin
          ccf_unit <= total;
          divide_unit <= unit_stage;
        end
      end else begin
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

  assign factor = factor_index == 4'd15 ? 16'sd0 : 16'(factors[factor_index]);

endmodule
