Apamir control logic in Icarus around the amplifier's model

.control
pre_osdi $OSDI
.endc

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* LOGIC PINS
* 1 kohm sources into 0.2 pF of pin and wire. The static pins have 100 ns edges, and the
* EN-low pulses of 3 to 50 ns have 1 ns edges so that the shortest ones still reach the logic.
Ven en_source 0 pwl(0 0 100u 0 100.1u {vdd}
+ 1160u {vdd} 1160.001u 0 1160.005u 0 1160.006u {vdd}
+ 1300u {vdd} 1300.001u 0 1300.05u 0 1300.051u {vdd}
+ 1320u {vdd} 1320.001u 0 1320.003u 0 1320.004u {vdd}
+ 1450u {vdd} 1450.1u 0 1452u 0 1452.1u {vdd}
+ 1750u {vdd} 1750.1u 0)
Ren en_source en 1k
Cen en 0 0.2p
Vofs ofs_source 0 pwl(0 0 560u 0 560.1u {vdd} 760u {vdd} 760.1u 0
+ 1850u 0 1850.1u {vdd} 2400u {vdd} 2400.1u 0)
Rofs ofs_source tm_ofs 1k
Cofs tm_ofs 0 0.2p
Vitail itail_source 0 pwl(0 0 960u 0 960.1u {vdd} 1550u {vdd} 1550.1u 0
+ 1800u 0 1800.1u {vdd})
Ritail itail_source tm_itail 1k
Citail tm_itail 0 0.2p

* SHUNT AND REFERENCE
* VSENSE 20 mV, then 0 and 30 mV, at a common mode of 0.15 V through the shunt's 2 ohm.
Vcm cm 0 0.15
Vsense sense cm pwl(0 20m 350u 20m 351u 0 550u 0 551u 30m)
Rinp sense inp 2
Rinn cm inn 2
Vref ref_source 0 0.2
Rref ref_source ref 1k

* IREF SINK
* The chip's 1 uA sink follows the EN pin with about a 1 us edge, stops at 0 V, and has
* 100 Mohm beside it.
Biref_on iref_drive 0 v=0.5 * (1 + tanh((v(en) - vdd / 2) / 20m))
Riref_on iref_drive iref_on 1Meg
Ciref_on iref_on 0 0.3p
Biref iref 0 i=1u * v(iref_on) * tanh(v(iref) / 50m)
Riref iref 0 100Meg

* TESTER ON ITEST
Vtest tester 0 0.6
Rtest itest tester 1k

* SET TIMER
* 20 nA into 1.75 pF while the part is on, a smooth threshold at 0.57 VDD for TDONE (60 us),
* emptied through 4 kohm by ENB. TEMPTY reads empty below 0.1 V, so a window that follows an
* EN-low pulse is about 51 us. The 10 Gohm leak gives the operating point a path to ground.
Cct ct 0 1.75p
Rct ct 0 10G
Bcharge vdd ct i=20n * 0.5 * (1 + tanh((v(on) - vdd / 2) / 20m)) * tanh(max(v(vdd, ct), 0) / 50m)
Bempty ct 0 i=v(ct) / 4k * 0.5 * (1 + tanh((v(enb) - vdd / 2) / 20m))
Btdone tdone 0 v=vdd * 0.5 * (1 + tanh((v(ct) - 0.57 * vdd) / 10m))
Btempty tempty 0 v=vdd * 0.5 * (1 - tanh((v(ct) - 0.1) / 10m))

* LOGIC
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=50p t_fall=50p
.model ctrl d_cosim simulation="ivlng" sim_args=["apamir_ctrl_cosim.vvp"] delay=1p
Ain [en tm_ofs tm_itail tdone tempty] [d_en d_tm_ofs d_tm_itail d_tdone d_tempty] to_logic
Actrl [d_en d_tm_ofs d_tm_itail d_tdone d_tempty]
+ [d_on d_enb d_qset d_qsetb d_non d_nonb d_ton d_tonb d_ion d_ionb] ctrl
Aout [d_on d_enb d_ton d_ion] [on enb ton ion] from_logic

* DUT
* The model's EN, TM_OFS and TM_ITAIL are the logic's ON, TON and ION. Its offset comes from
* apamir/logic.py, large enough that offset mode reads well apart from zero.
Ndut vdd vss inp inn ref out iref on ton ion itest apamir_va
.model apamir_va apamir_va vos=$VOS
Cload out 0 20p

.control
tran 0.2u 2500u
eprvcd d_en d_tm_ofs d_tm_itail d_tdone d_tempty d_on d_enb d_qset d_qsetb d_non d_nonb d_ton d_tonb d_ion d_ionb > logic.vcd
set wr_singlescale
set wr_vecnames
wrdata logic.txt v(out) v(ref) v(inp) v(inn) i(vtest)
.endc

.end
