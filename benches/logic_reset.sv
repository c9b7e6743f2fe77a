`timescale 1ns/1ps

// Reset test of apamir_ctrl: EN low is its reset, and every output must then be known.
module apamir_ctrl_reset;

  localparam int VALUES = 16;  // TM_OFS, TM_ITAIL, TDONE, TEMPTY
  localparam int OUTPUTS = 10;
  localparam real SETTLE = 5.0;  // ns, several times the longest cell delay
  localparam int SHOWN = 8;  // failures printed in full for each phase

  logic en[VALUES];
  logic [3:0] side[VALUES];
  logic [OUTPUTS-1:0] outputs[VALUES];

  // DUTS
  // One copy for each value of the other inputs, so that every copy starts from power-up.
  for (genvar k = 0; k < VALUES; k++) begin : copy
    apamir_ctrl ctrl (
        .EN(en[k]),
        .TM_OFS(side[k][3]),
        .TM_ITAIL(side[k][2]),
        .TDONE(side[k][1]),
        .TEMPTY(side[k][0]),
        .ON(outputs[k][9]),
        .ENB(outputs[k][8]),
        .QSET(outputs[k][7]),
        .QSETB(outputs[k][6]),
        .NON(outputs[k][5]),
        .NONB(outputs[k][4]),
        .TON(outputs[k][3]),
        .TONB(outputs[k][2]),
        .ION(outputs[k][1]),
        .IONB(outputs[k][0])
    );
    initial $sdf_annotate("apamir_ctrl.sdf", ctrl);
  end

  // SHUTDOWN VALUES
  function automatic logic [OUTPUTS-1:0] shutdown(input logic [3:0] value);
    logic tm_ofs = value[3];
    return {1'b0, 1'b1, 1'b1, 1'b0, ~tm_ofs, tm_ofs, tm_ofs, ~tm_ofs, 1'b0, 1'b1};
  endfunction

  // CHECKS
  int checked, unknown, wrong, shown;

  task automatic check_all(input string phase);
    for (int k = 0; k < VALUES; k++) begin
      logic [OUTPUTS-1:0] value;
      value = outputs[k];
      checked += OUTPUTS;
      // Bit by bit on a copy: Icarus reads $isunknown of a bit of an array element as 1.
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) unknown++;
      if ($isunknown(value)) begin
        if (shown++ < SHOWN)
          $display("reset %s: unknown output, copy %0d at %0t, inputs EN %b others %b, outputs %b",
                   phase, k, $realtime, en[k], side[k], outputs[k]);
      end else if (outputs[k] !== shutdown(side[k])) begin
        wrong++;
        if (shown++ < SHOWN)
          $display("reset %s: wrong output, copy %0d at %0t, inputs EN %b others %b, outputs %b, expected %b",
                   phase, k, $realtime, en[k], side[k], outputs[k], shutdown(side[k]));
      end
    end
  endtask

  task automatic report(input string phase, input int first_checked, first_unknown, first_wrong);
    int phase_unknown = unknown - first_unknown;
    int phase_wrong = wrong - first_wrong;
    $display("reset %s: %s, %0d outputs checked, %0d unknown, %0d wrong",
             phase, (phase_unknown == 0 && phase_wrong == 0) ? "pass" : "FAIL",
             checked - first_checked, phase_unknown, phase_wrong);
  endtask

  // STIMULUS
  int first_checked, first_unknown, first_wrong;

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int k = 0; k < VALUES; k++) begin
      en[k] = 1'bx;
      side[k] = 4'bxxxx;
    end

    // Power-up: every input unknown, then the others driven, then EN low.
    #10;
    for (int k = 0; k < VALUES; k++) side[k] = 4'(k);
    #10;
    for (int k = 0; k < VALUES; k++) en[k] = 1'b0;
    shown = 0;
    first_checked = checked;
    first_unknown = unknown;
    first_wrong = wrong;
    #(SETTLE);
    check_all("power-up");
    report("power-up", first_checked, first_unknown, first_wrong);

    // EN held low while the other inputs move through every ordered pair of values.
    shown = 0;
    first_checked = checked;
    first_unknown = unknown;
    first_wrong = wrong;
    for (int from = 0; from < VALUES; from++)
      for (int to = 0; to < VALUES; to++) begin
        for (int k = 0; k < VALUES; k++) side[k] = 4'(from);
        #(SETTLE);
        check_all("inputs moving");
        for (int k = 0; k < VALUES; k++) side[k] = 4'(to);
        #(SETTLE);
        check_all("inputs moving");
      end
    report("inputs moving", first_checked, first_unknown, first_wrong);

    // From the running state: EN falls with the others at each value.
    shown = 0;
    first_checked = checked;
    first_unknown = unknown;
    first_wrong = wrong;
    for (int k = 0; k < VALUES; k++) begin
      en[k] = 1'b1;
      side[k] = 4'b0001;
    end
    #(SETTLE);
    for (int k = 0; k < VALUES; k++) side[k] = 4'(k);
    #(SETTLE);
    for (int k = 0; k < VALUES; k++) en[k] = 1'b0;
    #(SETTLE);
    check_all("from running");
    report("from running", first_checked, first_unknown, first_wrong);

    $display("reset total: %0d outputs checked, %0d unknown, %0d wrong", checked, unknown, wrong);
    $finish;
  end

endmodule
