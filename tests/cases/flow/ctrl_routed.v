module ctrl (EN,
    ENB,
    ON,
    TEMPTY);
 input EN;
 output ENB;
 output ON;
 input TEMPTY;

 wire on_b;
 wire set_n;

 sg13g2_inv_1 _0_ (.Y(ENB),
    .A(ON));
 sg13g2_nand2_2 u_on_q (.Y(ON),
    .A(set_n),
    .B(on_b));
 sg13g2_nand2_1 u_on_qb (.Y(on_b),
    .A(EN),
    .B(ON));
 sg13g2_nand2_1 u_on_set (.Y(set_n),
    .A(TEMPTY),
    .B(EN));
endmodule
