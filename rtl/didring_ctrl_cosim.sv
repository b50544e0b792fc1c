// didring control, co-simulation wrapper

// ngspice's vlnggen reorders ports, so the logic sees one input and one output vector.
module didring_ctrl_cosim (
    input  logic [13:0] inputs,
    output logic [16:0] outputs
);

  didring_ctrl ctrl (
      .clk      (inputs[0]),
      .rst_n    (inputs[1]),
      .win      (inputs[2]),
      .en       (inputs[3]),
      .halt     (inputs[4]),
      .q1       (inputs[5]),
      .phase    (inputs[9:6]),
      .pa       (inputs[11:10]),
      .pb       (inputs[13:12]),
      .arm      (outputs[0]),
      .clr      (outputs[1]),
      .code     (outputs[11:2]),
      .valid    (outputs[12]),
      .ovf      (outputs[13]),
      .nohit    (outputs[14]),
      .bad_phase(outputs[15]),
      .short_gap(outputs[16])
  );

endmodule
