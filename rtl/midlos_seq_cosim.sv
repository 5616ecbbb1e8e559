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

// Five sequencers for the wake bench, its reference run and four enable phases
// Icarus runs once in an ngspice process, so all five share one d_cosim instance. The ngspice
// Icarus shim holds each port in 32 bits, so every sequencer keeps a port pair of its own, and
// d_cosim takes the input ports in this order, then the output ports.
module midlos_seq_cosim_wake (
    input  logic [11:0] reference_inputs,
    input  logic [11:0] phase1_inputs,
    input  logic [11:0] phase2_inputs,
    input  logic [11:0] phase3_inputs,
    input  logic [11:0] phase4_inputs,
    output logic [5:0]  reference_outputs,
    output logic [5:0]  phase1_outputs,
    output logic [5:0]  phase2_outputs,
    output logic [5:0]  phase3_outputs,
    output logic [5:0]  phase4_outputs
);

  midlos_seq_cosim reference (.inputs(reference_inputs), .outputs(reference_outputs));
  midlos_seq_cosim phase1 (.inputs(phase1_inputs), .outputs(phase1_outputs));
  midlos_seq_cosim phase2 (.inputs(phase2_inputs), .outputs(phase2_outputs));
  midlos_seq_cosim phase3 (.inputs(phase3_inputs), .outputs(phase3_outputs));
  midlos_seq_cosim phase4 (.inputs(phase4_inputs), .outputs(phase4_outputs));

endmodule
