`timescale 1ns/1ps

// apamir_ctrl inside ngspice: the top that d_cosim sees, its ports in the deck's order.
module apamir_ctrl_cosim (
    input  logic EN,
    input  logic TM_OFS,
    input  logic TM_ITAIL,
    input  logic TDONE,
    input  logic TEMPTY,
    output wire  ON,
    output wire  ENB,
    output wire  QSET,
    output wire  QSETB,
    output wire  NON,
    output wire  NONB,
    output wire  TON,
    output wire  TONB,
    output wire  ION,
    output wire  IONB
);

  logic [9:0] outputs;

  apamir_ctrl ctrl (
      .EN,
      .TM_OFS,
      .TM_ITAIL,
      .TDONE,
      .TEMPTY,
      .ON(outputs[9]),
      .ENB(outputs[8]),
      .QSET(outputs[7]),
      .QSETB(outputs[6]),
      .NON(outputs[5]),
      .NONB(outputs[4]),
      .TON(outputs[3]),
      .TONB(outputs[2]),
      .ION(outputs[1]),
      .IONB(outputs[0])
  );

  initial $sdf_annotate("apamir_ctrl.sdf", ctrl);

  // Each output leaves through a buf primitive. An output that the RTL assigns straight from
  // an input shares that input's net in Icarus, and d_cosim then loses some of its changes.
  buf (ON, outputs[9]);
  buf (ENB, outputs[8]);
  buf (QSET, outputs[7]);
  buf (QSETB, outputs[6]);
  buf (NON, outputs[5]);
  buf (NONB, outputs[4]);
  buf (TON, outputs[3]);
  buf (TONB, outputs[2]);
  buf (ION, outputs[1]);
  buf (IONB, outputs[0]);

endmodule
