Apamir headroom bench: VDS - VDsat of the input stage and its load
* margin_mv: the worst VDS - VDsat, in mV, over the input pairs, the tails, the load's fold
* sources, stacks and regulator, at two .op points: cm0 (INP = INN = 0) and top (INN 0.3 V,
* INP 0.335 V). Devices are read by their schematic names; the command bench python3 -m
* apamir.extracted finds them on the drawn front by their nets.

* SOURCES
.include apamir_sources.inc
.param vcm=0
vsense sp cm dc 0

* DUT
.include ../ip/apamir.spice
xdut vdd 0 inp inn ref out iref en tm_ofs tm_itail itest apamir
.include apamir_nodeset.inc

* CONTROL
* VDsat is PSP103's vdss. PSP reports vds and vdss in the channel's own sense,
* after swapping source and drain where that sense is negative; sdint*vds
* restores the sign, so a device whose drain and source have swapped reads a
* negative margin (the op output vsat drops that sign).
* Series stacks of one gate (the tails' lower strings, M5, M6, the regulator's
* RNO) are judged whole: VDS from the stack's end nodes, VDsat from the segment
* at the source end, which sees the stack's whole VGS and VSB. A segment's own
* margin says nothing of the stack's headroom.
* The tail copy (XTC*) is left out: it carries no current while TM_ITAIL is low.
.control
set num_threads=1
save v(out) v(inp) v(inn) v(vdd) v(xdut.xamp.a) v(xdut.xamp.b) v(xdut.xamp.xfront.xa) v(xdut.xamp.xfront.xb) v(xdut.xamp.xfront.xdda.xt1) v(xdut.xamp.xfront.xdda.xt2) v(xdut.xamp.xfront.xload.g6b)
* pMOS devices, by path below the input stage xdut.xamp.xfront
set pdevs = ( xdda.xm1a1 xdda.xm1b1 xdda.xm2a1 xdda.xm2b1 xdda.xt1u xdda.xt2u xload.xfau xload.xfbu xload.xfal1 xload.xfal2 xload.xfbl1 xload.xfbl2 xload.xrtu xload.xrtl xload.xra xload.xrb )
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
  * stacks: VDS from the nodes, VDsat from the segment at the source end
  foreach k 1 2 3 4 5 6 7
    if $k = 1
      set s = xdda.t1_lower
      let vds = v(vdd) - v(xdut.xamp.xfront.xdda.xt1)
      let vdsat = @n.xdut.xamp.xfront.xdda.xt1a1.nsg13_lv_pmos[vdss]
    end
    if $k = 2
      set s = xdda.t2_lower
      let vds = v(vdd) - v(xdut.xamp.xfront.xdda.xt2)
      let vdsat = @n.xdut.xamp.xfront.xdda.xt2a1.nsg13_lv_pmos[vdss]
    end
    if $k = 3
      set s = xload.m5a
      let vds = v(xdut.xamp.xfront.xa)
      let vdsat = @n.xdut.xamp.xfront.xload.xm5a10.xn10.nsg13_lv_nmos[vdss]
    end
    if $k = 4
      set s = xload.m5b
      let vds = v(xdut.xamp.xfront.xb)
      let vdsat = @n.xdut.xamp.xfront.xload.xm5b10.xn10.nsg13_lv_nmos[vdss]
    end
    if $k = 5
      set s = xload.m6a
      let vds = v(xdut.xamp.a) - v(xdut.xamp.xfront.xa)
      let vdsat = @n.xdut.xamp.xfront.xload.xm6a3.nsg13_lv_nmos[vdss]
    end
    if $k = 6
      set s = xload.m6b
      let vds = v(xdut.xamp.b) - v(xdut.xamp.xfront.xb)
      let vdsat = @n.xdut.xamp.xfront.xload.xm6b3.nsg13_lv_nmos[vdss]
    end
    if $k = 7
      set s = xload.rno
      let vds = v(xdut.xamp.xfront.xload.g6b)
      let vdsat = @n.xdut.xamp.xfront.xload.xrno2.nsg13_lv_nmos[vdss]
    end
    let m = 1000*(vds - vdsat)
    echo "  $s stack: VDS $&vds V, VDsat $&vdsat V, margin $&m mV"
    if m < worst
      let worst = m
      set wdev = $s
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
