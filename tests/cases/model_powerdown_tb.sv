// midlos model power-down bench
`timescale 1ns / 1ps

module model_powerdown_tb;

  real vin = 0.740;
  real refh = 0.764;
  real refl = 0.700;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic nocal = 1'b0;
  logic [4:0] code = 5'd15;
  logic sd, rdy;
  integer errors = 0;
  realtime sd_rise = -1, rdy_rise = -1;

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

  // Count every high output while en is low
  always @(sd or rdy) begin
    if (!en && (sd || rdy)) errors = errors + 1;
    if (sd === 1'b1 && sd_rise < 0) sd_rise = $realtime;
    if (rdy === 1'b1 && rdy_rise < 0) rdy_rise = $realtime;
  end

  initial begin
    // Pulse en for less than the rdy delay
    #30 en = 1'b1;
    #10 en = 1'b0;

    // Enable at 140 ns, then power down 1 ns after the strobe at 310 ns
    #100 en = 1'b1;
    #171 en = 1'b0;
    #200;
    $display("errors = %0d", errors);
    $display("rdy_rise_ns = %0.3f", rdy_rise);
    $display("sd_rise_ns = %0.3f", sd_rise);
    $display("sd_end = %b", sd);
    $finish;
  end

endmodule
