// midlos macro model
`timescale 1ns / 1ps

module midlos #(
    parameter int SEED = 0
) (
    input  real        vin,
    input  real        refh,
    input  real        refl,
    input  logic       clk,
    input  logic       en,
    input  logic       nocal,
    input  logic       test,
    input  logic [1:0] hyst,
    input  logic [4:0] code_pin,
    output logic       sd,
    output logic       rdy,
    output logic       so
);

  logic [4:0] code;

  midlos_model #(.SEED(SEED)) slicer (
      .vin, .refh, .refl, .clk, .en, .nocal, .code, .sd, .rdy
  );

  midlos_seq sequencer (
      .clk, .en, .rdy, .test, .hyst, .code_pin, .sd, .code, .so
  );

endmodule
