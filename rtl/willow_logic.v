// =============================================================================
// willow_logic.v - d_cosim top for the calibration logic
// =============================================================================
`timescale 1ns / 1ps

// vlnggen reorders scalar ports, so the pins travel as one input and one
// output vector. In the d_cosim node lists the first node is bit 5 of inputs
// and bit 16 of outputs.
module willow_logic #(
    parameter [8:0] TRIM_PRESET = 9'd0
) (
    input  wire [5:0]  inputs,
    output wire [16:0] outputs
);

  // inputs  = {EN, RANGE, CAL_REQ, TWIN, CLK, DEC}
  // outputs = {TRIM[8:0], DONE, SEN, CHG, FLIP, CMP, RST, AZ, STB}
  cal_logic #(
      .TRIM_PRESET(TRIM_PRESET)
  ) logic_core (
      .EN     (inputs[5]),
      .RANGE  (inputs[4]),
      .CAL_REQ(inputs[3]),
      .TWIN   (inputs[2]),
      .CLK    (inputs[1]),
      .DEC    (inputs[0]),
      .TRIM   (outputs[16:8]),
      .DONE   (outputs[7]),
      .SEN    (outputs[6]),
      .CHG    (outputs[5]),
      .FLIP   (outputs[4]),
      .CMP    (outputs[3]),
      .RST    (outputs[2]),
      .AZ     (outputs[1]),
      .STB    (outputs[0])
  );

endmodule
