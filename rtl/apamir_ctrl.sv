// apamir_ctrl: the control logic of Apamir (Apamir specification, sections 4
// and 5). No clock: a set-reset latch for the enable state and gates for the switch
// controls. Realised by hand in kit standard cells in ip/apamir_ctrl.spice.
//
//   EN        high: amplifier on; low: shutdown (asynchronous)
//   TM_OFS    test mode: pair 1 sees INN on both gates (tg t on, tg n off)
//   TM_ITAIL  test mode: tail copy to ITEST (tg i on while the part is on)
//   TDONE     timer: the set window has run out
//   TEMPTY    timer: the timer capacitor is sensed empty
module apamir_ctrl (
    input  logic EN,
    input  logic TM_OFS,
    input  logic TM_ITAIL,
    input  logic TDONE,
    input  logic TEMPTY,
    output logic ON,     // amplifier runs
    output logic ENB,    // shutdown, also empties the timer capacitor
    output logic QSET,   // quasi-floating gates tied to their levels
    output logic QSETB,
    output logic NON,    // tg n (INP to G1P) conducts
    output logic NONB,
    output logic TON,    // tg t (INN to G1P) conducts
    output logic TONB,
    output logic ION,    // tg i (ICOPY to ITEST) conducts
    output logic IONB
);

  // Enable state. EN low clears ON at once, however short the pulse. ON is
  // set again only while EN is high and the timer reads empty: shutdown
  // empties the timer capacitor, so every EN-low pulse that reaches the logic
  // is followed by a full set window. Behaviour:
  //   always_latch if (!EN) ON = 0; else if (TEMPTY) ON = 1;
  // Built as a set-reset latch of cross-coupled nand2 cells, instantiated so
  // that synthesis keeps it: set_n = ~(TEMPTY & EN), and EN low forces on_b
  // high and ON low, so the reset dominates and no race is left when EN
  // returns high after a short low pulse.
  logic set_n, on_b;
  (* keep = 1, dont_touch = "true" *)
  sg13g2_nand2_1 u_on_set (.Y(set_n), .A(TEMPTY), .B(EN));
  (* keep = 1, dont_touch = "true" *)
  sg13g2_nand2_2 u_on_q (.Y(ON), .A(set_n), .B(on_b));
  (* keep = 1, dont_touch = "true" *)
  sg13g2_nand2_1 u_on_qb (.Y(on_b), .A(EN), .B(ON));

  assign ENB = ~ON;

  // Set window: quasi-floating gates are tied to their levels in shutdown
  // and until the timer has run out after enable.
  assign QSET  = ENB | ~TDONE;
  assign QSETB = ~QSET;

  // Input switches, break before make: tg n and tg t must never conduct
  // together, or INP and INN (the shunt) would be shorted through G1P. Two
  // kit delay cells give a delayed copy of TM_OFS; each switch turns on only
  // when both copies agree and turns off as soon as the first one changes.
  // The instances are kept: synthesis must not merge them with TM_OFS.
  logic tm_ofs_d1, tm_ofs_d;
  (* keep = 1, dont_touch = "true" *)
  sg13g2_dlygate4sd3_1 u_bbm_dly1 (.X(tm_ofs_d1), .A(TM_OFS));
  (* keep = 1, dont_touch = "true" *)
  sg13g2_dlygate4sd3_1 u_bbm_dly2 (.X(tm_ofs_d), .A(tm_ofs_d1));

  assign NON  = ~TM_OFS & ~tm_ofs_d;
  assign NONB = ~NON;
  assign TON  = TM_OFS & tm_ofs_d;
  assign TONB = ~TON;

  // Tail copy to ITEST only while the amplifier runs.
  assign ION  = TM_ITAIL & ON;
  assign IONB = ~ION;

endmodule
