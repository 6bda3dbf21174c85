// Controller of the mct bench: a static charge measurement, then the controller itself.
`timescale 1ns/1ps

module mct_static #(
    parameter logic [10:0] PRECHARGE = 11'b000_0000_0000,
    parameter logic [10:0] STEP = 11'b000_0000_0000,
    parameter bit FLOAT_A = 1'b0
) (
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
    output logic [6:0]  count,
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
    output logic [10:0] code_b
);

  // STATIC WINDOW
  // Four clocks each. First x and vg are set to vcm through S_X and S_P with the
  // precharge code on the plates, then S_P opens and the x-vg node floats (OTA off,
  // a held at vcm by S_RA as in the MSB setting, or with FLOAT_A left floating from
  // then on as in the bridge count). Then the step code, then the reference plate
  // raised. The two voltage steps of the floating node give the ratio
  // of the MCT charge to the reference charge, whatever the node's capacitance. The
  // controller is held in reset until the window ends.
  localparam int PHASE_CLOCKS = 4;
  localparam int WINDOW_CLOCKS = 4 * PHASE_CLOCKS;

  logic [4:0] clocks;
  logic       static_on;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clocks <= '0;
    else if (clocks != WINDOW_CLOCKS[4:0]) clocks <= clocks + 1'b1;

  assign static_on = rst_n && clocks != WINDOW_CLOCKS[4:0];

  // CONTROLLER
  logic        c_track, c_rx, c_ra, c_sx, c_sa, c_sp, c_ota_en, c_isd_p2, c_int_rst, c_mstb, c_cstb;
  logic        c_flip;
  logic [10:0] c_code_a, c_code_b;

  thusar_ctrl controller (
      .clk, .rst_n(rst_n && !static_on), .cal_en, .test_req, .mct_index, .cmp, .mod,
      .dout, .raw, .valid, .cal_ready, .cal_err, .test_done, .count,
      .track(c_track), .rx(c_rx), .ra(c_ra), .sx(c_sx), .sa(c_sa), .sp(c_sp),
      .ota_en(c_ota_en), .isd_p2(c_isd_p2), .int_rst(c_int_rst), .mstb(c_mstb),
      .cstb(c_cstb), .flip(c_flip), .code_a(c_code_a), .code_b(c_code_b)
  );

  // OUTPUTS
  logic [10:0] static_code;

  always_comb begin
    if (clocks < 2 * PHASE_CLOCKS) static_code = PRECHARGE;
    else if (clocks < 3 * PHASE_CLOCKS) static_code = STEP;
    else static_code = STEP | 11'b100_0000_0000;
  end

  assign track   = static_on ? 1'b0 : c_track;
  assign rx      = static_on ? 1'b0 : c_rx;
  assign ra      = static_on ? !FLOAT_A || clocks < PHASE_CLOCKS : c_ra;
  assign sx      = static_on ? 1'b1 : c_sx;
  assign sa      = static_on ? 1'b0 : c_sa;
  assign sp      = static_on ? clocks < PHASE_CLOCKS : c_sp;
  assign ota_en  = static_on ? 1'b0 : c_ota_en;
  assign isd_p2  = static_on ? 1'b0 : c_isd_p2;
  assign int_rst = static_on ? 1'b1 : c_int_rst;
  assign mstb    = static_on ? 1'b0 : c_mstb;
  assign cstb    = static_on ? 1'b0 : c_cstb;
  assign flip    = static_on ? 1'b0 : c_flip;
  assign code_a  = static_on ? static_code : c_code_a;
  assign code_b  = static_on ? static_code : c_code_b;

endmodule
