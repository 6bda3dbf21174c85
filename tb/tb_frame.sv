// One conversion frame of the synthesised controller, dumped for its switching activity.
`timescale 1ns/1ps

module tb_frame;

  localparam realtime HALF_PERIOD  = 35.714ns;   // 14 MHz
  localparam int      FRAME_CLOCKS = 14;
  localparam real     INPUT_CODE   = 682.5;      // raw code units, the power bench's frame

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_en = 1'b0;
  logic        test_req = 1'b0;
  logic [3:0]  mct_index = 4'd0;
  logic        cmp = 1'b0;
  logic        mod = 1'b0;
  logic [11:0] dout;
  logic [9:0]  raw;
  logic        valid;
  logic        cal_ready;
  logic        cal_err;
  logic        test_done;
  logic [6:0]  count;
  logic        track;
  logic        rx;
  logic        ra;
  logic        sx;
  logic        sa;
  logic        sp;
  logic        ota_en;
  logic        isd_p2;
  logic        int_rst;
  logic        mstb;
  logic        cstb;
  logic        flip;
  logic [10:0] code_a;
  logic [10:0] code_b;

  thusar_ctrl dut (.*);

  initial forever #HALF_PERIOD clk = ~clk;

  // COMPARATOR
  // An ideal DAC in raw-code units, decided at the strobe.
  initial forever begin
    @(posedge cstb);
    cmp = INPUT_CODE >= real'(code_a[9:0]);
  end

  // FRAME
  // The first frame after reset release is skipped. The dump starts at the
  // rising edge after the first valid code and runs for one frame.
  initial begin
    #100ns rst_n = 1'b1;
    @(posedge valid);
    @(negedge valid);
    @(posedge clk);
    $dumpfile("frame.vcd");
    $dumpvars(0, dut);
    repeat (FRAME_CLOCKS) @(posedge clk);
    if (raw !== 10'd682) begin
      $display("frame: raw code %0d, expected 682", raw);
      $fatal(1);
    end
    $display("frame: raw code %0d", raw);
    $finish;
  end

endmodule
