// midlos model offset spread bench
`timescale 1ns / 1ps

module model_spread_tb;

  localparam int COUNT = 200;

  real vin = 0.7;
  real refh = 0.764;
  real refl = 0.700;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic nocal = 1'b0;
  logic [4:0] code = 5'd15;
  wire [COUNT + 1:0] sd, rdy;

  // Instances seeded by their paths
  for (genvar index = 0; index < COUNT; index++) begin : bank
    midlos_model dut (.vin, .refh, .refl, .clk, .en, .nocal, .code, .sd(sd[index]), .rdy(rdy[index]));
    initial #1 $display("instance %0d offset_mv = %.6f raw_offset_mv = %.6f", index, dut.offset_mv,
                        dut.raw_offset_mv);
  end

  // Two instances with the same explicit seed
  midlos_model #(.SEED(12345)) first (.vin, .refh, .refl, .clk, .en, .nocal, .code,
                                      .sd(sd[COUNT]), .rdy(rdy[COUNT]));
  midlos_model #(.SEED(12345)) second (.vin, .refh, .refl, .clk, .en, .nocal, .code,
                                       .sd(sd[COUNT + 1]), .rdy(rdy[COUNT + 1]));

  initial begin
    #2;
    $display("same_seed offset_mv = %.6f %.6f raw_offset_mv = %.6f %.6f", first.offset_mv,
             second.offset_mv, first.raw_offset_mv, second.raw_offset_mv);
    $finish;
  end

endmodule
