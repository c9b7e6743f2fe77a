* apamir_ctrl: the control logic of Apamir (Apamir specification, sections 4
* and 5), hand-mapped into the kit's sg13g2 standard cells from
* rtl/apamir_ctrl.sv, one cell per RTL statement. The cells' subcircuits come
* from the kit (libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice).
*
* Inputs: EN (high: on), TM_OFS, TM_ITAIL (test pins), TDONE, TEMPTY (timer).
* Outputs, each into transistor gates of a few fF to about 100 fF:
*   ON, ENB           amplifier runs / shutdown (ENB also empties the timer)
*   QSET, QSETB       quasi-floating gates tied to their levels: ENB | !TDONE
*   NON, NONB         tg n (INP to G1P): !TM_OFS, break before make with TON
*   TON, TONB         tg t (INN to G1P): TM_OFS
*   ION, IONB         tg i (ICOPY to ITEST): TM_ITAIL & ON
.subckt apamir_ctrl EN TM_OFS TM_ITAIL TDONE TEMPTY ON ENB QSET QSETB NON NONB
+ TON TONB ION IONB VDD VSS

* ON: u_on_latch in the RTL. D tied high, gate TEMPTY, active-low reset EN.
* EN low clears ON at once (reset dominates the gate); with EN high, ON is set
* while the timer reads empty and holds otherwise. The latch's Q stage (like
* an inv_1) drives the ON port and four cell inputs.
XTIEH ONSET VDD VSS sg13g2_tiehi
XLAT ON ONSET TEMPTY EN VDD VSS sg13g2_dlhrq_1

* ENB = ~ON. ENB gates the timer's discharge and every shutdown switch of the
* bias block: double drive.
XENB ENB ON VDD VSS sg13g2_inv_2

* QSET = ENB | ~TDONE = ~(ON & TDONE); QSETB = ~QSET. Both feed the set
* switches of all quasi-floating nodes (up to about 100 fF): double drive.
XQS QSET ON TDONE VDD VSS sg13g2_nand2_2
XQSB QSETB QSET VDD VSS sg13g2_inv_2

* Break before make, u_bbm_dly1/2 in the RTL: TM_OFSD is TM_OFS delayed by
* two of the kit's delay gates in series (together about 1.5-3 ns over
* corners), several times the 10-90 % edge of a switch control into 100 fF.
* Each switch turns on only when both copies agree and off as soon as TM_OFS
* changes. Even with slow pin edges the nor2's threshold (low, stacked pMOS)
* is crossed before the nand2's (high, stacked nMOS): tg n leaves first when
* TM_OFS rises, tg t leaves first when it falls.
XDLY1 TM_OFSD1 TM_OFS VDD VSS sg13g2_dlygate4sd3_1
XDLY2 TM_OFSD TM_OFSD1 VDD VSS sg13g2_dlygate4sd3_1
* NON = ~TM_OFS & ~TM_OFSD; NONB = ~NON. Double drive: short edges.
XNON NON TM_OFS TM_OFSD VDD VSS sg13g2_nor2_2
XNONB NONB NON VDD VSS sg13g2_inv_2
* TON = TM_OFS & TM_OFSD, as TONB = nand2 and TON = ~TONB. Double drive.
XTONB TONB TM_OFS TM_OFSD VDD VSS sg13g2_nand2_2
XTON TON TONB VDD VSS sg13g2_inv_2

* ION = TM_ITAIL & ON, as IONB = nand2 and ION = ~IONB
XIONB IONB TM_ITAIL ON VDD VSS sg13g2_nand2_1
XION ION IONB VDD VSS sg13g2_inv_1
.ends apamir_ctrl
