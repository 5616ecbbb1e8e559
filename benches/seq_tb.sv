// midlos sequencer bench
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int HALF = 32;
  localparam int RUN = 67;
  localparam int SWEEP = 32 * RUN;
  localparam real MARGIN_MV = 0.4;
  localparam real STEP_BELOW_MV = 0.5;
  localparam real BAND_MARGIN_MV = 1.0;
  localparam real SETTLED_NS = 40.0;

  // Stimulus
  logic clk = 1'b0;
  logic en = 1'b0;
  logic nocal = 1'b0;
  logic test = 1'b0;
  logic [1:0] hyst = 2'b00;
  logic [4:0] code_pin = 5'd0;
  real vin = 0.65;
  real refh = 0.764;
  real refl = 0.700;
  logic scripted = 1'b0;
  logic script_sd = 1'b0;
  real script_delay_ns = 8.0;
  int target[32];

  wire [4:0] code;
  wire so;
  wire rdy;
  wire model_sd;
  wire sd = scripted ? script_sd : model_sd;

  always #(PERIOD_NS / 2) clk = ~clk;

  midlos_model model (
      .vin(vin), .refh(refh), .refl(refl), .clk(clk), .en(en), .nocal(nocal),
      .code(code), .sd(model_sd), .rdy(rdy)
  );

  midlos_seq dut (
      .clk(clk), .en(en), .rdy(rdy), .test(test), .hyst(hyst), .code_pin(code_pin), .sd(sd),
      .code(code), .so(so)
  );

  // Results
  int failures = 0;
  int checks = 0;
  int intermediate = 0;
  string case_name = "start";

  task automatic fail(input string message);
    failures++;
    $display("FAIL %0s: %0s", case_name, message);
  endtask

  // Observer state of one case
  bit observing = 0;
  int edges;
  logic decision_at[128];
  logic [4:0] code_at[128];
  int counts[32];
  int closed;
  logic [5:0] reference[$];
  int frames;
  bit in_frame;
  int bit_index;
  logic [6:0] frame_bits;
  logic [5:0] expected;
  int check_from;
  bit count_intermediate;

  // Apply the found rule to the counts of one sweep
  function automatic logic [5:0] found_rule();
    if (counts[0] <= HALF) return {1'b0, 5'd0};
    for (int k = 1; k < 32; k++) if (counts[k] <= HALF) return {1'b1, 5'(k)};
    return {1'b0, 5'd31};
  endfunction

  function automatic string show(input logic [5:0] frame);
    return $sformatf("found %b code %0d", frame[5], frame[4:0]);
  endfunction

  function automatic string near(input logic [4:0] middle);
    string text = "";
    for (int k = int'(middle) - 1; k <= int'(middle) + 1; k++)
      if (k >= 0 && k < 32) text = {text, $sformatf(", code %0d: %0d", k, counts[k])};
    return text.substr(2, text.len() - 1);
  endfunction

  // Count the decisions of a code that has just stepped
  // The step was taken at the edge before this one. Its decision and the 64 before it were
  // taken at the old code, after two settling decisions.
  task automatic close_code(input int now);
    logic [4:0] old;
    int count;
    old = code_at[(now - 1) % 128];
    if (code_at[now % 128] !== old + 5'd1) fail($sformatf("code stepped from %0d to %0d", old, code_at[now % 128]));
    if (now < RUN) begin
      fail($sformatf("code %0d held for %0d decisions only", old, now));
      return;
    end
    for (int back = 1; back <= RUN; back++)
      if (code_at[(now - back) % 128] !== old) begin
        fail($sformatf("code %0d held for %0d decisions only", old, back - 1));
        return;
      end
    count = 0;
    for (int back = 2; back <= 65; back++) begin
      if (decision_at[(now - back) % 128] === 1'bx || decision_at[(now - back) % 128] === 1'bz)
        fail($sformatf("unknown decision at code %0d", old));
      else count += decision_at[(now - back) % 128];
    end
    counts[old] = count;
    if (count_intermediate && count > 0 && count < 64) intermediate++;
    if (old == 5'd0) closed = 0;
    closed++;
    if (old == 5'd31) begin
      if (closed == 32) reference.push_back(found_rule());
      else fail($sformatf("sweep closed %0d codes", closed));
      closed = 0;
    end
  endtask

  // Read one frame bit, start bit high and stop bit low
  task automatic read_frame_bit();
    logic [5:0] got;
    logic [5:0] from_counts;
    if (so !== 1'b0 && so !== 1'b1) begin
      fail("so unknown");
      return;
    end
    if (!in_frame) begin
      in_frame = so;
      bit_index = 0;
      return;
    end
    frame_bits[6 - bit_index] = so;
    bit_index++;
    if (bit_index < 7) return;

    in_frame = 0;
    frames++;
    got = frame_bits[6:1];
    if (frame_bits[0] !== 1'b0) fail($sformatf("frame %0d has a high stop bit", frames));
    if (reference.size() == 0) begin
      fail($sformatf("frame %0d came before a whole sweep", frames));
      return;
    end
    from_counts = reference.pop_front();
    checks++;
    $display("%0s frame %0d: %0s (counts %0s)", case_name, frames, show(got), near(from_counts[4:0]));
    if (got !== from_counts) fail($sformatf("frame %0d reads %0s, its counts give %0s", frames, show(got), show(from_counts)));
    if (frames >= check_from && got !== expected)
      fail($sformatf("frame %0d reads %0s, expected %0s", frames, show(got), show(expected)));
  endtask

  // Record each decision and the code of the next one
  // sd still holds the decision of the previous rising edge, and code the value that this
  // edge decides at.
  always @(posedge clk) begin
    if (observing) begin
      if (edges > 0) decision_at[(edges - 1) % 128] = sd;
      code_at[edges % 128] = code;
      if (^code === 1'bx) fail("code unknown");
      else if (edges > 0 && code !== code_at[(edges - 1) % 128]) close_code(edges);
      read_frame_bit();
      edges++;
    end
  end

  // Scripted decisions
  // Index 0 and 1 are the settling decisions after a step and 66 is taken at the next step.
  // They read 1, and the counted ones start at index 3 with index 2 and 65 low, so a window
  // that slips by one decision either way counts one more.
  int script_index = 0;
  logic [4:0] script_code = 5'd0;

  function automatic logic pattern(input int ones, input int index);
    if (index < 2 || index > 65) return 1'b1;
    if (ones > 62) return index < 2 + ones;
    return index >= 3 && index < 3 + ones;
  endfunction

  always @(posedge clk) begin
    if (code !== script_code) begin
      script_code = code;
      script_index = 0;
    end else if (script_index < 1000) script_index++;
    if (scripted) script_sd <= #(script_delay_ns) pattern(target[code], script_index);
  end

  // Thresholds from the model's own parameters
  function automatic real tap(input int k);
    return refl + k * (refh - refl) / 32.0 + model.tap_error_mv[k] * 1e-3;
  endfunction

  function automatic real offset(input logic raw);
    return (raw ? model.raw_offset_mv : model.offset_mv) * 1e-3;
  endfunction

  // Frame that a threshold gives, and the input's distance from the nearest code in mV
  task automatic threshold_frame(output logic [5:0] frame, output real margin_mv);
    int first;
    real distance;
    first = -1;
    margin_mv = 1e9;
    for (int k = 0; k < 32; k++) begin
      distance = (vin - tap(k) - offset(nocal)) * 1e3;
      if (distance < 0) distance = -distance;
      if (distance < margin_mv) margin_mv = distance;
      if (first < 0 && tap(k) + offset(nocal) >= vin) first = k;
    end
    if (first < 0) frame = {1'b0, 5'd31};
    else if (first == 0) frame = {1'b0, 5'd0};
    else frame = {1'b1, 5'(first)};
  endtask

  // Run the sequencer from reset for a number of frames
  task automatic run_case(input string name, input int wanted, input int first_checked, input bit wake);
    int cycles;
    case_name = name;
    @(negedge clk);
    test = 1'b0;
    if (wake) en = 1'b0;
    repeat (4) @(negedge clk);
    edges = 0;
    closed = 0;
    frames = 0;
    in_frame = 0;
    reference.delete();
    check_from = first_checked;
    for (int k = 0; k < 32; k++) counts[k] = -1;
    test = 1'b1;
    observing = 1;
    if (wake) begin
      repeat (3) @(negedge clk);
      en = 1'b1;
    end
    cycles = 0;
    while (frames < wanted && cycles < wanted * SWEEP + 200) begin
      @(negedge clk);
      cycles++;
    end
    observing = 0;
    test = 1'b0;
    if (frames < wanted) fail($sformatf("%0d of %0d frames in %0d cycles", frames, wanted, cycles));
  endtask

  task automatic model_case(input string name, input real at_v, input logic raw, input bit wake);
    real margin_mv;
    scripted = 1'b0;
    count_intermediate = 1;
    vin = at_v;
    nocal = raw;
    threshold_frame(expected, margin_mv);
    if (margin_mv < MARGIN_MV) fail($sformatf("input %.3f mV from a code, too close to expect a frame", margin_mv));
    run_case(name, 2, 1, wake);
    nocal = 1'b0;
  endtask

  task automatic scripted_case(input string name, input logic [5:0] frame, input real delay_ns);
    scripted = 1'b1;
    count_intermediate = 0;
    script_delay_ns = delay_ns;
    expected = frame;
    run_case(name, 3, 2, 0);
    scripted = 1'b0;
  endtask

  function automatic real below(input int k);
    return tap(k) + offset(1'b0) - STEP_BELOW_MV * 1e-3;
  endfunction

  task automatic set_targets(input int ones);
    for (int k = 0; k < 32; k++) target[k] = ones;
  endtask

  // Hysteresis cases
  // The model's noise is set to zero for them, because the 2 mV band leaves only 1 mV on
  // either side of the input.
  int hysteresis_checks = 0;
  bit watching = 0;
  realtime pins_moved = 0;
  realtime code_moved = 0;
  real saved_noise_mv;

  function automatic int deassert_code(input logic [1:0] setting, input int assert_code);
    int lowered;
    case (setting)
      2'b01: lowered = assert_code - 1;
      2'b10: lowered = assert_code - 2;
      2'b11: begin
        lowered = $rtoi(0.708 * assert_code + 0.5);
        if (lowered > assert_code - 1) lowered = assert_code - 1;
      end
      default: lowered = assert_code;
    endcase
    return lowered < 0 ? 0 : lowered;
  endfunction

  function automatic real threshold(input int k);
    return tap(k) + offset(1'b0);
  endfunction

  // Fail a code that moved on its own less than SETTLED_NS before a strobe
  always @(code) code_moved = $realtime;

  always @(posedge clk)
    if (watching && code_moved > pins_moved && $realtime - code_moved < SETTLED_NS)
      fail($sformatf("code moved to %0d only %.1f ns before a strobe", code, $realtime - code_moved));

  task automatic quiet_model(input bit quiet);
    if (quiet) begin
      saved_noise_mv = model.noise_mv;
      model.noise_mv = 0.0;
      pins_moved = $realtime;
    end else model.noise_mv = saved_noise_mv;
    watching = quiet;
  endtask

  task automatic set_pins(input logic [1:0] setting, input int assert_code, input logic test_level);
    hyst = setting;
    code_pin = 5'(assert_code);
    test = test_level;
    pins_moved = $realtime;
  endtask

  // Hold one input for three decisions, checking sd and the code after each
  task automatic hold_input(input string what, input real at_v, input logic want_sd, input int want_code);
    @(negedge clk);
    vin = at_v;
    repeat (3) begin
      @(negedge clk);
      hysteresis_checks++;
      if (sd !== want_sd || code !== 5'(want_code))
        fail($sformatf("%0s: sd %b at code %0d, expected sd %b at code %0d", what, sd, code, want_sd, want_code));
    end
  endtask

  // Run the staircase around one assert code
  task automatic hysteresis_case(input logic [1:0] setting, input int assert_code);
    int low;
    real band;
    low = deassert_code(setting, assert_code);
    band = (threshold(low) + threshold(assert_code)) / 2.0;
    case_name = $sformatf("hyst %b at code %0d", setting, assert_code);
    $display("%0s, deassert code %0d", case_name, low);
    @(negedge clk);
    vin = threshold(low) - 2 * BAND_MARGIN_MV * 1e-3;
    set_pins(setting, assert_code, 1'b0);
    hold_input("below both", vin, 1'b0, assert_code);
    hold_input("above the assert tap", threshold(assert_code) + BAND_MARGIN_MV * 1e-3, 1'b1, low);
    if (low < assert_code) hold_input("inside the band from above", band, 1'b1, low);
    hold_input("below the deassert tap", threshold(low) - BAND_MARGIN_MV * 1e-3, 1'b0, assert_code);
    if (low < assert_code) hold_input("inside the band from below", band, 1'b0, assert_code);
    hold_input("above the assert tap again", threshold(assert_code) + BAND_MARGIN_MV * 1e-3, 1'b1, low);
  endtask

  // Compare the deassert code of every setting and code with sd held high
  task automatic deassert_table();
    case_name = "deassert table";
    @(negedge clk);
    set_pins(2'b00, 31, 1'b0);
    hold_input("arming", 0.65, 1'b0, 31);
    hold_input("above every tap", 1.0, 1'b1, 31);
    for (int setting = 1; setting < 4; setting++)
      for (int k = 0; k < 32; k++) begin
        set_pins(2'(setting), k, 1'b0);
        #1;
        hysteresis_checks++;
        if (code !== 5'(deassert_code(2'(setting), k)))
          fail($sformatf("hyst %b code_pin %0d gives code %0d, expected %0d", 2'(setting), k, code,
                         deassert_code(2'(setting), k)));
      end
    @(negedge clk);
    vin = 0.65;
  endtask

  // Leave test mode with sd high and the input inside the band
  // Test mode starts at code 0, so sd is high when test falls, and the first decisions in
  // normal mode must be taken at the assert code 31 and read low.
  task automatic leave_test_inside_band();
    int cycles;
    case_name = "test ends with sd high inside the band";
    @(negedge clk);
    vin = (threshold(22) + threshold(31)) / 2.0;
    set_pins(2'b11, 31, 1'b0);
    hold_input("before test mode", vin, 1'b0, 31);
    set_pins(2'b11, 31, 1'b1);
    cycles = 0;
    while (sd !== 1'b1 && cycles < 8) begin
      @(negedge clk);
      cycles++;
    end
    if (sd !== 1'b1) fail($sformatf("sd still low after %0d cycles of test mode at code 0", cycles));
    set_pins(2'b11, 31, 1'b0);
    hold_input("first normal decisions", vin, 1'b0, 31);
    hold_input("above the assert tap", threshold(31) + BAND_MARGIN_MV * 1e-3, 1'b1, 22);
    hold_input("inside the band from above", (threshold(22) + threshold(31)) / 2.0, 1'b1, 22);
    hold_input("below the deassert tap", threshold(22) - BAND_MARGIN_MV * 1e-3, 1'b0, 31);
  endtask

  // Leave test mode with sd high above the assert tap
  // sd has not risen in normal mode, so the code stays at the assert code until it falls.
  task automatic leave_test_above();
    int cycles;
    case_name = "test ends with sd high above the assert tap";
    @(negedge clk);
    vin = threshold(31) + BAND_MARGIN_MV * 1e-3;
    set_pins(2'b11, 31, 1'b1);
    cycles = 0;
    while (sd !== 1'b1 && cycles < 8) begin
      @(negedge clk);
      cycles++;
    end
    if (sd !== 1'b1) fail($sformatf("sd still low after %0d cycles of test mode at code 0", cycles));
    set_pins(2'b11, 31, 1'b0);
    hold_input("first normal decisions", vin, 1'b1, 31);
    hold_input("below the assert tap", (threshold(22) + threshold(31)) / 2.0, 1'b0, 31);
    hold_input("above the assert tap", threshold(31) + BAND_MARGIN_MV * 1e-3, 1'b1, 22);
  endtask

  initial begin
    // Wake the model
    #10 en = 1'b1;
    #1000;

    // Pass code_pin through with test low
    for (int value = 0; value < 32; value += 7) begin
      code_pin = 5'(value);
      #1;
      if (code !== code_pin) fail($sformatf("code %0d with code_pin %0d and test low", code, code_pin));
    end
    code_pin = 5'd21;

    // Thresholds at the ends of the range and in its middle
    model_case("below tap 0", tap(0) + offset(1'b0) - 4e-3, 1'b0, 0);
    model_case("at tap 0", below(0), 1'b0, 0);
    model_case("at tap 15", below(15), 1'b0, 0);
    model_case("at tap 31", below(31), 1'b0, 0);
    model_case("above tap 31", tap(31) + offset(1'b0) + 1.5e-3, 1'b0, 0);

    // Every code as the threshold
    for (int k = 0; k < 32; k++) model_case($sformatf("threshold at code %0d", k), below(k), 1'b0, 0);

    // Raw offset screen, the same input with nocal low and high
    model_case("code 20, nocal low", below(20), 1'b0, 0);
    model_case("code 20, nocal high", below(20), 1'b1, 0);

    // Enable with test already high
    model_case("wake at code 7", below(7), 1'b0, 1);

    // Counts at the boundary of the found rule
    set_targets(0);
    for (int k = 0; k < 10; k++) target[k] = 64;
    target[10] = 33;
    scripted_case("code 10 counts 33", {1'b1, 5'd11}, 8.0);
    target[10] = 32;
    scripted_case("code 10 counts 32", {1'b1, 5'd10}, 8.0);
    scripted_case("code 10 counts 32, 1 ns decisions", {1'b1, 5'd10}, 1.0);

    set_targets(0);
    target[0] = 32;
    scripted_case("code 0 counts 32", {1'b0, 5'd0}, 8.0);
    target[0] = 33;
    target[1] = 32;
    scripted_case("code 0 counts 33, code 1 counts 32", {1'b1, 5'd1}, 8.0);

    set_targets(64);
    target[31] = 33;
    scripted_case("code 31 counts 33", {1'b0, 5'd31}, 8.0);
    target[31] = 32;
    scripted_case("code 31 counts 32", {1'b1, 5'd31}, 8.0);

    set_targets(0);
    target[0] = 64;
    target[1] = 40;
    target[2] = 20;
    target[3] = 50;
    scripted_case("first crossing of two", {1'b1, 5'd2}, 8.0);

    // Hysteresis at every setting, saturating at codes 0 and 1
    quiet_model(1);
    for (int setting = 0; setting < 4; setting++) hysteresis_case(2'(setting), 15);
    hysteresis_case(2'b11, 31);
    for (int setting = 1; setting < 4; setting++) begin
      hysteresis_case(2'(setting), 0);
      hysteresis_case(2'(setting), 1);
    end
    deassert_table();
    leave_test_inside_band();
    leave_test_above();
    quiet_model(0);

    // Test mode with hysteresis set gives the same 50% code
    hyst = 2'b11;
    model_case("code 20, hyst 11", below(20), 1'b0, 0);
    hyst = 2'b00;

    // Summary
    case_name = "summary";
    if (intermediate == 0) fail("no code of the model cases counted between 0 and 64");
    $display("intermediate_counts = %0d", intermediate);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("hysteresis_checks = %0d", hysteresis_checks);
    $finish;
  end

endmodule
