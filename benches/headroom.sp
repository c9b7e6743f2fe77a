Apamir headroom bench: VDS - VDsat of the input stage and its load
* Measures the saturation margin for the project's row headroom (figure
* margin_mv, review findings R1 and R2): the worst VDS - VDsat, in mV, over
* the input pairs (XM1A, XM1B, XM2A, XM2B), the tails' upper devices (XT1U,
* XT2U) and lower units (XT1L1-4, XT2L1-4), the load's fold sources (XFAU,
* XFBU, XFAL1-2, XFBL1-2) and its nMOS stacks (M6A, M6B, M5A, M5B). Two
* .op points: cm0, INP = INN = 0 (common mode 0, VSENSE 0); top, INN 0.3 V
* and INP 0.335 V (common mode 0.3 V, VSENSE 35 mV, full scale). Printed:
* margin_cm0_mv and margin_top_mv (the worst at each point), margin_mv (the
* worst of both, once), and echo lines with every device's VDS, VDsat and
* margin and the worst device at each point.
*
* Quantities. VDsat is the PSP103 operating-point output vdss ("drain
* saturation voltage at actual bias", Vdsat_dc in PSP103_module.include of
* the kit's Verilog-A): about 3.9 UT (ln 50, 101 mV) in weak inversion, and
* the velocity-limited (VGS - VT)/n above threshold. PSP reports vds, vgs and
* vdss in the channel's own sense (times -1 for a pMOS) and after
* interchanging source and drain when that sense is negative, so vds is
* never negative; sdint is -1 for an interchanged device. The signed VDS is
* therefore sdint*vds: V(D) - V(S) for an nMOS, V(S) - V(D) for a pMOS, and
* a device whose drain and source have swapped reads a negative margin. (The
* op output vsat = vds - vdss is not used: it drops that sign.)
*
* Stacks. The load's M5 (16 segments W=5 L=1.5, gate A) and M6 (3 segments
* W=4 L=0.5, gate QN) are series stacks of one gate, and are taken as whole
* stacks: the stack's VDS divides over its segments, so every segment below
* the top one runs far under its own vdss by construction (6 to 51 mV across
* each M5 segment at tt), and a segment's own margin says nothing of the
* stack's headroom. VDS of a stack is its drain node less its source node
* (M5: XA or XB to VSS; M6: A or B to XA or XB). VDsat of a stack is the
* vdss of its bottom segment, which sees the stack's whole VGS and VSB: the
* saturation voltage from the source end, as for one device of the stack's
* length. A short segment's velocity saturation makes it read a few percent
* lower than the long stack's. Checked at tt on a replica of the M5 stack at
* the same gate voltage: the stack reaches 98% of its extrapolated saturated
* current (the ln 50 of vdss in weak inversion) at 214 mV, against its
* bottom segment's vdss of 211 mV. The top segment's own margin (pinch-off
* within its top sixteenth) is stricter, by up to UT ln 16 in weak
* inversion: it reads about 73 mV lower for M5 at tt.
*
* Left out: the tail copy (XTC*), which carries no current while TM_ITAIL is
* low (ICOPY is then open and floats up to the tail).
*
* The devices are read by name (@n.xdut.xamp.xfront....), so this bench runs
* on the schematic of the input stage.
* Sources as in every Apamir bench: shunt 5 ohm on INP and INN, REF 0.2 V
* through 1 kohm, EN and the test pins through 1 kohm, the IREF sink (on, EN
* being high) with 100 Mohm beside it, ITEST into 0.6 V through 1 kohm,
* 20 pF on OUT. An .op sees no edges.

.include ../ip/apamir.spice
.param vdd=1.2

vvdd vdd 0 {vdd}
vicm cm 0 0
vsense sp cm dc 0
rinp sp inp 5
rinn cm inn 5
vref refs 0 0.2
rref refs ref 1k
ven ens 0 {vdd}
ren ens en 1k
iiref iref 0 1u
riref iref 0 100Meg
vtmo tmos 0 0
rtmo tmos tm_ofs 1k
vtmi tmis 0 0
rtmi tmis tm_itail 1k
vitest itests 0 0.6
ritest itest itests 1k
cout out 0 20p
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir

* Start-up hints for the .op (the state long after enable at tt), released
* once the solution converges: a DC solve of a circuit with a latch and
* quasi-floating gates may otherwise settle in a dead or half-on state.
.nodeset v(iref)=0.805 v(xdut.xamp.qp)=0.703 v(xdut.xamp.qn)=0.5
.nodeset v(xdut.xamp.xbias.vqp)=0.703 v(xdut.xamp.xbias.vqn)=0.5
.nodeset v(xdut.xamp.on)={vdd} v(xdut.xamp.enb)=0 v(xdut.xamp.tdone)={vdd}
.nodeset v(xdut.xamp.qset)=0 v(xdut.xamp.tempty)=0
.nodeset v(xdut.xamp.xctrl.xlat.qint)={vdd} v(xdut.xamp.xctrl.xlat.qint_b)=0

.control
set num_threads=1
save v(out) v(inp) v(inn) v(xdut.xamp.a) v(xdut.xamp.b) v(xdut.xamp.xfront.xa) v(xdut.xamp.xfront.xb)
* pMOS devices, by path below the input stage xdut.xamp.xfront
set pdevs = ( xdda.xm1a xdda.xm1b xdda.xm2a xdda.xm2b xdda.xt1u xdda.xt2u xdda.xt1l1 xdda.xt1l2 xdda.xt1l3 xdda.xt1l4 xdda.xt2l1 xdda.xt2l2 xdda.xt2l3 xdda.xt2l4 xload.xfau xload.xfbu xload.xfal1 xload.xfal2 xload.xfbl1 xload.xfbl2 )
* point 1: cm0 (INP = INN = 0); point 2: top (INN 0.3 V, INP 0.335 V)
foreach pt 1 2
  set ptname = cm0
  if $pt = 2
    set ptname = top
    alter vicm dc = 0.3
    alter vsense dc = 35m
  end
  op
  echo "point $ptname: INP $&v(inp) V, INN $&v(inn) V, OUT $&v(out) V"
  echo "  load nodes: A $&v(xdut.xamp.a) V, B $&v(xdut.xamp.b) V, XA $&v(xdut.xamp.xfront.xa) V, XB $&v(xdut.xamp.xfront.xb) V"
  let worst = 1e6
  set wdev = none
  foreach d $pdevs
    let vds = @n.xdut.xamp.xfront.{$d}.nsg13_lv_pmos[sdint]*@n.xdut.xamp.xfront.{$d}.nsg13_lv_pmos[vds]
    let vdsat = @n.xdut.xamp.xfront.{$d}.nsg13_lv_pmos[vdss]
    let m = 1000*(vds - vdsat)
    echo "  $d: VDS $&vds V, VDsat $&vdsat V, margin $&m mV"
    if m < worst
      let worst = m
      set wdev = $d
    end
  end
  * nMOS stacks: VDS from the nodes, VDsat from the bottom segment
  foreach k 1 2 3 4
    if $k = 1
      set s = m5a
      let vds = v(xdut.xamp.xfront.xa)
      let vdsat = @n.xdut.xamp.xfront.xload.xm5a16.nsg13_lv_nmos[vdss]
    end
    if $k = 2
      set s = m5b
      let vds = v(xdut.xamp.xfront.xb)
      let vdsat = @n.xdut.xamp.xfront.xload.xm5b16.nsg13_lv_nmos[vdss]
    end
    if $k = 3
      set s = m6a
      let vds = v(xdut.xamp.a) - v(xdut.xamp.xfront.xa)
      let vdsat = @n.xdut.xamp.xfront.xload.xm6a3.nsg13_lv_nmos[vdss]
    end
    if $k = 4
      set s = m6b
      let vds = v(xdut.xamp.b) - v(xdut.xamp.xfront.xb)
      let vdsat = @n.xdut.xamp.xfront.xload.xm6b3.nsg13_lv_nmos[vdss]
    end
    let m = 1000*(vds - vdsat)
    echo "  xload.$s stack: VDS $&vds V, VDsat $&vdsat V, margin $&m mV"
    if m < worst
      let worst = m
      set wdev = xload.{$s}_stack
    end
  end
  echo "worst at $ptname: $wdev, $&worst mV"
  * each .op makes a new plot: carry the worst over in a variable
  if $pt = 1
    let margin_cm0_mv = worst
    print margin_cm0_mv
    set m_cm0 = "$&worst"
  else
    let margin_top_mv = worst
    print margin_top_mv
    set m_top = "$&worst"
  end
end
let margin_mv = $m_cm0
if $m_top < margin_mv
  let margin_mv = $m_top
end
print margin_mv
.endc
.end
