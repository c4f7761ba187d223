LO path operating point
.include $ROOT/build/figlo_losplit.spice
.include $ROOT/build/figlo_polyphase.spice
.include $ROOT/build/figlo_lobuf.spice
.include $ROOT/build/figlo_quad.spice

vdd vdd 0 {vdd}
ibias vdd ib_lo 100u
vlo src 0 dc 0
rsrc src lo_in 50

xsplit lo_in lo_p lo_n ib_lo vdd 0 figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 figlo_polyphase
xbuf0 ph0 lo180 lo0 vdd 0 figlo_lobuf
xbuf90 ph90 lo270 lo90 vdd 0 figlo_lobuf
xbuf180 ph180 lo0 lo180 vdd 0 figlo_lobuf
xbuf270 ph270 lo90 lo270 vdd 0 figlo_lobuf
xquad vdd vdd lo0 lo90 lo180 lo270 vdd vdd vdd 0 figlo_quad

.control
op

* every device of the splitter and of one buffer: ids vgs vds vdsat
print @n.xsplit.xmb1.nsg13_lv_nmos[ids] @n.xsplit.xmb1.nsg13_lv_nmos[vgs] @n.xsplit.xmb1.nsg13_lv_nmos[vds] @n.xsplit.xmb1.nsg13_lv_nmos[vdss]
print @n.xsplit.xmb2.nsg13_lv_nmos[ids] @n.xsplit.xmb2.nsg13_lv_nmos[vgs] @n.xsplit.xmb2.nsg13_lv_nmos[vds] @n.xsplit.xmb2.nsg13_lv_nmos[vdss]
print @n.xsplit.xmr2.nsg13_lv_nmos[ids] @n.xsplit.xmr2.nsg13_lv_nmos[vgs] @n.xsplit.xmr2.nsg13_lv_nmos[vds] @n.xsplit.xmr2.nsg13_lv_nmos[vdss]
print @n.xsplit.xmr1.nsg13_lv_nmos[ids] @n.xsplit.xmr1.nsg13_lv_nmos[vgs] @n.xsplit.xmr1.nsg13_lv_nmos[vds] @n.xsplit.xmr1.nsg13_lv_nmos[vdss]
print @n.xsplit.xm1.nsg13_lv_nmos[ids] @n.xsplit.xm1.nsg13_lv_nmos[vgs] @n.xsplit.xm1.nsg13_lv_nmos[vds] @n.xsplit.xm1.nsg13_lv_nmos[vdss]
print @n.xsplit.xm2.nsg13_lv_nmos[ids] @n.xsplit.xm2.nsg13_lv_nmos[vgs] @n.xsplit.xm2.nsg13_lv_nmos[vds] @n.xsplit.xm2.nsg13_lv_nmos[vdss]
print @n.xsplit.xm3.nsg13_lv_nmos[ids] @n.xsplit.xm3.nsg13_lv_nmos[vgs] @n.xsplit.xm3.nsg13_lv_nmos[vds] @n.xsplit.xm3.nsg13_lv_nmos[vdss]
print @n.xsplit.xm4.nsg13_lv_nmos[ids] @n.xsplit.xm4.nsg13_lv_nmos[vgs] @n.xsplit.xm4.nsg13_lv_nmos[vds] @n.xsplit.xm4.nsg13_lv_nmos[vdss]
print @n.xsplit.xm5.nsg13_lv_nmos[ids] @n.xsplit.xm5.nsg13_lv_nmos[vgs] @n.xsplit.xm5.nsg13_lv_nmos[vds] @n.xsplit.xm5.nsg13_lv_nmos[vdss]
print @n.xsplit.xm6.nsg13_lv_nmos[ids] @n.xsplit.xm6.nsg13_lv_nmos[vgs] @n.xsplit.xm6.nsg13_lv_nmos[vds] @n.xsplit.xm6.nsg13_lv_nmos[vdss]
print @n.xsplit.xmp1.nsg13_lv_pmos[ids] @n.xsplit.xmp1.nsg13_lv_pmos[vgs] @n.xsplit.xmp1.nsg13_lv_pmos[vds] @n.xsplit.xmp1.nsg13_lv_pmos[vdss]
print @n.xsplit.xmp2.nsg13_lv_pmos[ids] @n.xsplit.xmp2.nsg13_lv_pmos[vgs] @n.xsplit.xmp2.nsg13_lv_pmos[vds] @n.xsplit.xmp2.nsg13_lv_pmos[vdss]
print @n.xsplit.xmp3.nsg13_lv_pmos[ids] @n.xsplit.xmp3.nsg13_lv_pmos[vgs] @n.xsplit.xmp3.nsg13_lv_pmos[vds] @n.xsplit.xmp3.nsg13_lv_pmos[vdss]
print @n.xbuf0.xmn1.nsg13_lv_nmos[ids] @n.xbuf0.xmn1.nsg13_lv_nmos[vgs] @n.xbuf0.xmn1.nsg13_lv_nmos[vds] @n.xbuf0.xmn1.nsg13_lv_nmos[vdss]
print @n.xbuf0.xmn2.nsg13_lv_nmos[ids] @n.xbuf0.xmn2.nsg13_lv_nmos[vgs] @n.xbuf0.xmn2.nsg13_lv_nmos[vds] @n.xbuf0.xmn2.nsg13_lv_nmos[vdss]
print @n.xbuf0.xmn3.nsg13_lv_nmos[ids] @n.xbuf0.xmn3.nsg13_lv_nmos[vgs] @n.xbuf0.xmn3.nsg13_lv_nmos[vds] @n.xbuf0.xmn3.nsg13_lv_nmos[vdss]
print @n.xbuf0.xmn4.nsg13_lv_nmos[ids] @n.xbuf0.xmn4.nsg13_lv_nmos[vgs] @n.xbuf0.xmn4.nsg13_lv_nmos[vds] @n.xbuf0.xmn4.nsg13_lv_nmos[vdss]
print @n.xbuf0.xmnp.nsg13_lv_nmos[ids] @n.xbuf0.xmnp.nsg13_lv_nmos[vgs] @n.xbuf0.xmnp.nsg13_lv_nmos[vds] @n.xbuf0.xmnp.nsg13_lv_nmos[vdss]
print @n.xbuf0.xmna.nsg13_lv_nmos[ids] @n.xbuf0.xmna.nsg13_lv_nmos[vgs] @n.xbuf0.xmna.nsg13_lv_nmos[vds] @n.xbuf0.xmna.nsg13_lv_nmos[vdss]
print @n.xbuf0.xmb.nsg13_lv_pmos[ids] @n.xbuf0.xmb.nsg13_lv_pmos[vgs] @n.xbuf0.xmb.nsg13_lv_pmos[vds] @n.xbuf0.xmb.nsg13_lv_pmos[vdss]
print @n.xbuf0.xmp1.nsg13_lv_pmos[ids] @n.xbuf0.xmp1.nsg13_lv_pmos[vgs] @n.xbuf0.xmp1.nsg13_lv_pmos[vds] @n.xbuf0.xmp1.nsg13_lv_pmos[vdss]
print @n.xbuf0.xmp2.nsg13_lv_pmos[ids] @n.xbuf0.xmp2.nsg13_lv_pmos[vgs] @n.xbuf0.xmp2.nsg13_lv_pmos[vds] @n.xbuf0.xmp2.nsg13_lv_pmos[vdss]
print @n.xbuf0.xmp3.nsg13_lv_pmos[ids] @n.xbuf0.xmp3.nsg13_lv_pmos[vgs] @n.xbuf0.xmp3.nsg13_lv_pmos[vds] @n.xbuf0.xmp3.nsg13_lv_pmos[vdss]
print @n.xbuf0.xmp4.nsg13_lv_pmos[ids] @n.xbuf0.xmp4.nsg13_lv_pmos[vgs] @n.xbuf0.xmp4.nsg13_lv_pmos[vds] @n.xbuf0.xmp4.nsg13_lv_pmos[vdss]
print @n.xbuf0.xmpa.nsg13_lv_pmos[ids] @n.xbuf0.xmpa.nsg13_lv_pmos[vgs] @n.xbuf0.xmpa.nsg13_lv_pmos[vds] @n.xbuf0.xmpa.nsg13_lv_pmos[vdss]
print @n.xbuf0.xmpp.nsg13_lv_pmos[ids] @n.xbuf0.xmpp.nsg13_lv_pmos[vgs] @n.xbuf0.xmpp.nsg13_lv_pmos[vds] @n.xbuf0.xmpp.nsg13_lv_pmos[vdss]

* bias nodes against the supply
let vd = v(vdd)
foreach node ib_lo xsplit.bias_p xsplit.bias_cs xsplit.gate_cg xsplit.input xsplit.gate_cs xsplit.out1 xsplit.out3 xsplit.gate_p xsplit.tail lo_p lo_n xbuf0.bias_p xbuf0.gate_n1 xbuf0.gate_p1 xbuf0.stage1 xbuf0.stage2 xbuf0.gate3 xbuf0.stage3
  let vn = v($node)
  let margin = vd - vn
  echo "node $node $&vn margin $&margin"
end
let itotal = -i(vdd)
echo "supply idle $&itotal"
.endc
.end
