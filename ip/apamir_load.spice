* Ten W=29 L=0.13 segments in series, the building block of the lower stacks
.subckt apamir_nseg10 D G S B
XN1 D G N1 B sg13_lv_nmos w=29u l=0.13u
XN2 N1 G N2 B sg13_lv_nmos w=29u l=0.13u
XN3 N2 G N3 B sg13_lv_nmos w=29u l=0.13u
XN4 N3 G N4 B sg13_lv_nmos w=29u l=0.13u
XN5 N4 G N5 B sg13_lv_nmos w=29u l=0.13u
XN6 N5 G N6 B sg13_lv_nmos w=29u l=0.13u
XN7 N6 G N7 B sg13_lv_nmos w=29u l=0.13u
XN8 N7 G N8 B sg13_lv_nmos w=29u l=0.13u
XN9 N8 G N9 B sg13_lv_nmos w=29u l=0.13u
XN10 N9 G S B sg13_lv_nmos w=29u l=0.13u
.ends apamir_nseg10

.subckt apamir_load VDD VSS PB QP QN A B XA XB

* FOLD SOURCES
XFAL1 XFA PB VDD VDD sg13_lv_pmos w=10u l=10u
XFAL2 XFA PB VDD VDD sg13_lv_pmos w=10u l=10u
XFAU A QP XFA VDD sg13_lv_pmos w=4u l=0.3u
XFBL1 XFB PB VDD VDD sg13_lv_pmos w=10u l=10u
XFBL2 XFB PB VDD VDD sg13_lv_pmos w=10u l=10u
XFBU B QP XFB VDD sg13_lv_pmos w=4u l=0.3u

* UPPER DEVICES
* M6A on the quasi-floating gate QN sets XA. M6B is a regulated cascode: its gate G6B is driven by
* the regulator below, which holds XB at XA, so both lower stacks see the same VDS and B sees the
* regulator's gain times the cascode's output resistance.
XM6A1 A QN M6A_1 VSS sg13_lv_nmos w=4u l=0.5u
XM6A2 M6A_1 QN M6A_2 VSS sg13_lv_nmos w=4u l=0.5u
XM6A3 M6A_2 QN XA VSS sg13_lv_nmos w=4u l=0.5u
XM6B1 B G6B M6B_1 VSS sg13_lv_nmos w=4u l=0.5u
XM6B2 M6B_1 G6B M6B_2 VSS sg13_lv_nmos w=4u l=0.5u
XM6B3 M6B_2 G6B XB VSS sg13_lv_nmos w=4u l=0.5u
XCQN QN A cap_cmim w=36.5u l=36.5u

* LOWER STACKS
* 100 segments of L=0.13: the halo implant lifts VT, so the gate A stays high enough for M6A above
* XA when hot, while W/L 2.2 in all keeps the stack saturated from about 0.16 V (377 um2 a stack)
XM5A1 XA A M5A_1 VSS apamir_nseg10
XM5A2 M5A_1 A M5A_2 VSS apamir_nseg10
XM5A3 M5A_2 A M5A_3 VSS apamir_nseg10
XM5A4 M5A_3 A M5A_4 VSS apamir_nseg10
XM5A5 M5A_4 A M5A_5 VSS apamir_nseg10
XM5A6 M5A_5 A M5A_6 VSS apamir_nseg10
XM5A7 M5A_6 A M5A_7 VSS apamir_nseg10
XM5A8 M5A_7 A M5A_8 VSS apamir_nseg10
XM5A9 M5A_8 A M5A_9 VSS apamir_nseg10
XM5A10 M5A_9 A VSS VSS apamir_nseg10
XM5B1 XB A M5B_1 VSS apamir_nseg10
XM5B2 M5B_1 A M5B_2 VSS apamir_nseg10
XM5B3 M5B_2 A M5B_3 VSS apamir_nseg10
XM5B4 M5B_3 A M5B_4 VSS apamir_nseg10
XM5B5 M5B_4 A M5B_5 VSS apamir_nseg10
XM5B6 M5B_5 A M5B_6 VSS apamir_nseg10
XM5B7 M5B_6 A M5B_7 VSS apamir_nseg10
XM5B8 M5B_7 A M5B_8 VSS apamir_nseg10
XM5B9 M5B_8 A M5B_9 VSS apamir_nseg10
XM5B10 M5B_9 A VSS VSS apamir_nseg10

* CASCODE REGULATOR
XRTL XRT PB VDD VDD sg13_lv_pmos w=10u l=10u
XRTU SR QP XRT VDD sg13_lv_pmos w=2u l=0.3u
XRA NDA XA SR VDD sg13_lv_pmos w=2u l=10u
XRB G6B XB SR VDD sg13_lv_pmos w=2u l=10u
* The mirror's diode sits near G6B (one M6 VGS above XB) at every corner, so the pair's drains and
* the mirror's two halves see equal VDS and the regulator adds no systematic offset.
XRDA1 NDA NDA RDA_1 VSS sg13_lv_nmos w=0.3u l=10u
XRDA2 RDA_1 NDA VSS VSS sg13_lv_nmos w=0.3u l=10u
XRNO1 G6B NDA RNO_1 VSS sg13_lv_nmos w=0.3u l=10u
XRNO2 RNO_1 NDA VSS VSS sg13_lv_nmos w=0.3u l=10u
XCR G6B VSS cap_cmim w=15u l=15u

.ends apamir_load
