// ----------------------------------------------------------------------------
// controller_cosim.sv  Controller wrapper for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The ngspice shim reads each port bit with a 32-bit shift, so the 34 output
// bits are split into two ports of at most 32 bits. Every control but done
// leaves inverted, as the clock generator's drivers expect them.
module controller_cosim (
  input  logic [3:0]  inputs,
  output logic [12:0] controls,
  output logic [20:0] results
);

  logic [12:0] core_controls;
  logic [20:0] core_results;

  controller core (
    .clk_ctl (inputs[3]),
    .rst_n   (inputs[2]),
    .start   (inputs[1]),
    .bs      (inputs[0]),
    .kb      (core_controls[12:8]),
    .guard   (core_controls[7]),
    .pol     (core_controls[6]),
    .chop    (core_controls[5]),
    .coarse  (core_controls[4]),
    .rst1    (core_controls[3]),
    .rst2    (core_controls[2]),
    .bypass  (core_controls[1]),
    .done    (core_controls[0]),
    .n       (core_results[20:16]),
    .x       (core_results[15:0])
  );

  // d_cosim holds every output at 0 through the operating point, which the
  // drivers read as idle, and while rst_n is low the wrapper puts out 0
  // itself, as there is no reset edge at time zero.
  localparam logic [12:0] INVERTED = 13'b11111_1_1_1_1_1_1_1_0;

  assign controls = inputs[2] ? core_controls ^ INVERTED : '0;
  assign results  = inputs[2] ? core_results : '0;

endmodule
