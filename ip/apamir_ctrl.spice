* Mapped by hand from rtl/apamir_ctrl.sv, one kit cell a statement
.subckt apamir_ctrl EN TM_OFS TM_ITAIL TDONE TEMPTY ON ENB QSET QSETB NON NONB
+ TON TONB ION IONB VDD VSS

* ENABLE LATCH
* Set-reset latch of cross-coupled nand2 (u_on_set, u_on_q, u_on_qb). EN low clears ON at once
* and dominates. A kit D latch with D tied high is avoided: its input stage leaves an inner node
* between two off nMOS, and ngspice stops on that node when the gate closes.
XONSET SETN TEMPTY EN VDD VSS sg13g2_nand2_1
XONQ ON SETN ONB VDD VSS sg13g2_nand2_1
XONQB ONB EN ON VDD VSS sg13g2_nand2_1
* MIM capacitors on the latch's three nets. The latch then regenerates in about 2 ns, slowly
* enough for the simulator's steps and still well inside the shortest EN-low pulse (5 ns).
* Without them a step at an EN edge or at the set window's end threw the latch's Newton
* iterate volts beyond the rails, and the kit's PSP model, which has no voltage limiting, never
* recovered (doc/failures.md, item 23). They carry no logic.
XCSETN SETN VSS cap_cmim w=8.2u l=8.2u
XCON ON VSS cap_cmim w=10u l=10u
XCONB ONB VSS cap_cmim w=8.2u l=8.2u

* SHUTDOWN
* Single-drive cells throughout. Every load here is a few fF of small gates, and in shutdown at
* ff_hot a drive-2 cell leaks about 9 to 19 nA against 4 to 9 nA for drive 1.
XENB ENB ON VDD VSS sg13g2_inv_1

* SET WINDOW
* QSET = ~(ON & TDONE), to the set switches of every QFG node
XQS QSET ON TDONE VDD VSS sg13g2_nand2_1
XQSB QSETB QSET VDD VSS sg13g2_inv_1

* INPUT SWITCHES, BREAK BEFORE MAKE
* TM_OFSD is TM_OFS through two delay cells (u_bbm_dly1/2), about 0.5 ns fast to
* 1.3 ns slow in the kit's Liberty, several times a switch control's edge. Each
* switch turns on only when both copies agree. With slow pin edges the nor2's
* low threshold is crossed before the nand2's high one, so tg n leaves first when
* TM_OFS rises and tg t leaves first when it falls.
XDLY1 TM_OFSD1 TM_OFS VDD VSS sg13g2_dlygate4sd3_1
XDLY2 TM_OFSD TM_OFSD1 VDD VSS sg13g2_dlygate4sd3_1
XNON NON TM_OFS TM_OFSD VDD VSS sg13g2_nor2_1
XNONB NONB NON VDD VSS sg13g2_inv_1
XTONB TONB TM_OFS TM_OFSD VDD VSS sg13g2_nand2_1
XTON TON TONB VDD VSS sg13g2_inv_1

* TAIL COPY SWITCH
XIONB IONB TM_ITAIL ON VDD VSS sg13g2_nand2_1
XION ION IONB VDD VSS sg13g2_inv_1
.ends apamir_ctrl
