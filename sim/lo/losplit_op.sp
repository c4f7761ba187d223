LO splitter operating point
.include $ROOT/build/figlo_losplit.spice
.include $ROOT/build/figlo_polyphase.spice
.include $ROOT/build/figlo_lobuf.spice
.include $ROOT/build/figlo_quad.spice

vdd vdd 0 {vdd}
ibias vdd ib_lo 100u
vlo src 0 dc 0
rsrc src lo_in 50

vsplit vdd_split 0 {vdd}
xsplit lo_in lo_p lo_n ib_lo vdd_split 0 figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 figlo_polyphase
xbuf0 ph0 lo180 lo0 vdd 0 figlo_lobuf
xbuf90 ph90 lo270 lo90 vdd 0 figlo_lobuf
xbuf180 ph180 lo0 lo180 vdd 0 figlo_lobuf
xbuf270 ph270 lo90 lo270 vdd 0 figlo_lobuf
xquad vdd vdd lo0 lo90 lo180 lo270 vdd vdd vdd 0 figlo_quad

.control
op

* every device of the splitter: ids vgs vds vdsat
print @n.xsplit.xmb1.nsg13_lv_nmos[ids] @n.xsplit.xmb1.nsg13_lv_nmos[vgs] @n.xsplit.xmb1.nsg13_lv_nmos[vds] @n.xsplit.xmb1.nsg13_lv_nmos[vdss]
print @n.xsplit.xmb2.nsg13_lv_nmos[ids] @n.xsplit.xmb2.nsg13_lv_nmos[vgs] @n.xsplit.xmb2.nsg13_lv_nmos[vds] @n.xsplit.xmb2.nsg13_lv_nmos[vdss]
print @n.xsplit.xmb3.nsg13_lv_nmos[ids] @n.xsplit.xmb3.nsg13_lv_nmos[vgs] @n.xsplit.xmb3.nsg13_lv_nmos[vds] @n.xsplit.xmb3.nsg13_lv_nmos[vdss]
print @n.xsplit.xmr1.nsg13_lv_nmos[ids] @n.xsplit.xmr1.nsg13_lv_nmos[vgs] @n.xsplit.xmr1.nsg13_lv_nmos[vds] @n.xsplit.xmr1.nsg13_lv_nmos[vdss]
print @n.xsplit.xmr2.nsg13_lv_nmos[ids] @n.xsplit.xmr2.nsg13_lv_nmos[vgs] @n.xsplit.xmr2.nsg13_lv_nmos[vds] @n.xsplit.xmr2.nsg13_lv_nmos[vdss]
print @n.xsplit.xm1.nsg13_lv_nmos[ids] @n.xsplit.xm1.nsg13_lv_nmos[vgs] @n.xsplit.xm1.nsg13_lv_nmos[vds] @n.xsplit.xm1.nsg13_lv_nmos[vdss]
print @n.xsplit.xm2.nsg13_lv_nmos[ids] @n.xsplit.xm2.nsg13_lv_nmos[vgs] @n.xsplit.xm2.nsg13_lv_nmos[vds] @n.xsplit.xm2.nsg13_lv_nmos[vdss]
print @n.xsplit.xm3.nsg13_lv_nmos[ids] @n.xsplit.xm3.nsg13_lv_nmos[vgs] @n.xsplit.xm3.nsg13_lv_nmos[vds] @n.xsplit.xm3.nsg13_lv_nmos[vdss]
print @n.xsplit.xm4.nsg13_lv_nmos[ids] @n.xsplit.xm4.nsg13_lv_nmos[vgs] @n.xsplit.xm4.nsg13_lv_nmos[vds] @n.xsplit.xm4.nsg13_lv_nmos[vdss]
print @n.xsplit.xm5.nsg13_lv_nmos[ids] @n.xsplit.xm5.nsg13_lv_nmos[vgs] @n.xsplit.xm5.nsg13_lv_nmos[vds] @n.xsplit.xm5.nsg13_lv_nmos[vdss]
print @n.xsplit.xm6.nsg13_lv_nmos[ids] @n.xsplit.xm6.nsg13_lv_nmos[vgs] @n.xsplit.xm6.nsg13_lv_nmos[vds] @n.xsplit.xm6.nsg13_lv_nmos[vdss]
print @n.xsplit.xmp1.nsg13_lv_pmos[ids] @n.xsplit.xmp1.nsg13_lv_pmos[vgs] @n.xsplit.xmp1.nsg13_lv_pmos[vds] @n.xsplit.xmp1.nsg13_lv_pmos[vdss]
print @n.xsplit.xmp2.nsg13_lv_pmos[ids] @n.xsplit.xmp2.nsg13_lv_pmos[vgs] @n.xsplit.xmp2.nsg13_lv_pmos[vds] @n.xsplit.xmp2.nsg13_lv_pmos[vdss]
print @n.xsplit.xmp3.nsg13_lv_pmos[ids] @n.xsplit.xmp3.nsg13_lv_pmos[vgs] @n.xsplit.xmp3.nsg13_lv_pmos[vds] @n.xsplit.xmp3.nsg13_lv_pmos[vdss]
print @n.xsplit.xmpd.nsg13_lv_pmos[ids] @n.xsplit.xmpd.nsg13_lv_pmos[vgs] @n.xsplit.xmpd.nsg13_lv_pmos[vds] @n.xsplit.xmpd.nsg13_lv_pmos[vdss]
print @n.xsplit.xml4.nsg13_lv_pmos[ids] @n.xsplit.xml4.nsg13_lv_pmos[vgs] @n.xsplit.xml4.nsg13_lv_pmos[vds] @n.xsplit.xml4.nsg13_lv_pmos[vdss]
print @n.xsplit.xml5.nsg13_lv_pmos[ids] @n.xsplit.xml5.nsg13_lv_pmos[vgs] @n.xsplit.xml5.nsg13_lv_pmos[vds] @n.xsplit.xml5.nsg13_lv_pmos[vdss]

* bias nodes against the supply
let vd = v(vdd)
foreach node ib_lo xsplit.bias_p xsplit.bias_cs xsplit.gate_cg xsplit.replica xsplit.input xsplit.gate_cs xsplit.out1 xsplit.out3 xsplit.gate_p xsplit.gate_n xsplit.tail xsplit.bias_load lo_p lo_n
  let vn = v($node)
  let margin = vd - vn
  echo "node $node $&vn margin $&margin"
end
let itotal = -i(vdd)
echo "supply idle $&itotal"
let isplit = -i(vsplit)
echo "supply splitter idle $&isplit"
.endc
.end
