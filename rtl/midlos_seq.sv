// midlos test sequencer
module midlos_seq (
    input  logic       clk,
    input  logic       en,
    input  logic       rdy,
    input  logic       test,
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

  // Pass code_pin through in normal mode
  assign code = test ? step : code_pin;
  assign so = frame[7];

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
