// midlos hysteresis staircase on the macro model
`timescale 1ns / 1ps

module staircase_tb;

  localparam real READ_NS = 20.0;
  localparam real LOW_V = 0.65;

  real vin = LOW_V;
  real refh = 0.764;
  real refl = 0.700;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic nocal = 1'b0;
  logic test = 1'b0;
  logic [1:0] hyst = 2'b00;
  logic [4:0] code_pin = 5'd0;
  logic sd, rdy, so;
  logic [4:0] strobe_code;
  integer steps = 0;
  integer right = 0;

  midlos dut (.*);

  // Run the clock, rising at 10 ns + 50 ns * k
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #25 clk = 1'b0;
      #25;
    end
  end

  always @(posedge clk) strobe_code = dut.code;

  function automatic real tap(input integer k);
    return refl + k * (refh - refl) / 32.0;
  endfunction

  // Set the input, then read sd 20 ns after the next strobe
  task automatic decide(input real level, output logic value);
    vin = level;
    @(posedge clk);
    #(READ_NS);
    value = sd;
  endtask

  // One counted verdict
  task automatic step(input string name, input real level, input logic expected);
    logic value;
    decide(level, value);
    steps = steps + 1;
    if (value === expected) right = right + 1;
    $display("step %0d, %0s: vin %.4f V at code %0d, hyst %b, test %b, sd %b, expected %b%0s", steps,
             name, level, strobe_code, hyst, test, value, expected, value === expected ? "" : ", WRONG");
  endtask

  // An uncounted decision that sets the state for the next step
  task automatic settle(input real level);
    logic value;
    decide(level, value);
  endtask

  initial begin
    // Wake at code 15 with 4 mV of hysteresis, the input low
    code_pin = 5'd15;
    hyst = 2'b10;
    #20 en = 1'b1;
    #(dut.slicer.wake_ns);
    repeat (2) settle(LOW_V);

    // Code 15, deassert at code 13
    step("code 15, tap + 2 mV", tap(15) + 2e-3, 1'b1);
    step("code 15, tap - 2 mV", tap(15) - 2e-3, 1'b1);
    step("code 15, tap - 6 mV", tap(15) - 6e-3, 1'b0);
    step("code 15, tap - 2 mV", tap(15) - 2e-3, 1'b0);
    step("code 15, tap + 2 mV", tap(15) + 2e-3, 1'b1);

    // Code 31 with 3 dB, deassert at code 22, entered with sd low
    settle(LOW_V);
    code_pin = 5'd31;
    hyst = 2'b11;
    settle(LOW_V);
    step("code 31, tap 31 + 2 mV", tap(31) + 2e-3, 1'b1);
    step("code 31, tap 22 + 2 mV", tap(22) + 2e-3, 1'b1);
    step("code 31, tap 22 - 2 mV", tap(22) - 2e-3, 1'b0);
    step("code 31, tap 31 - 2 mV", tap(31) - 2e-3, 1'b0);
    step("code 31, tap 31 + 2 mV", tap(31) + 2e-3, 1'b1);

    // Leave test mode inside the band with sd high
    // The sweep starts at code 0, so sd is high when test falls, and the first normal
    // decisions must take the assert code.
    test = 1'b1;
    repeat (3) settle(tap(31) - 11e-3);
    step("test mode, inside the band", tap(31) - 11e-3, 1'b1);
    test = 1'b0;
    step("first decision after test", tap(31) - 11e-3, 1'b0);
    step("second decision after test", tap(31) - 11e-3, 1'b0);

    $display("staircase_steps = %0d", steps);
    $display("staircase_right = %0d", right);
    $finish;
  end

endmodule
