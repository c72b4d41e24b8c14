`timescale 1ns / 1ps

// ctrl for d_cosim, most significant bit first in the deck; ngspice's Verilator shim
// tests output bits with a 32-bit shift, so no port is wider than 32 bits
module ctrl_cosim (
    input  logic [9:0]  controls,
    output logic [8:0]  status,
    output logic [19:0] q_lines,
    output logic [19:0] i_lines
);
  logic [39:0] g;
  logic [4:0] state;
  logic [2:0] reading;
  logic done;

  ctrl core (
      .clk(controls[0]),
      .rst_n(controls[1]),
      .test(controls[2]),
      .stride(controls[4:3]),
      .phase(controls[9:5]),
      .g(g),
      .state(state),
      .reading(reading),
      .done(done)
  );

  // procedural copies: ngspice's Icarus bridge hung on outputs that a constant drives
  always @* status = {done, reading, state};
  always @* q_lines = g[39:20];
  always @* i_lines = g[19:0];
endmodule
