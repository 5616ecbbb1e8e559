// midlos test sequencer
module midlos_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       rdy,
    input  logic       test,
    input  logic [1:0] hyst,
    input  logic [4:0] code_pin,
    input  logic       sd,
    output logic [4:0] code,
    output logic       so
);

  localparam int SETTLE = 2;
  localparam int DECISIONS = 64;
  localparam int HALF = DECISIONS / 2;
  localparam int LAST_SLOT = SETTLE + DECISIONS;

  logic       run;
  logic [1:0] release_sync;
  logic       running;
  logic       sample;
  logic [6:0] slot;
  logic [4:0] step;
  logic [6:0] ones;
  logic [6:0] total;
  logic       decided;
  logic       found;
  logic [4:0] result;
  logic       hit;
  logic       found_now;
  logic [4:0] result_now;
  logic [7:0] frame;
  logic       normal;
  logic       normal_sync;
  logic       armed;
  logic [4:0] selected;
  logic [4:0] deassert;

  // Pass code_pin through in normal mode, lowered to the deassert code while sd is high
  // sd selects last, because it arrives up to 8 ns after the strobe. The flag is clear in
  // test mode, and the deassert code of hyst 00 is code_pin itself.
  assign selected = test ? step : code_pin;
  assign code = armed & sd ? deassert : selected;
  assign so = frame[7];

  // Lower the code by the hysteresis setting, saturating at 0
  always_comb begin
    case (hyst)
      2'b01: deassert = code_pin == 5'd0 ? 5'd0 : code_pin - 5'd1;
      2'b10: deassert = code_pin < 5'd2 ? 5'd0 : code_pin - 5'd2;
      2'b11: deassert = three_db(code_pin);
      default: deassert = code_pin;
    endcase
  end

  // Look up the 3 dB deassert code, min(round(0.708 code), code - 1)
  function automatic logic [4:0] three_db(input logic [4:0] assert_code);
    case (assert_code)
      5'd0, 5'd1: three_db = 5'd0;
      5'd2: three_db = 5'd1;
      5'd3: three_db = 5'd2;
      5'd4: three_db = 5'd3;
      5'd5, 5'd6: three_db = 5'd4;
      5'd7: three_db = 5'd5;
      5'd8, 5'd9: three_db = 5'd6;
      5'd10: three_db = 5'd7;
      5'd11, 5'd12: three_db = 5'd8;
      5'd13: three_db = 5'd9;
      5'd14: three_db = 5'd10;
      5'd15, 5'd16: three_db = 5'd11;
      5'd17: three_db = 5'd12;
      5'd18, 5'd19: three_db = 5'd13;
      5'd20: three_db = 5'd14;
      5'd21: three_db = 5'd15;
      5'd22, 5'd23: three_db = 5'd16;
      5'd24: three_db = 5'd17;
      5'd25, 5'd26: three_db = 5'd18;
      5'd27: three_db = 5'd19;
      5'd28: three_db = 5'd20;
      5'd29, 5'd30: three_db = 5'd21;
      default: three_db = 5'd22;
    endcase
  endfunction

  // Arm the hysteresis in normal mode
  // The flag is set at a rising edge that sees sd low, so it never moves the code by itself,
  // and the deassert code follows only a rise of sd at the assert code, a few ns after a strobe.
  // A sd left high by test mode is never held. The first stage keeps the flag clear until the
  // code has been code_pin for a whole cycle.
  assign normal = en & rdy & !test;

  always_ff @(posedge clk or negedge normal) begin
    if (!normal) normal_sync <= 1'b0;
    else normal_sync <= 1'b1;
  end

  always_ff @(posedge clk or negedge normal) begin
    if (!normal) armed <= 1'b0;
    else if (normal_sync && !sd) armed <= 1'b1;
  end

  // Hold in reset until en, rdy and test are high
  // The reset is asserted at once and released on the second rising edge.
  assign run = en & rdy & test;

  always_ff @(posedge clk or negedge run) begin
    if (!run) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];

  // Sample sd in the middle of its cycle
  // The slicer updates sd up to 8 ns after a rising edge and holds it until the next one, so the
  // falling edge sees the decision of the rising edge before it. The rising edge that follows
  // adds that decision while slot still holds its index.
  always_ff @(negedge clk or negedge running) begin
    if (!running) sample <= 1'b0;
    else sample <= sd;
  end

  // Step the code and count ones
  // Slot j sees the decision taken j rising edges after the code stepped. Slot 0 holds the last
  // decision at the previous code, slots 1 and 2 are settling, and slots 3 to 66 are counted.
  assign total = ones + 7'(sample);
  assign hit = !decided && total <= 7'(HALF);
  assign found_now = hit ? step != 5'd0 : found;
  assign result_now = hit ? step : result;

  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      slot <= 7'd0;
      step <= 5'd0;
      ones <= 7'd0;
    end else if (slot == 7'(LAST_SLOT)) begin
      slot <= 7'd0;
      step <= step + 5'd1;
      ones <= 7'd0;
    end else begin
      slot <= slot + 7'd1;
      if (slot > 7'(SETTLE)) ones <= total;
    end
  end

  // Keep the first code of the sweep at or below half
  // The result starts at code 31 with found low, which is the frame when no code is at or below.
  always_ff @(posedge clk or negedge running) begin
    if (!running) begin
      decided <= 1'b0;
      found <= 1'b0;
      result <= 5'd31;
    end else if (slot == 7'(LAST_SLOT) && step == 5'd31) begin
      decided <= 1'b0;
      found <= 1'b0;
      result <= 5'd31;
    end else if (slot == 7'(LAST_SLOT)) begin
      decided <= decided | hit;
      found <= found_now;
      result <= result_now;
    end
  end

  // Shift out the frame after code 31
  // The line idles low, so the first high bit after reset is a start bit. The start bit is
  // followed by found, the code MSB first and a low stop bit, one bit a cycle.
  always_ff @(posedge clk or negedge running) begin
    if (!running) frame <= 8'd0;
    else if (slot == 7'(LAST_SLOT) && step == 5'd31) frame <= {1'b1, found_now, result_now, 1'b0};
    else frame <= {frame[6:0], 1'b0};
  end

endmodule
