// ISD counts, MSB weights and their divider, clocked only while the self-test runs.
`timescale 1ns/1ps

module thusar_held (
  input  logic        clk,              // gated clock
  input  logic        rst_n,
  input  logic        count_clear,      // end of the integrator reset cycle
  input  logic        count_step,       // end of a counted phase 2
  input  logic        below,            // decision of the cycle ending now
  input  logic        first_end,        // end of the first half
  input  logic        mct_end,
  input  logic [3:0]  mct,              // MCT in progress
  input  logic        arithmetic_start,
  input  logic [3:0]  mct_index,
  output logic [6:0]  count,
  output logic        count_outside,
  output logic [6:0]  weight0,
  output logic [7:0]  weight1,
  output logic [8:0]  weight2,
  output logic [9:0]  weight3,
  output logic [10:0] weight4,
  output logic [11:0] weight5
);

  localparam logic [3:0]  BRIDGE     = 4'd12;
  localparam logic [6:0]  HALF_MIN   = 7'd15;      // ones in each half of an MCT
  localparam logic [6:0]  HALF_MAX   = 7'd31;
  localparam logic [11:0] FULL_SCALE = 12'd4032;   // 1008 LSB in quarters

  // The bridge count takes b3's charge through the bridge and through a's coupling to vg,
  // which S_X joins to x: 0.470 of C_sR's on the extracted DAC at tt, 15.0 ones a half
  // (the bridge alone would give 11.6). Mismatch at 3 sigma (1.6 %) and the corners move
  // a half by 0.7, the fixed charge a cycle by up to 2.7 at ff_hot and the quantization
  // by 1, so a half lies within 10.6 to 19.4.
  localparam logic [6:0]  BRIDGE_HALF_MIN = 7'd11;
  localparam logic [6:0]  BRIDGE_HALF_MAX = 7'd19;

  typedef enum logic [1:0] {
    IDLE,
    SUM,
    DIVIDE
  } arithmetic_t;

  // ISD COUNT
  logic [6:0]  count_run;
  logic [6:0]  count_final;
  logic [6:0]  count_first;             // ones in the first half
  logic [6:0]  count_second;
  logic [6:0]  counts [0:12];
  logic [6:0]  count_selected;
  logic        mct_outside;
  logic        bridge_outside;

  // WEIGHT SEQUENCE
  arithmetic_t arithmetic;
  logic [2:0]  weight_index;
  logic [3:0]  divide_clock;
  logic        sum_step, divide_start, divide_step, divide_end;
  logic        weights_fresh;           // computed in this run, undone if the bridge count fails
  logic        weights_nominal;

  // DIVIDER
  // The weight widths hold every weight that counts inside the window can give,
  // so they must be checked again if the window is widened.
  logic [11:0] partial;                 // T_k = 2 (W_0 + ... + W_k), built from 2 n_k - 1
  logic [12:0] partial_next;
  logic [12:0] divisor;                 // T_5
  logic [12:0] remainder;
  logic [12:0] quotient;                // low dividend bits shift out, quotient bits shift in
  logic [11:0] cumulative;
  logic [18:0] scaled;
  logic [13:0] shifted;
  logic        fits;
  logic [12:0] difference;
  logic [11:0] rounded;
  logic [10:0] weight_new;

  // COUNTS
  assign count_final  = count_run + {6'd0, below};
  assign count_second = count_final - count_first;

  // A stuck modulator counts 32 in a chopped run, so each half is checked apart.
  assign mct_outside    = (count_first < HALF_MIN) || (count_first > HALF_MAX)
                       || (count_second < HALF_MIN) || (count_second > HALF_MAX);
  assign bridge_outside = (count_first < BRIDGE_HALF_MIN) || (count_first > BRIDGE_HALF_MAX)
                       || (count_second < BRIDGE_HALF_MIN) || (count_second > BRIDGE_HALF_MAX);
  assign count_outside  = (mct == BRIDGE) ? bridge_outside : mct_outside;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count_run   <= '0;
      count_first <= '0;
      for (int i = 0; i <= 12; i++)
        counts[i] <= '0;
    end else begin
      if (count_clear)
        count_run <= '0;
      else if (count_step)
        count_run <= count_final;

      if (first_end)
        count_first <= count_final;

      if (mct_end)
        counts[mct] <= count_final;
    end

  always_comb begin
    count_selected = '0;
    for (int i = 0; i <= 5; i++)
      if (weight_index == 3'(i))
        count_selected = counts[i];
  end

  always_comb begin
    count = '0;
    for (int i = 0; i <= 12; i++)
      if (mct_index == 4'(i))
        count = counts[i];
  end

  // WEIGHT SEQUENCE
  // Six sum steps, then per weight a start, 13 divider steps and an end, 81 clocks in
  // all, well inside the 131 clocks of the bridge count that it runs beside.
  assign sum_step        = (arithmetic == SUM);
  assign divide_start    = (arithmetic == DIVIDE) && (divide_clock == 4'd0);
  assign divide_step     = (arithmetic == DIVIDE) && (divide_clock >= 4'd1) && (divide_clock <= 4'd13);
  assign divide_end      = (arithmetic == DIVIDE) && (divide_clock == 4'd14);
  assign weights_nominal = mct_end && weights_fresh && count_outside;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      arithmetic    <= IDLE;
      weight_index  <= '0;
      divide_clock  <= '0;
      weights_fresh <= 1'b0;
    end else begin
      if (arithmetic_start)
        weights_fresh <= 1'b1;
      else if (mct_end)
        weights_fresh <= 1'b0;

      case (arithmetic)
        IDLE:
          if (arithmetic_start) begin
            arithmetic   <= SUM;
            weight_index <= '0;
          end

        SUM:
          if (weight_index == 3'd5) begin
            arithmetic   <= DIVIDE;
            weight_index <= '0;
            divide_clock <= '0;
          end else begin
            weight_index <= weight_index + 3'd1;
          end

        default:
          if (divide_clock == 4'd14) begin
            divide_clock <= '0;
            weight_index <= weight_index + 3'd1;
            if (weight_index == 3'd4)
              arithmetic <= IDLE;
          end else begin
            divide_clock <= divide_clock + 4'd1;
          end
      endcase
    end

  // WEIGHT ARITHMETIC
  // C_k = round(4032 T_k / T_5) is (q + 1) / 2 with q = floor(8064 T_k / T_5).
  // Each weight is the difference of successive C_k, so the six sum to 1008 LSB exactly.
  assign partial_next = {partial, 1'b0} + {5'd0, count_selected, 1'b0} - 13'd1;
  assign scaled       = {partial_next, 6'd0} - {6'd0, partial_next};
  assign shifted      = {remainder, quotient[12]};
  assign fits         = shifted >= {1'b0, divisor};
  assign difference   = shifted[12:0] - divisor;
  assign rounded      = 12'((14'(quotient) + 14'd1) >> 1);
  assign weight_new   = 11'(rounded - cumulative);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      partial    <= '0;
      divisor    <= '0;
      remainder  <= '0;
      quotient   <= '0;
      cumulative <= '0;
      weight0    <= 7'd64;
      weight1    <= 8'd128;
      weight2    <= 9'd256;
      weight3    <= 10'd512;
      weight4    <= 11'd1024;
      weight5    <= 12'd2048;
    end else if (weights_nominal) begin
      weight0    <= 7'd64;
      weight1    <= 8'd128;
      weight2    <= 9'd256;
      weight3    <= 10'd512;
      weight4    <= 11'd1024;
      weight5    <= 12'd2048;
    end else if (sum_step) begin
      partial    <= partial_next[11:0];
      cumulative <= '0;
      if (weight_index == 3'd5) begin
        divisor <= partial_next;
        partial <= '0;
      end
    end else if (divide_start) begin
      partial   <= partial_next[11:0];
      remainder <= scaled[18:6];
      quotient  <= {scaled[5:0], 7'd0};
    end else if (divide_step) begin
      if (fits) begin
        remainder <= difference;
        quotient  <= {quotient[11:0], 1'b1};
      end else begin
        remainder <= shifted[12:0];
        quotient  <= {quotient[11:0], 1'b0};
      end
    end else if (divide_end) begin
      cumulative <= rounded;
      case (weight_index)
        3'd0: weight0 <= weight_new[6:0];
        3'd1: weight1 <= weight_new[7:0];
        3'd2: weight2 <= weight_new[8:0];
        3'd3: weight3 <= weight_new[9:0];
        default: begin
          weight4 <= weight_new;
          weight5 <= FULL_SCALE - rounded;
        end
      endcase
    end

endmodule
