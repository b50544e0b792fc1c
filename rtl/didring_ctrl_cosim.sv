// didring control, co-simulation wrapper

// ngspice's vlnggen reorders ports, so the logic sees one input and one output vector.
module didring_ctrl_cosim (
    input  logic [13:0] inputs,
    output logic [15:0] outputs
);

  didring_ctrl ctrl (
      .clk      (inputs[0]),
      .rst_n    (inputs[1]),
      .det      (inputs[2]),
      .win      (inputs[3]),
      .halt     (inputs[4]),
      .q1       (inputs[5]),
      .phase    (inputs[9:6]),
      .pa       (inputs[11:10]),
      .pb       (inputs[13:12]),
      .en       (outputs[0]),
      .code     (outputs[10:1]),
      .valid    (outputs[11]),
      .ovf      (outputs[12]),
      .nohit    (outputs[13]),
      .bad_phase(outputs[14]),
      .short_gap(outputs[15])
  );

endmodule
