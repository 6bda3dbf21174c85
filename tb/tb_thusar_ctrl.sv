`timescale 1ns/1ps

module tb_thusar_ctrl;

  localparam realtime     HALF_PERIOD = 35.714ns;  // 14 MHz
  localparam logic [10:0] TRACK_CODE  = 11'b000_0000_1000;
  localparam real         REFERENCE   = 1.38;      // C_sR in units of Cu
  localparam int          WAIT_LIMIT  = 2000;
  localparam int          HALF_CYCLES = 32;
  localparam int          FLIP_CLOCK  = 2 + 2 * HALF_CYCLES;  // MCT clock of the flip
  localparam int          MCT_CLOCKS  = 3 + 4 * HALF_CYCLES;
  localparam int          BRIDGE      = 12;        // mct_index of the bridge count
  localparam real         BRIDGE_CAP  = 16.0 / 15.0;
  localparam real         A_TO_VG     = 2.47 / 8.28;  // a's coupling to vg in the extracted DAC
  localparam int          BRIDGE_HALF_MIN = 11;    // ones in each half of the bridge count
  localparam int          BRIDGE_HALF_MAX = 19;
  localparam int          READY_CLOCKS = 1 + 16 + 7 * MCT_CLOCKS;  // wake-up, six MCTs, bridge

  // DUT PORTS
  logic        clk = 1'b0;
  logic        rst_n;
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

  // BOOKKEEPING
  int        passed = 0;
  int        failed = 0;
  bit [20:0] unknown_seen = '0;
  int        ready_clocks = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      if (failed <= 50)
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // CLOCK
  initial forever #HALF_PERIOD clk = ~clk;

  // UNKNOWN OUTPUTS
  function automatic bit [20:0] unknown_ports();
    return {$isunknown(dout), $isunknown(raw), $isunknown(valid), $isunknown(cal_ready),
            $isunknown(cal_err), $isunknown(test_done), $isunknown(count), $isunknown(track),
            $isunknown(rx), $isunknown(ra), $isunknown(sx), $isunknown(sa), $isunknown(sp),
            $isunknown(ota_en), $isunknown(isd_p2), $isunknown(int_rst), $isunknown(mstb),
            $isunknown(cstb), $isunknown(flip), $isunknown(code_a), $isunknown(code_b)};
  endfunction

  initial begin
    #1;
    forever begin
      unknown_seen |= unknown_ports();
      @(clk);
      #1;
    end
  end

  // MODE INVARIANTS
  // Outside a test and outside reset the ISD side must stay parked.
  initial forever begin
    @(posedge clk);
    #1;
    if (rst_n && !ota_en) begin
      check(!sx && !sa && sp && !isd_p2 && int_rst && !flip, "ISD switches parked outside a test");
      check(code_b === code_a, "code_b equals code_a outside a test");
      check(cal_ready || (track && rx && ra && code_a === TRACK_CODE),
            "safe state while the weights are computed");
    end
    @(negedge clk);
    #1;
    if (rst_n && !ota_en)
      check(!mstb, "no modulator strobe outside a test");
  end

  // COMPARATOR MODEL
  // An ideal DAC in raw-code units, so an input of r + 0.5 converts to r.
  real vin = 0.0;

  initial forever begin
    @(posedge cstb);
    cmp = vin >= real'(code_a[9:0]);
  end

  // ISD MODEL
  // The integrator output rises by the charge of the plates going from code_a to
  // code_b, C_sR included, less a fixed charge a cycle. The flip inverts it. With S_X
  // closed and a floating, the LSB plates reach x through the bridge and vg through a's
  // coupling to it, as in the extracted DAC.
  real cap [0:9];                 // plate capacitance in units of Cu within its segment
  real bridge_scale = 1.0;        // error of the bridge path, 1 when intact
  real integrator = 0.0;
  real fixed = 0.0;               // charge lost in every cycle, in units of Cu vref
  int  model_cycle = 0;
  bit  model_decision = 1'b0;
  bit  force_reset_mod = 1'b0;    // mod high through wake-up and every reset cycle
  bit  stuck = 1'b0;
  bit  stuck_value = 1'b0;

  // Weight on x and vg of an LSB plate, the dummy unit on a included.
  function automatic real bridge_weight(input real plate);
    real segment = 1.0 + BRIDGE_CAP + A_TO_VG;
    for (int i = 0; i <= 3; i++)
      segment += cap[i];
    return bridge_scale * plate * (BRIDGE_CAP + A_TO_VG) / segment;
  endfunction

  function automatic real plate_charge();
    real charge = (real'(code_a[10]) - real'(code_b[10])) * REFERENCE;
    if (sx)
      for (int b = 4; b <= 9; b++)
        charge += (real'(code_a[b]) - real'(code_b[b])) * cap[b];
    if (sx && !ra)
      for (int b = 0; b <= 3; b++)
        charge += (real'(code_a[b]) - real'(code_b[b])) * bridge_weight(cap[b]);
    if (sa)
      for (int b = 0; b <= 3; b++)
        charge += (real'(code_a[b]) - real'(code_b[b])) * cap[b];
    return charge;
  endfunction

  initial forever begin
    @(posedge clk);
    #1;
    if (ota_en && int_rst) begin
      integrator     = 0.0;
      model_cycle    = 0;
      model_decision = 1'b0;
      if (force_reset_mod)
        mod = 1'b1;
    end
  end

  initial forever begin
    @(posedge flip);
    integrator = -integrator;
  end

  initial forever begin
    @(posedge mstb);
    if (model_cycle < HALF_CYCLES)
      check(code_a[10] === 1'b0 && code_b[10] === model_decision,
            "bref follows the previous decision in phase 2 of the first half");
    else
      check(code_a[10] === model_decision && code_b[10] === 1'b0,
            "bref follows the previous decision in phase 1 of the second half");
    integrator     = integrator + plate_charge() - fixed;
    mod            = stuck ? stuck_value : integrator > 0.0;
    model_decision = (model_cycle < HALF_CYCLES) ? mod : !mod;
    model_cycle++;
  end

  // Ideal chopped ISD: the fixed charge counts against the step in the first half
  // and with it in the second. The modulator sees the flipped output in the second
  // half, so a state exactly at the reset level decides 1 there (a zero step counts 1).
  function automatic int isd_count(input real step, input real loss = 0.0);
    real u = 0.0;
    bit  d = 1'b0;
    int  n = 0;
    for (int c = 0; c < 2 * HALF_CYCLES; c++) begin
      u = u + step - (d ? REFERENCE : 0.0) + (c < HALF_CYCLES ? -loss : loss);
      d = (c < HALF_CYCLES) ? u > 0.0 : !(-u > 0.0);
      n += int'(d);
    end
    return n;
  endfunction

  // Ones in each half of the same sequence, and whether either falls outside the
  // bridge count's window.
  int half_first;
  int half_second;

  function automatic void bridge_halves(input real step, input real loss);
    real u = 0.0;
    bit  d = 1'b0;
    half_first  = 0;
    half_second = 0;
    for (int c = 0; c < 2 * HALF_CYCLES; c++) begin
      u = u + step - (d ? REFERENCE : 0.0) + (c < HALF_CYCLES ? -loss : loss);
      d = (c < HALF_CYCLES) ? u > 0.0 : !(-u > 0.0);
      if (c < HALF_CYCLES)
        half_first += int'(d);
      else
        half_second += int'(d);
    end
  endfunction

  function automatic bit bridge_outside(input real step, input real loss = 0.0);
    bridge_halves(step, loss);
    return half_first < BRIDGE_HALF_MIN || half_first > BRIDGE_HALF_MAX
        || half_second < BRIDGE_HALF_MIN || half_second > BRIDGE_HALF_MAX;
  endfunction

  // MCT CODES AND CHARGES
  function automatic logic [9:0] precharge_of(input int index);
    case (index)
      0:       return 10'b00_0001_0000;
      1:       return 10'b00_0010_0000;
      2:       return 10'b00_0100_0000;
      3:       return 10'b00_1000_0000;
      4:       return 10'b01_0000_0000;
      5:       return 10'b10_0000_0000;
      6:       return 10'b00_0000_0001;
      7:       return 10'b00_0000_0010;
      8:       return 10'b00_0000_0100;
      9:       return 10'b00_0000_1000;
      BRIDGE:  return 10'b00_0000_1000;
      default: return 10'b00_0000_0000;
    endcase
  endfunction

  function automatic logic [9:0] step_of(input int index);
    case (index)
      1:       return 10'b00_0001_0000;
      2:       return 10'b00_0011_0000;
      3:       return 10'b00_0111_0000;
      4:       return 10'b00_1111_0000;
      5:       return 10'b01_1111_0000;
      7:       return 10'b00_0000_0001;
      8:       return 10'b00_0000_0011;
      9:       return 10'b00_0000_0111;
      default: return 10'b00_0000_0000;
    endcase
  endfunction

  function automatic real known_charge(input int index);
    real charge = 0.0;
    int  top;
    int  bottom;
    if (index == BRIDGE)
      return bridge_weight(cap[3]);
    if (index <= 5) begin
      top    = 4 + index;
      bottom = 4;
    end else if (index <= 9) begin
      top    = index - 6;
      bottom = 0;
    end else begin
      return 0.0;
    end
    charge = cap[top];
    for (int b = bottom; b < top; b++)
      charge -= cap[b];
    return charge;
  endfunction

  function automatic bit lsb_setting(input int index);
    return (index >= 6 && index <= 9) || index == 11;
  endfunction

  // The bridge count follows MCT 5 at power-up and MCT 9 in a test of all.
  function automatic int next_mct(input int index, input bit test);
    if (index == 9 || (index == 5 && !test))
      return BRIDGE;
    return index + 1;
  endfunction

  task automatic ideal_caps();
    for (int b = 0; b <= 3; b++)
      cap[b] = real'(1 << b);
    for (int k = 0; k <= 5; k++)
      cap[4 + k] = real'(1 << k);
  endtask

  task automatic mismatched_caps();
    cap[0] = 1.02;
    cap[1] = 2.0 * 0.99;
    cap[2] = 4.0 * 1.01;
    cap[3] = 8.0 * 0.995;
    cap[4] = 1.03;
    cap[5] = 2.0 * 0.98;
    cap[6] = 4.0 * 1.015;
    cap[7] = 8.0 * 0.99;
    cap[8] = 16.0 * 1.004;
    cap[9] = 32.0 * 0.997;
  endtask

  // EXPECTED CORRECTION
  int weight [0:5];
  int counts [0:5];                // counts read back from the DUT

  task automatic nominal_weights();
    for (int k = 0; k <= 5; k++)
      weight[k] = 64 << k;
  endtask

  task automatic weights_from_counts();
    longint partial [0:5];
    longint total = 0;
    longint rounded;
    longint previous = 0;
    for (int k = 0; k <= 5; k++) begin
      total      = 2 * total + 2 * longint'(counts[k]) - 1;
      partial[k] = total;
    end
    for (int k = 0; k <= 4; k++) begin
      rounded   = (2 * 4032 * partial[k] + total) / (2 * total);
      weight[k] = int'(rounded - previous);
      previous  = rounded;
    end
    weight[5] = int'(4032 - previous);
  endtask

  function automatic int expected_dout(input int code);
    int total = 4 * (code % 16) - 32;
    for (int k = 0; k <= 5; k++)
      if (code[4 + k])
        total += weight[k];
    if (total < 0)
      return 0;
    if (total > 4095)
      return 4095;
    return total;
  endfunction

  // CLOCK HELPERS
  task automatic next_rise();
    @(posedge clk);
    #1;
  endtask

  task automatic wait_valid();
    int clocks = 0;
    next_rise();
    while (!valid && clocks < WAIT_LIMIT) begin
      next_rise();
      clocks++;
    end
    check(valid, "valid within the wait limit");
  endtask

  // RESET
  task automatic check_safe_state(input string when);
    check(track && rx && ra && sp && !ota_en && !isd_p2 && int_rst && !sx && !sa && !flip,
          {"switches in the safe state ", when});
    check(!cstb && !mstb, {"strobes low ", when});
    check(code_a === TRACK_CODE && code_b === TRACK_CODE, {"codes at 000_0000_1000 ", when});
    check(dout === '0 && raw === '0 && !valid && !cal_ready && !cal_err && !test_done,
          {"user outputs cleared ", when});
    check(unknown_ports() == '0, {"no unknown output ", when});
  endtask

  // Releases reset and returns the number of rising edges until cal_ready.
  task automatic power_up(input bit calibrate, output int clocks);
    @(negedge clk);
    rst_n  = 1'b0;
    cal_en = calibrate;
    #1;
    check_safe_state("right after reset is asserted");
    repeat (3) @(posedge clk);
    #1;
    check_safe_state("during reset");
    @(negedge clk);
    rst_n = 1'b1;
    next_rise();
    clocks = 1;
    if (calibrate) begin
      check(ota_en && !cal_ready, "calibration starts with the OTA wake-up");
      walk_run(0, BRIDGE, 1'b0);
      clocks += 16 + 7 * MCT_CLOCKS;
    end
    while (!cal_ready && clocks < WAIT_LIMIT) begin
      next_rise();
      clocks++;
    end
    check(cal_ready, "cal_ready rises");
  endtask

  // ISD SEQUENCE
  // S_RA holds a at vcm through the wake-up and the reset cycle of the bridge count,
  // and leaves it floating while the bridge count counts.
  task automatic check_setting(input int index, input bit counting, input string what);
    bit lsb = lsb_setting(index);
    check(sx == !lsb && sa == lsb && rx == lsb && ra == (!lsb && !(index == BRIDGE && counting)), what);
  endtask

  // Starts just after the rising edge of the first wake-up clock.
  task automatic walk_run(input int first, input int last, input bit test);
    for (int c = 0; c < 16; c++) begin
      check(ota_en && !sp && !track && !isd_p2 && int_rst && !flip, "OTA wake-up");
      check_setting(first, 1'b0, "setting switches in wake-up");
      check(code_a === {1'b0, precharge_of(first)} && code_b === code_a, "precharge code in wake-up");
      @(negedge clk);
      #1;
      check(!mstb, "no strobe in wake-up");
      next_rise();
    end

    for (int m = first; m >= 0; m = (m == last) ? -1 : next_mct(m, test)) begin
      logic [10:0] held_code;
      for (int t = 0; t < MCT_CLOCKS; t++) begin
        check(ota_en && !sp && !track, "OTA on in an MCT");
        check(isd_p2 == ((t < FLIP_CLOCK) ? t[0] : (t == FLIP_CLOCK || !t[0])),
              "phases alternate, with phase 2 held through the flip clock");
        check(int_rst == (t < 2), "integrator reset only in the first cycle");
        check_setting(m, t >= 2, $sformatf("setting switches of MCT %0d in clock %0d", m, t));
        check(flip == (t >= FLIP_CLOCK), "C_f flipped in the second half only");
        if (t < 2) begin
          check(code_a === {1'b0, precharge_of(m)}, "precharge code in the reset cycle");
          check(code_b === code_a, "code_b equals code_a in the reset cycle");
        end else if (t < FLIP_CLOCK) begin
          check(code_a === {1'b0, precharge_of(m)}, "code_a is the precharge code in the first half");
          check(code_b === {model_decision, step_of(m)}, "code_b is the MCT code with bref in the first half");
          held_code = code_b;
        end else if (t == FLIP_CLOCK) begin
          check(code_a === {1'b0, precharge_of(m)}, "code_a keeps the precharge code through the flip clock");
          check(code_b === held_code, "the plates stay still through the flip clock");
        end else begin
          check(code_a === {model_decision, step_of(m)}, "code_a is the MCT code with bref in the second half");
          check(code_b === {1'b0, precharge_of(m)}, "code_b is the precharge code in the second half");
        end
        @(negedge clk);
        #1;
        check(mstb == ((t < FLIP_CLOCK) ? (t[0] && t >= 3) : (t > FLIP_CLOCK + 1 && !t[0])),
              "modulator strobe in counted phase 2 only");
        @(posedge clk);
        #1;
      end
    end

    check(!ota_en && track && sp && int_rst, "OTA off and tracking after the run");
  endtask

  // TEST ENTRY
  task automatic run_test(input logic [3:0] index);
    int  first = (index == 4'd15) ? 0 : int'(index);
    int  last  = (index == 4'd15) ? BRIDGE : int'(index);
    bit  valid_before = 1'b0;
    int  clocks = 0;

    @(negedge clk);
    mct_index    = index;
    test_req     = 1'b1;
    valid_before = valid;
    next_rise();
    while (!ota_en && clocks < WAIT_LIMIT) begin
      valid_before = valid;
      next_rise();
      clocks++;
    end
    check(ota_en, "test starts");
    check(valid_before, "test starts at the end of a conversion frame");
    check(!test_done, "test_done clears at test entry");
    test_req = 1'b0;

    walk_run(first, last, 1'b1);
    check(test_done, "test_done after the run");

    for (int m = first; m >= 0; m = (m == last) ? -1 : next_mct(m, 1'b1)) begin
      @(negedge clk);
      mct_index = 4'(m);
      #1;
      check(int'(count) == isd_count(known_charge(m), fixed),
            $sformatf("count of MCT %0d is %0d, model %0d", m, count, isd_count(known_charge(m), fixed)));
    end
  endtask

  // BRIDGE COUNT WINDOW
  // A power-up with mismatch and the bridge path scaled: a half outside the window
  // raises cal_err and leaves the nominal weights, a count inside gives the weights of
  // the six MSB counts. The bits of window_cases mark a half seen at each limit and
  // one count beyond it (below the minimum, at it, at the maximum, above it), an
  // inside and an outside run.
  bit [5:0] window_cases = '0;

  function automatic int limit_case(input int index);
    case (index)
      0:       return BRIDGE_HALF_MIN - 1;
      1:       return BRIDGE_HALF_MIN;
      2:       return BRIDGE_HALF_MAX;
      default: return BRIDGE_HALF_MAX + 1;
    endcase
  endfunction

  task automatic check_bridge_window(input real scale);
    int  clocks;
    int  ones;
    bit  outside;
    mismatched_caps();
    bridge_scale = scale;
    outside      = bridge_outside(known_charge(BRIDGE), fixed);
    power_up(1'b1, clocks);
    check(clocks == READY_CLOCKS, $sformatf("cal_ready after %0d clocks with the bridge at %0.2f", clocks, scale));
    check(cal_err == outside, $sformatf("cal_err %0b with the bridge at %0.2f, model %0b", cal_err, scale, outside));

    for (int k = 0; k <= 5; k++) begin
      @(negedge clk);
      mct_index = 4'(k);
      #1;
      counts[k] = int'(count);
    end
    @(negedge clk);
    mct_index = 4'(BRIDGE);
    #1;
    ones = isd_count(known_charge(BRIDGE), fixed);
    check(int'(count) == ones, $sformatf("bridge count %0d at %0.2f, model %0d", count, scale, ones));
    bridge_halves(known_charge(BRIDGE), fixed);
    foreach (window_cases[i])
      if (i <= 3)
        window_cases[i] |= half_first == limit_case(i) || half_second == limit_case(i);
    window_cases[4] |= !outside;
    window_cases[5] |= outside;

    if (outside)
      nominal_weights();
    else
      weights_from_counts();
    sweep(1000, 1023);
  endtask

  // CONVERSION
  task automatic sweep(input int from, input int to);
    wait_valid();
    vin = real'(from) + 0.5;
    for (int code = from; code <= to; code++) begin
      wait_valid();
      check(int'(raw) == code, $sformatf("raw %0d for input code %0d", raw, code));
      check(int'(dout) == expected_dout(code),
            $sformatf("dout %0d for raw %0d, expected %0d", dout, code, expected_dout(code)));
      vin = real'(code) + 1.5;
    end
  endtask

  // One frame sampled next to every edge, from the clock after a valid clock.
  task automatic check_frame();
    wait_valid();
    next_rise();

    for (int f = 0; f < 14; f++) begin
      check(track == (f <= 2) && rx == track && ra == track, $sformatf("track in frame clock %0d", f));
      check(valid == (f == 13), $sformatf("valid in frame clock %0d", f));
      check(!cstb, $sformatf("cstb low after the rising edge of frame clock %0d", f));
      if (f <= 2)
        check(code_a === TRACK_CODE, "code 000_0000_1000 while tracking");
      if (f == 3)
        check(code_a === 11'b010_0000_0000, "b9 trial and LSB cleared at clock 3");
      #(HALF_PERIOD - 2ns);
      check(!cstb, $sformatf("cstb low before the falling edge of frame clock %0d", f));
      @(negedge clk);
      #1;
      check(cstb == (f >= 3 && f <= 12), $sformatf("cstb after the falling edge of frame clock %0d", f));
      #(HALF_PERIOD - 2ns);
      check(cstb == (f >= 3 && f <= 12), $sformatf("cstb before the rising edge after frame clock %0d", f));
      next_rise();
    end
    check(track && !valid, "next frame starts with tracking");
  endtask

  // MAIN
  initial begin
    // Reset is asserted by an edge, because a two-state simulator starts it low
    // with no event and the gated held registers would never see it.
    rst_n = 1'b1;
    #0.1;
    rst_n = 1'b0;
    ideal_caps();
    nominal_weights();

    // uncalibrated start
    power_up(1'b0, ready_clocks);
    check(ready_clocks == 1, $sformatf("cal_ready after %0d clocks without calibration", ready_clocks));
    check(!cal_err, "no cal_err without calibration");
    check_frame();
    sweep(0, 1023);

    // single MCTs through the test entry
    run_test(4'd5);
    sweep(1010, 1023);
    force_reset_mod = 1'b1;
    run_test(4'd2);
    force_reset_mod = 1'b0;
    run_test(4'd7);
    run_test(4'(BRIDGE));
    check(count == 7'd30, "bridge count of ideal caps is 30, as on the extracted DAC at tt");
    force_reset_mod = 1'b1;
    run_test(4'(BRIDGE));
    force_reset_mod = 1'b0;
    run_test(4'd10);
    check(count == 7'd1, "zero step in the MSB setting counts the one tie of an ideal ISD");
    run_test(4'd11);
    check(count == 7'd1, "zero step in the LSB setting counts the one tie of an ideal ISD");

    // fixed charge a cycle, lost and gained
    fixed = 0.042 * REFERENCE;
    run_test(4'd5);
    check(int'(count) == isd_count(1.0), "a fixed charge a cycle leaves the count of MCT 5");
    run_test(4'd8);
    fixed = -0.2;
    run_test(4'd11);
    check(int'(count) == isd_count(0.0, -0.2) && count != '0, "zero step counts a gained charge");
    run_test(4'd10);
    fixed = 0.0;

    // all ten MCTs
    mismatched_caps();
    force_reset_mod = 1'b1;
    fixed = 0.042 * REFERENCE;
    run_test(4'd15);
    fixed = 0.0;
    force_reset_mod = 1'b0;
    sweep(0, 20);

    // requests for an unused index are ignored
    @(negedge clk);
    mct_index = 4'd13;
    test_req  = 1'b1;
    repeat (40) begin
      next_rise();
      check(!ota_en && test_done, "unused index leaves the converter running");
    end
    @(negedge clk);
    test_req = 1'b0;

    // asynchronous reset in the middle of a test
    @(negedge clk);
    mct_index = 4'd3;
    test_req  = 1'b1;
    repeat (30) next_rise();
    check(ota_en, "test running before the reset");
    test_req = 1'b0;
    repeat (60) next_rise();
    #10;
    rst_n = 1'b0;
    #1;
    check_safe_state("after an asynchronous reset in a test");

    // calibrated start with equal counts
    ideal_caps();
    power_up(1'b1, ready_clocks);
    $display("cal_ready_clocks = %0d", ready_clocks);
    check(ready_clocks == READY_CLOCKS && ready_clocks <= 1000, $sformatf("cal_ready after %0d clocks", ready_clocks));
    check(!cal_err, "no cal_err with equal counts");
    for (int k = 0; k <= 5; k++) begin
      @(negedge clk);
      mct_index = 4'(k);
      #1;
      check(int'(count) == isd_count(1.0), $sformatf("count of MCT %0d with ideal caps", k));
    end
    @(negedge clk);
    mct_index = 4'(BRIDGE);
    #1;
    check(int'(count) == isd_count(known_charge(BRIDGE)), "bridge count with ideal caps");
    nominal_weights();
    sweep(0, 1023);

    // calibrated start with mismatch
    mismatched_caps();
    force_reset_mod = 1'b1;
    power_up(1'b1, ready_clocks);
    force_reset_mod = 1'b0;
    check(!cal_err, "no cal_err with mismatch");
    for (int k = 0; k <= 5; k++) begin
      @(negedge clk);
      mct_index = 4'(k);
      #1;
      counts[k] = int'(count);
      check(counts[k] == isd_count(known_charge(k)), $sformatf("count of MCT %0d with mismatch", k));
    end
    @(negedge clk);
    mct_index = 4'(BRIDGE);
    #1;
    check(int'(count) == isd_count(known_charge(BRIDGE)), "bridge count with mismatch");
    weights_from_counts();
    check(weight[0] + weight[1] + weight[2] + weight[3] + weight[4] + weight[5] == 4032,
          "reference weights sum to 1008 LSB");
    sweep(0, 1023);

    // a bridge count outside its window in a test leaves cal_err and the weights alone
    bridge_scale = 2.0;
    run_test(4'(BRIDGE));
    check(bridge_outside(known_charge(BRIDGE)) && !cal_err, "no cal_err from a test's bridge count");
    sweep(1000, 1023);
    bridge_scale = 1.0;

    // bridge count window at power-up, either side of both limits
    check_bridge_window(0.68);
    check_bridge_window(0.72);
    check_bridge_window(0.74);
    check_bridge_window(1.30);
    check_bridge_window(1.32);
    check_bridge_window(1.36);
    check(window_cases == 6'b111111, $sformatf("bridge window cases seen %b", window_cases));
    force_reset_mod = 1'b1;
    fixed = 0.042 * REFERENCE;
    check_bridge_window(1.0);
    fixed = 0.0;
    force_reset_mod = 1'b0;
    bridge_scale = 1.0;

    // dead modulator
    stuck       = 1'b1;
    stuck_value = 1'b0;
    power_up(1'b1, ready_clocks);
    check(cal_err, "cal_err with a stuck-low modulator");
    @(negedge clk);
    mct_index = 4'd0;
    #1;
    check(count == 7'd32, "a stuck-low modulator counts 32, all in the second half");
    nominal_weights();
    sweep(500, 530);

    // modulator stuck high
    stuck_value = 1'b1;
    power_up(1'b1, ready_clocks);
    check(cal_err, "cal_err with a stuck-high modulator");
    @(negedge clk);
    mct_index = 4'd0;
    #1;
    check(count == 7'd32, "a stuck-high modulator counts 32, all in the first half");
    sweep(1000, 1023);
    stuck = 1'b0;

    check(unknown_seen == '0, "no unknown output after the first reset");
    $display("reset_unknowns = %0d", $countones(unknown_seen));
    $display("failures = %0d", failed);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "controller bench failed");
    $finish;
  end

endmodule
