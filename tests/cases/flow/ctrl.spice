* Enable latch and its shutdown output, mapped by hand
.subckt ctrl EN TEMPTY ON ENB VDD VSS
XONSET SETN TEMPTY EN VDD VSS sg13g2_nand2_1
XONQ ON SETN ONB VDD VSS sg13g2_nand2_2
XONQB ONB EN ON VDD VSS sg13g2_nand2_1
XENB ENB ON VDD VSS sg13g2_inv_1
.ends ctrl
