Apamir mirror bench: the QFG-SC technique against a plain self-cascode
* Output current against output voltage of a QFG-SC source built here from the devices of
* apamir_load's fold source (two W=10 L=10 lower units on PB, W=4 L=0.3 upper on QP), and of the
* same devices with the upper gate on PB, the plain self-cascode. The bench characterises the
* technique on the bias block's real PB and QP, held in its running state (set window over); it
* does not read apamir_load's own wiring, which the gain, aol and headroom rows judge.
* rout_ratio: the QFG-SC's output resistance over the plain one's, at VSD 0.3 V.
* compliance_mv: the smallest VSD at which each source gives 99 % of its current at VSD 0.6 V.

* SOURCES
.param vdd=1.2
vvdd vdd 0 {vdd}
iiref iref 0 1u
riref iref 0 100Meg
vvdd_on on 0 {vdd}
venb enb 0 0
vqset qset 0 0
vqsetb qsetb 0 {vdd}
.param vsd=0.3
vout vdd dq {vsd}
* ds follows dq; vsc carries the plain source's current alone
vsc dq ds 0

* BIAS
.include ../ip/apamir_bias.spice
* PB is the IREF pin, named as in apamir_amp so that the bias block's hints of its running state apply
xbias vdd 0 iref on enb qset qsetb qp qn tdone tempty apamir_bias
.include apamir_nodeset_bias.inc

* QFG-SC FOLD SOURCE
xql1 xq iref vdd vdd sg13_lv_pmos w=10u l=10u
xql2 xq iref vdd vdd sg13_lv_pmos w=10u l=10u
xqu dq qp xq vdd sg13_lv_pmos w=4u l=0.3u

* PLAIN SELF-CASCODE
xsl1 xs iref vdd vdd sg13_lv_pmos w=10u l=10u
xsl2 xs iref vdd vdd sg13_lv_pmos w=10u l=10u
xsu ds iref xs vdd sg13_lv_pmos w=4u l=0.3u

* CONTROL
* Currents out of the sources are positive
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout) i(vsc)
dc vout 0 1 5m
let isc = -i(vsc)
let iqfg = i(vsc) - i(vout)
wrdata mirror.txt iqfg isc
meas dc iqfg_low find iqfg at=0.25
meas dc iqfg_high find iqfg at=0.35
meas dc isc_low find isc at=0.25
meas dc isc_high find isc at=0.35
meas dc iqfg_ref find iqfg at=0.6
meas dc isc_ref find isc at=0.6
let rout_qfg_mohm = 0.1/(iqfg_high - iqfg_low)/1e6
let rout_sc_mohm = 0.1/(isc_high - isc_low)/1e6
let rout_ratio = rout_qfg_mohm/rout_sc_mohm
let qfg_edge = 0.99*iqfg_ref
let sc_edge = 0.99*isc_ref
meas dc vsd_qfg when iqfg=qfg_edge cross=1
meas dc vsd_sc when isc=sc_edge cross=1
let compliance_mv = 1e3*vsd_qfg
let compliance_sc_mv = 1e3*vsd_sc
let iout_na = 1e9*iqfg_ref
print rout_ratio
print rout_qfg_mohm
print rout_sc_mohm
print compliance_mv
print compliance_sc_mv
print iout_na
.endc
.end
