// midlos model threshold bench
`timescale 1ns / 1ps

module threshold_tb;

  real vin;
  real level;
  real precondition;
  real refh = 0.764;
  real refl = 0.700;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic nocal = 1'b0;
  logic [4:0] code;
  logic sd, rdy;
  integer code_value, skip, decisions;
  integer ones = 0;

  midlos_model dut (.*);

  // Run the clock, rising at 10 ns + 50 ns * k
  initial begin
    #10;
    forever begin
      clk = 1'b1;
      #25 clk = 1'b0;
      #25;
    end
  end

  initial begin
    // Read the input, its precondition, code and decision count
    if (!$value$plusargs("vin=%f", level)) $fatal(1, "threshold_tb: give +vin=VOLTS");
    if (!$value$plusargs("precondition=%f", precondition)) precondition = level;
    if (!$value$plusargs("code=%d", code_value) || code_value < 0 || code_value > 31)
      $fatal(1, "threshold_tb: give +code=0..31");
    if (!$value$plusargs("skip=%d", skip) || skip < 0)
      $fatal(1, "threshold_tb: give +skip=STROBES");
    if (!$value$plusargs("decisions=%d", decisions) || decisions < 1)
      $fatal(1, "threshold_tb: give +decisions=COUNT");
    code = code_value[4:0];

    // Enable, then pass the wake-up strobes at the precondition
    // The input steps 20 ns after the last of them, as in the transistor bench.
    vin = precondition;
    #20 en = 1'b1;
    repeat (skip) @(posedge clk);
    #20 vin = level;

    // Count the ones, reading sd 20 ns after each strobe
    repeat (decisions) begin
      @(posedge clk);
      #20;
      if (sd === 1'b1) ones = ones + 1;
      else if (sd !== 1'b0) $fatal(1, "threshold_tb: sd is %b at %0t", sd, $realtime);
    end
    $display("decisions = %0d", decisions);
    $display("ones = %0d", ones);
    $finish;
  end

endmodule
