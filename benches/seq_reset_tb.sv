// midlos sequencer reset test
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real PERIOD_NS = 50.0;
  localparam int SWEEP = 32 * 67;

  // Inputs start unknown
  logic clk;
  logic en;
  logic rdy;
  logic test;
  logic [1:0] hyst;
  logic sd;
  logic [4:0] code_pin;
  bit clock_on = 0;

  wire [4:0] code;
  wire so;

  midlos_seq dut (
      .clk(clk), .en(en), .rdy(rdy), .test(test), .hyst(hyst), .code_pin(code_pin), .sd(sd),
      .code(code), .so(so)
  );

  always begin
    #(PERIOD_NS / 2);
    if (clock_on) clk = clk === 1'b1 ? 1'b0 : 1'b1;
  end

  int unknown_outputs = 0;
  int failures = 0;
  int samples = 0;
  int seed = 11;

  // Count unknown output bits
  task automatic check_known(input string phase);
    logic [5:0] outputs;
    outputs = {code, so};
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        $display("UNKNOWN %0s: code %b so %b", phase, code, so);
      end
  endtask

  // Check the reset values, code 0 in test mode and so low
  task automatic check_reset(input string phase);
    check_known(phase);
    if (so !== 1'b0 || code !== (test ? 5'd0 : code_pin)) begin
      failures++;
      $display("FAIL %0s: code %b so %b with test %b and code_pin %b", phase, code, so, test, code_pin);
    end
  endtask

  task automatic cycles_in_reset(input string phase, input int count);
    repeat (count) begin
      @(posedge clk);
      #1 check_reset(phase);
      @(negedge clk);
      #1 check_reset(phase);
    end
  endtask

  // Run with random decisions until so rises, checking every edge
  task automatic run_to_start_bit(input string phase);
    int cycles = 0;
    while (so !== 1'b1 && cycles < SWEEP + 20) begin
      @(posedge clk);
      sd <= #8 1'($urandom(seed) % 2);
      #1 check_known(phase);
      cycles++;
    end
    if (so !== 1'b1) begin
      failures++;
      $display("FAIL %0s: no start bit in %0d cycles", phase, cycles);
    end
  endtask

  // Run in normal mode with random decisions, checking every edge
  // The code must be code_pin or its deassert code, and must take the deassert code at least once.
  task automatic run_normal(input string phase, input logic [4:0] lowered_code, input int count);
    int lowered = 0;
    repeat (count) begin
      @(posedge clk);
      sd <= #8 1'($urandom(seed) % 2);
      #9 check_known(phase);
      if (code === lowered_code) lowered++;
      else if (code !== code_pin) begin
        failures++;
        $display("FAIL %0s: code %b with code_pin %b", phase, code, code_pin);
      end
    end
    if (lowered == 0) begin
      failures++;
      $display("FAIL %0s: never took the deassert code", phase);
    end
  endtask

  task automatic wait_lowered(input logic [4:0] lowered_code);
    int cycles = 0;
    while (code !== lowered_code && cycles < 20) begin
      @(posedge clk);
      sd <= #8 1'($urandom(seed) % 2);
      #9 check_known("waiting for the deassert code");
      cycles++;
    end
    if (code !== lowered_code) begin
      failures++;
      $display("FAIL no deassert code in %0d cycles", cycles);
    end
  endtask

  initial begin
    $display("en low with rdy, sd, hyst and clk unknown");
    #1 en = 1'b0;
    test = 1'b1;
    code_pin = 5'b10101;
    #1 check_reset("en low, clock stopped");
    clk = 1'b0;
    clock_on = 1;
    cycles_in_reset("en low, clock running", 10);

    $display("en high with rdy low");
    en = 1'b1;
    rdy = 1'b0;
    cycles_in_reset("rdy low", 10);

    $display("test low passes code_pin");
    test = 1'b0;
    hyst = 2'b11;
    cycles_in_reset("test low", 4);
    rdy = 1'b1;
    sd = 1'b0;
    cycles_in_reset("test low, ready", 4);

    $display("a whole sweep after the release");
    test = 1'b1;
    run_to_start_bit("first sweep");

    $display("rdy falls during the start bit");
    #5 rdy = 1'b0;
    #1 check_reset("rdy fell");
    cycles_in_reset("rdy low again", 4);

    $display("en falls during a second start bit");
    rdy = 1'b1;
    run_to_start_bit("second sweep");
    #5 en = 1'b0;
    #1 check_reset("en fell");
    cycles_in_reset("en low again", 4);

    $display("normal mode with hyst 11 and random decisions");
    test = 1'b0;
    en = 1'b1;
    run_normal("normal mode", 5'd15, 40);

    $display("rdy falls with the deassert code selected");
    wait_lowered(5'd15);
    #5 rdy = 1'b0;
    #1 check_reset("rdy fell with sd high");
    cycles_in_reset("rdy low with hysteresis", 4);
    rdy = 1'b1;

    $display("test rises with the deassert code selected");
    wait_lowered(5'd15);
    #5 test = 1'b1;
    #1 check_reset("test rose with sd high");

    $display("reset_samples = %0d", samples);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
