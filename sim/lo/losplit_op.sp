LO splitter operating point
.include $ROOT/build/figlo_losplit.spice
.include $ROOT/build/figlo_polyphase.spice

vdd vdd 0 {vdd}
ibias vdd ib_lo 100u
vlo src 0 dc 0
rsrc src lo_in 50

vsplit vdd_split 0 {vdd}
xsplit lo_in lo_p lo_n ib_lo vdd_split 0 figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 figlo_polyphase

* buffer inputs and wires
cbuf0 ph0 0 30f
cbuf90 ph90 0 30f
cbuf180 ph180 0 30f
cbuf270 ph270 0 30f

.control
op

* every device of the splitter: ids vgs vds vdsat
print @n.xsplit.xmb1.nsg13_lv_nmos[ids] @n.xsplit.xmb1.nsg13_lv_nmos[vgs] @n.xsplit.xmb1.nsg13_lv_nmos[vds] @n.xsplit.xmb1.nsg13_lv_nmos[vdss]
print @n.xsplit.xmb2.nsg13_lv_nmos[ids] @n.xsplit.xmb2.nsg13_lv_nmos[vgs] @n.xsplit.xmb2.nsg13_lv_nmos[vds] @n.xsplit.xmb2.nsg13_lv_nmos[vdss]
print @n.xsplit.xmb3.nsg13_lv_nmos[ids] @n.xsplit.xmb3.nsg13_lv_nmos[vgs] @n.xsplit.xmb3.nsg13_lv_nmos[vds] @n.xsplit.xmb3.nsg13_lv_nmos[vdss]
print @n.xsplit.xmr.nsg13_lv_nmos[ids] @n.xsplit.xmr.nsg13_lv_nmos[vgs] @n.xsplit.xmr.nsg13_lv_nmos[vds] @n.xsplit.xmr.nsg13_lv_nmos[vdss]
print @n.xsplit.xmrc.nsg13_lv_nmos[ids] @n.xsplit.xmrc.nsg13_lv_nmos[vgs] @n.xsplit.xmrc.nsg13_lv_nmos[vds] @n.xsplit.xmrc.nsg13_lv_nmos[vdss]
print @n.xsplit.xmcg.nsg13_lv_nmos[ids] @n.xsplit.xmcg.nsg13_lv_nmos[vgs] @n.xsplit.xmcg.nsg13_lv_nmos[vds] @n.xsplit.xmcg.nsg13_lv_nmos[vdss]
print @n.xsplit.xmcs.nsg13_lv_nmos[ids] @n.xsplit.xmcs.nsg13_lv_nmos[vgs] @n.xsplit.xmcs.nsg13_lv_nmos[vds] @n.xsplit.xmcs.nsg13_lv_nmos[vdss]
print @n.xsplit.xm4.nsg13_lv_nmos[ids] @n.xsplit.xm4.nsg13_lv_nmos[vgs] @n.xsplit.xm4.nsg13_lv_nmos[vds] @n.xsplit.xm4.nsg13_lv_nmos[vdss]
print @n.xsplit.xm5.nsg13_lv_nmos[ids] @n.xsplit.xm5.nsg13_lv_nmos[vgs] @n.xsplit.xm5.nsg13_lv_nmos[vds] @n.xsplit.xm5.nsg13_lv_nmos[vdss]
print @n.xsplit.xm6.nsg13_lv_nmos[ids] @n.xsplit.xm6.nsg13_lv_nmos[vgs] @n.xsplit.xm6.nsg13_lv_nmos[vds] @n.xsplit.xm6.nsg13_lv_nmos[vdss]
print @n.xsplit.xmn4.nsg13_lv_nmos[ids] @n.xsplit.xmn4.nsg13_lv_nmos[vgs] @n.xsplit.xmn4.nsg13_lv_nmos[vds] @n.xsplit.xmn4.nsg13_lv_nmos[vdss]
print @n.xsplit.xmn5.nsg13_lv_nmos[ids] @n.xsplit.xmn5.nsg13_lv_nmos[vgs] @n.xsplit.xmn5.nsg13_lv_nmos[vds] @n.xsplit.xmn5.nsg13_lv_nmos[vdss]
print @n.xsplit.xmp1.nsg13_lv_pmos[ids] @n.xsplit.xmp1.nsg13_lv_pmos[vgs] @n.xsplit.xmp1.nsg13_lv_pmos[vds] @n.xsplit.xmp1.nsg13_lv_pmos[vdss]
print @n.xsplit.xmp2.nsg13_lv_pmos[ids] @n.xsplit.xmp2.nsg13_lv_pmos[vgs] @n.xsplit.xmp2.nsg13_lv_pmos[vds] @n.xsplit.xmp2.nsg13_lv_pmos[vdss]
print @n.xsplit.xmp3.nsg13_lv_pmos[ids] @n.xsplit.xmp3.nsg13_lv_pmos[vgs] @n.xsplit.xmp3.nsg13_lv_pmos[vds] @n.xsplit.xmp3.nsg13_lv_pmos[vdss]
print @n.xsplit.xmpq.nsg13_lv_pmos[ids] @n.xsplit.xmpq.nsg13_lv_pmos[vgs] @n.xsplit.xmpq.nsg13_lv_pmos[vds] @n.xsplit.xmpq.nsg13_lv_pmos[vdss]
print @n.xsplit.xml4.nsg13_lv_pmos[ids] @n.xsplit.xml4.nsg13_lv_pmos[vgs] @n.xsplit.xml4.nsg13_lv_pmos[vds] @n.xsplit.xml4.nsg13_lv_pmos[vdss]
print @n.xsplit.xml5.nsg13_lv_pmos[ids] @n.xsplit.xml5.nsg13_lv_pmos[vgs] @n.xsplit.xml5.nsg13_lv_pmos[vds] @n.xsplit.xml5.nsg13_lv_pmos[vdss]
print @n.xsplit.xmq4.nsg13_lv_pmos[ids] @n.xsplit.xmq4.nsg13_lv_pmos[vgs] @n.xsplit.xmq4.nsg13_lv_pmos[vds] @n.xsplit.xmq4.nsg13_lv_pmos[vdss]
print @n.xsplit.xmq5.nsg13_lv_pmos[ids] @n.xsplit.xmq5.nsg13_lv_pmos[vgs] @n.xsplit.xmq5.nsg13_lv_pmos[vds] @n.xsplit.xmq5.nsg13_lv_pmos[vdss]

* bias nodes against the supply
let vd = v(vdd)
foreach node ib_lo xsplit.bias_p xsplit.bias_g xsplit.bias_q xsplit.gate_cg xsplit.replica xsplit.tap xsplit.gate_cs xsplit.out1 xsplit.out3 xsplit.g4 xsplit.g5 xsplit.tail xsplit.b_p xsplit.b_n xsplit.gp_p xsplit.gn_p lo_p lo_n
  let vn = v($node)
  let margin = vd - vn
  echo "node $node $&vn margin $&margin"
end
let isplit = -i(vsplit)
echo "supply splitter idle $&isplit"
.endc
.end
