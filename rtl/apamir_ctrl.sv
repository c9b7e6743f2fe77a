// Control logic of Apamir: enable latch, set window and test switch controls, with no clock.
module apamir_ctrl (
    input  logic EN,
    input  logic TM_OFS,
    input  logic TM_ITAIL,
    input  logic TDONE,     // set window has run out
    input  logic TEMPTY,    // timer capacitor is empty
    output logic ON,
    output logic ENB,       // also empties the timer capacitor
    output logic QSET,
    output logic QSETB,
    output logic NON,       // tg n, INP to G1P
    output logic NONB,
    output logic TON,       // tg t, INN to G1P
    output logic TONB,
    output logic ION,       // tg i, ICOPY to ITEST
    output logic IONB
);

  // ENABLE LATCH
  // EN low clears ON at once, and ON is set again only once the timer reads
  // empty, so every EN-low pulse that reaches the logic is followed by a full
  // set window. The cross-coupled nand2 cells are instantiated so that synthesis
  // keeps the latch and its reset dominates when EN returns after a short pulse.
  // A kit D latch is not used because ngspice stops on the node that its input
  // stage leaves between two off nMOS. dont_touch is given as a number because
  // OpenROAD's Verilog reader stops on a string value.
  logic set_n, on_b;
  (* keep = 1, dont_touch = 1 *)
  sg13g2_nand2_1 u_on_set (.Y(set_n), .A(TEMPTY), .B(EN));
  (* keep = 1, dont_touch = 1 *)
  sg13g2_nand2_1 u_on_q (.Y(ON), .A(set_n), .B(on_b));
  (* keep = 1, dont_touch = 1 *)
  sg13g2_nand2_1 u_on_qb (.Y(on_b), .A(EN), .B(ON));

  assign ENB = ~ON;

  // SET WINDOW
  assign QSET  = ENB | ~TDONE;
  assign QSETB = ~QSET;

  // INPUT SWITCHES, BREAK BEFORE MAKE
  // tg n and tg t must never conduct together, or the shunt is shorted through
  // G1P. A switch closes only when TM_OFS and its copy through two delay cells
  // agree, and opens as soon as TM_OFS changes. The delay cells are kept so that
  // synthesis does not merge them with TM_OFS.
  logic tm_ofs_d1, tm_ofs_d;
  (* keep = 1, dont_touch = 1 *)
  sg13g2_dlygate4sd3_1 u_bbm_dly1 (.X(tm_ofs_d1), .A(TM_OFS));
  (* keep = 1, dont_touch = 1 *)
  sg13g2_dlygate4sd3_1 u_bbm_dly2 (.X(tm_ofs_d), .A(tm_ofs_d1));

  assign NON  = ~TM_OFS & ~tm_ofs_d;
  assign NONB = ~NON;
  assign TON  = TM_OFS & tm_ofs_d;
  assign TONB = ~TON;

  // TAIL COPY SWITCH
  assign ION  = TM_ITAIL & ON;
  assign IONB = ~ION;

endmodule
