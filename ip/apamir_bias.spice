* apamir_bias: the bias distribution of Apamir (Apamir specification, section 3): a pMOS QFG-SC
* diode takes the 1 uA that the chip's reference sink draws out of IREF, and its lines PB (lower
* gates) and QP (quasi-floating upper gates) feed every pMOS QFG-SC source of the amplifier (tails,
* copy, fold sources, the level generators' legs, the timer) and the output pull-up. Sub-block
* apamir_qset holds the levels, the set switches, the hold bias and the set timer.
*
* Diode: four lower units (W=10 L=10, 0.25 uA each, the unit of every PB leg) and one upper device
* W=8 L=0.3 (four upper units), so that each leg copies it at the unit's density. PB is the
* diode's drain and the IREF pin itself (about VDD - 0.4 V): apamir_amp joins its IREF pin to PB.
* CQP: QP's coupling capacitor to PB, 3 pF (cap_cmim 45 x 45 um): QP carries the gates of about
* 25 upper units (0.25 pF) and wire, so the coupling is about 0.9.
* MPBS: shutdown, holds PB at VDD while ON is low (every PB leg off, IREF sink off too).
*
* Ports: VDD, VSS; PB: the pMOS lower gate line and the IREF pin; ON: high while running; ENB: shutdown;
*        QSET, QSETB: set window; QP: the quasi-floating pMOS upper gate line; QN: the load's QFG node;
*        TDONE, TEMPTY: timer outputs to the logic.
.include apamir_qset.spice
.subckt apamir_bias VDD VSS PB ON ENB QSET QSETB QP QN TDONE TEMPTY
XDL1 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
XDL2 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
XDL3 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
XDL4 XD PB VDD VDD sg13_lv_pmos w=10u l=10u
XDU PB QP XD VDD sg13_lv_pmos w=8u l=0.3u
XCQP QP PB cap_cmim w=45u l=45u
XMPBS PB ON VDD VDD sg13_lv_pmos w=1u l=0.13u
Xqset VDD VSS PB QP ON ENB QSET QSETB QN VQN VQP TDONE TEMPTY apamir_qset
* wire estimates (plain C)
CW1 PB VSS 30f
CW2 QP VSS 30f
CW3 XD VSS 5f
.ends apamir_bias
