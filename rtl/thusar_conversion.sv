// Sequencer, SAR register, plate codes, strobes and code correction, clocked in every mode.
`timescale 1ns/1ps

module thusar_conversion (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_en,
  input  logic        test_req,
  input  logic [3:0]  mct_index,
  input  logic        cmp,
  input  logic        mod,
  output logic [11:0] dout,
  output logic [9:0]  raw,
  output logic        valid,
  output logic        cal_ready,
  output logic        cal_err,
  output logic        test_done,
  output logic        track,
  output logic        rx,
  output logic        ra,
  output logic        sx,
  output logic        sa,
  output logic        sp,
  output logic        ota_en,
  output logic        isd_p2,
  output logic        int_rst,
  output logic        mstb,
  output logic        cstb,
  output logic        flip,
  output logic [10:0] code_a,
  output logic [10:0] code_b,

  // held logic
  output logic        held_enable,
  output logic        count_clear,
  output logic        count_step,
  output logic        below,
  output logic        first_end,
  output logic        mct_end,
  output logic [3:0]  mct,
  output logic        arithmetic_start,
  input  logic        count_outside,
  input  logic [6:0]  weight0,
  input  logic [7:0]  weight1,
  input  logic [8:0]  weight2,
  input  logic [9:0]  weight3,
  input  logic [10:0] weight4,
  input  logic [11:0] weight5
);

  localparam logic [10:0] TRACK_CODE   = 11'b000_0000_1000;
  localparam logic [7:0]  FLIP_CLOCK   = 8'd66;    // hold clock between the halves
  localparam logic [7:0]  SECOND_HALF  = 8'd67;    // phase 1 of cycle 33
  localparam logic [7:0]  MCT_CLOCKS   = 8'd131;
  localparam logic [13:0] PEDESTAL     = 14'd32;    // 8 LSB in quarters
  localparam logic [3:0]  BRIDGE       = 4'd12;     // bridge count, b3 through the bridge onto x

  typedef enum logic [1:0] {
    START,
    CONVERT,
    WAKE,
    MEASURE
  } mode_t;

  // SEQUENCER STATE
  mode_t       mode, mode_next;
  logic [7:0]  timer, timer_next;       // frame clock, wake-up clock, MCT clock or divider step
  logic [3:0]  mct_next;
  logic [3:0]  mct_last, mct_last_next;
  logic        in_test;

  // ISD DECISION
  logic        decision;                // d_prev, drives bref
  logic        decision_next;
  logic        second_half;

  // CONVERSION
  logic [9:0]  trial;
  logic [9:0]  sar_next;
  logic [11:0] accumulator;
  logic [11:0] weight_trial;
  logic [13:0] corrected;

  // TEST ENTRY
  logic        frame_end;
  logic        test_accept;

  // NEXT ANALOG STATE
  logic        testing_next;
  logic        counted_next;
  logic        second_half_next;
  logic        lsb_setting_next;
  logic        a_floats_next;
  logic        track_next;
  logic [9:0]  precharge_next;
  logic [9:0]  step_next;
  logic [10:0] code_a_next;

  // STROBE HALVES
  logic        cstb_fall, cstb_rise;
  logic        mstb_fall, mstb_rise;
  logic        cstb_arm, mstb_arm;

  // MCT CODES
  function automatic logic [9:0] precharge_code(input logic [3:0] index);
    if (index <= 4'd5)
      precharge_code = 10'd16 << index;
    else if (index <= 4'd9)
      precharge_code = 10'd1 << (index - 4'd6);
    else if (index == BRIDGE)
      precharge_code = 10'd8;
    else
      precharge_code = '0;
  endfunction

  // The MCT code is the precharge code less one unit of its own segment.
  function automatic logic [9:0] step_code(input logic [3:0] index);
    if (index <= 4'd5)
      step_code = precharge_code(index) - 10'd16;
    else if (index <= 4'd9)
      step_code = precharge_code(index) - 10'd1;
    else
      step_code = '0;
  endfunction

  // EVENTS
  assign frame_end     = (mode == CONVERT) && (timer == 8'd13);
  assign test_accept   = frame_end && test_req && (mct_index <= BRIDGE || mct_index == 4'd15);
  assign mct_end       = (mode == MEASURE) && (timer == MCT_CLOCKS - 8'd1);
  assign second_half   = (mode == MEASURE) && (timer >= SECOND_HALF);
  assign below         = second_half ? !mod : mod;

  // NEXT SEQUENCER STATE
  always_comb begin
    mode_next     = mode;
    timer_next    = timer + 8'd1;
    mct_next      = mct;
    mct_last_next = mct_last;

    case (mode)
      START: begin
        timer_next = '0;
        if (cal_en) begin
          mode_next     = WAKE;
          mct_next      = 4'd0;
          mct_last_next = BRIDGE;
        end else begin
          mode_next = CONVERT;
        end
      end

      CONVERT:
        if (frame_end) begin
          timer_next = '0;
          if (test_accept) begin
            mode_next     = WAKE;
            mct_next      = (mct_index == 4'd15) ? 4'd0 : mct_index;
            mct_last_next = (mct_index == 4'd15) ? BRIDGE : mct_index;
          end
        end

      WAKE:
        if (timer == 8'd15) begin
          mode_next  = MEASURE;
          timer_next = '0;
        end

      // The bridge count follows the six MSB MCTs at power-up and the ten in a test
      // of all, and the held logic computes the weights while it runs.
      MEASURE:
        if (mct_end) begin
          timer_next = '0;
          if (mct == mct_last)
            mode_next = CONVERT;
          else if (mct == 4'd9 || (mct == 4'd5 && !in_test))
            mct_next = BRIDGE;
          else
            mct_next = mct + 4'd1;
        end

      default: begin
        mode_next  = START;
        timer_next = '0;
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode      <= START;
      timer     <= '0;
      mct       <= '0;
      mct_last  <= '0;
      in_test   <= 1'b0;
      test_done <= 1'b0;
      cal_ready <= 1'b0;
      cal_err   <= 1'b0;
    end else begin
      mode     <= mode_next;
      timer    <= timer_next;
      mct      <= mct_next;
      mct_last <= mct_last_next;

      if (test_accept) begin
        in_test   <= 1'b1;
        test_done <= 1'b0;
      end else if (mct_end && in_test && mct == mct_last) begin
        in_test   <= 1'b0;
        test_done <= 1'b1;
      end

      if (mode_next == CONVERT)
        cal_ready <= 1'b1;

      if (mct_end && !in_test && count_outside)
        cal_err <= 1'b1;
    end

  // ISD DECISION
  // The end of the reset cycle clears the decision instead of sampling mod, so
  // the first counted cycle never carries what the modulator latched in reset.
  // C_f is flipped between the halves, so in the second half a decision of 1 is
  // an integrator below its reset level. The decision itself carries over.
  // The flip takes a clock of its own with C_f still in the integrating loop, so
  // the OTA drives both of its sides and the state keeps its size, and the phases
  // of the second half fall on even clocks.
  assign count_clear   = (mode == MEASURE) && (timer == 8'd1);
  assign count_step    = (mode == MEASURE) && (timer >= 8'd3) &&
                         ((timer < FLIP_CLOCK) ? timer[0] : (timer > SECOND_HALF && !timer[0]));
  assign first_end     = (mode == MEASURE) && (timer == FLIP_CLOCK - 8'd1);
  assign decision_next = count_clear ? 1'b0  :
                         count_step  ? below : decision;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      decision <= 1'b0;
    else
      decision <= decision_next;

  // SAR STEP
  // Bit 12 - timer is on trial in frame clocks 3 to 12.
  always_comb begin
    trial = '0;
    for (int i = 3; i <= 12; i++)
      if (timer == 8'(i))
        trial[12 - i] = 1'b1;
  end

  assign sar_next = (cmp ? code_a[9:0] : code_a[9:0] & ~trial) | (trial >> 1);

  always_comb
    case (timer)
      8'd3:    weight_trial = weight5;
      8'd4:    weight_trial = {1'b0, weight4};
      8'd5:    weight_trial = {2'b0, weight3};
      8'd6:    weight_trial = {3'b0, weight2};
      8'd7:    weight_trial = {4'b0, weight1};
      8'd8:    weight_trial = {5'b0, weight0};
      default: weight_trial = '0;
    endcase

  // The LSB bits enter at their nominal weight and the pedestal comes off last.
  assign corrected = {2'b0, accumulator} + {8'd0, sar_next[3:0], 2'b00} - PEDESTAL;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator <= '0;
      raw         <= '0;
      dout        <= '0;
      valid       <= 1'b0;
    end else begin
      if (mode == CONVERT && timer == 8'd2)
        accumulator <= '0;
      else if (mode == CONVERT && cmp)
        accumulator <= accumulator + weight_trial;

      valid <= (mode == CONVERT) && (timer == 8'd12);

      if (mode == CONVERT && timer == 8'd12) begin
        raw <= sar_next;
        if (corrected[13])
          dout <= '0;
        else if (corrected > 14'd4095)
          dout <= 12'd4095;
        else
          dout <= corrected[11:0];
      end
    end

  // HELD LOGIC CONTROL
  // The held registers load only while measuring, so their clock runs only then. The
  // weight arithmetic starts with the bridge count of the power-up run unless an MSB
  // count has already raised cal_err, which keeps the nominal weights.
  assign held_enable      = (mode == MEASURE);
  assign arithmetic_start = (mode == MEASURE) && (mct == BRIDGE) && (timer == 8'd0) && !in_test && !cal_err;

  // NEXT ANALOG STATE
  always_comb begin
    testing_next     = (mode_next == WAKE) || (mode_next == MEASURE);
    counted_next     = (mode_next == MEASURE) && (timer_next >= 8'd2);
    second_half_next = (mode_next == MEASURE) && (timer_next >= SECOND_HALF);
    lsb_setting_next = (mct_next >= 4'd6 && mct_next <= 4'd9) || mct_next == 4'd11;

    // In the bridge count S_RA opens with the first counted cycle and stays open, and a
    // returns to its level with b3 in every phase 1. Closed in each phase 1, S_RA would
    // meet a displaced a about 0.1 ns before phase_gen opens the C_f connect switch.
    a_floats_next    = (mct_next == BRIDGE) && counted_next;
    track_next       = (mode_next == CONVERT) ? (timer_next <= 8'd2) : !testing_next;
    precharge_next   = precharge_code(mct_next);
    step_next        = step_code(mct_next);

    if (second_half_next)
      code_a_next = {decision_next, step_next};
    else if (testing_next)
      code_a_next = {1'b0, precharge_next};
    else if (track_next)
      code_a_next = TRACK_CODE;
    else if (timer == 8'd2)
      code_a_next = 11'b010_0000_0000;
    else
      code_a_next = {1'b0, sar_next};
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      track   <= 1'b1;
      rx      <= 1'b1;
      ra      <= 1'b1;
      sx      <= 1'b0;
      sa      <= 1'b0;
      sp      <= 1'b1;
      ota_en  <= 1'b0;
      isd_p2  <= 1'b0;
      int_rst <= 1'b1;
      flip    <= 1'b0;
      code_a  <= TRACK_CODE;
      code_b  <= TRACK_CODE;
    end else begin
      track   <= track_next;
      rx      <= track_next || (testing_next && lsb_setting_next);
      ra      <= track_next || (testing_next && !lsb_setting_next && !a_floats_next);
      sx      <= testing_next && !lsb_setting_next;
      sa      <= testing_next && lsb_setting_next;
      sp      <= !testing_next;
      ota_en  <= testing_next;
      isd_p2  <= (mode_next == MEASURE) &&
                 ((timer_next < FLIP_CLOCK) ? timer_next[0] :
                  (timer_next == FLIP_CLOCK) || !timer_next[0]);
      int_rst <= !counted_next;
      flip    <= (mode_next == MEASURE) && (timer_next >= FLIP_CLOCK);
      code_a  <= code_a_next;

      // The second half swaps the codes, so bref moves in the other sense. Through
      // the flip clock the plates stay where phase 2 put them.
      if (second_half_next)
        code_b <= {1'b0, precharge_next};
      else if (mode_next == MEASURE && timer_next == FLIP_CLOCK)
        code_b <= code_b;
      else if (counted_next)
        code_b <= {decision_next, step_next};
      else
        code_b <= code_a_next;
    end

  // STROBES
  // A strobe is the XOR of a falling-edge toggle and its rising-edge copy, so
  // it is set by the falling edge and cleared by the next rising edge, and each
  // of its edges comes straight from one flip-flop.
  assign cstb_arm = (mode == CONVERT) && (timer >= 8'd3) && (timer <= 8'd12);
  assign mstb_arm = count_step;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      cstb_fall <= 1'b0;
      mstb_fall <= 1'b0;
    end else begin
      cstb_fall <= cstb_fall ^ cstb_arm;
      mstb_fall <= mstb_fall ^ mstb_arm;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cstb_rise <= 1'b0;
      mstb_rise <= 1'b0;
    end else begin
      cstb_rise <= cstb_fall;
      mstb_rise <= mstb_fall;
    end

  assign cstb = cstb_fall ^ cstb_rise;
  assign mstb = mstb_fall ^ mstb_rise;

endmodule
