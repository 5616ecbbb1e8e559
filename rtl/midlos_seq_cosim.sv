// midlos test sequencer for co-simulation
`timescale 1ps / 1ps

// Pack the ports into one input and one output vector
// ngspice's d_cosim takes the first node of each list as the vector's MSB.
module midlos_seq_cosim (
    input  logic [11:0] inputs,
    output logic [5:0]  outputs
);

  logic       clk;
  logic       en;
  logic       rdy;
  logic       test;
  logic [1:0] hyst;
  logic [4:0] code_pin;
  logic       sd;
  logic [4:0] code;
  logic       so;

  assign {clk, en, rdy, test, hyst, code_pin, sd} = inputs;
  assign outputs = {code, so};

  midlos_seq sequencer (
      .clk(clk),
      .en(en),
      .rdy(rdy),
      .test(test),
      .hyst(hyst),
      .code_pin(code_pin),
      .sd(sd),
      .code(code),
      .so(so)
  );

endmodule
