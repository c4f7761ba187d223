Core operating point
.include $ROOT/build/figlo_rfin.spice
.include $ROOT/build/figlo_quad.spice
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo_core.spice

* supply and bench bias
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u

* RF port terminated, LO held with lo0 and lo90 low
Rrf rf_in 0 50
Vlo0 lo0 0 0
Vlo90 lo90 0 0
Vlo180 lo180 0 {vdd}
Vlo270 lo270 0 {vdd}

Xrfin rf_in tail_p tail_n ib_rf vdd 0 figlo_rfin
Xcore tail_p tail_n lo0 lo90 lo180 lo270 mix_p mix_n vdd 0 figlo_core
XCif_p mix_p 0 cap_cmim w=4.47u l=4.47u
XCif_n mix_n 0 cap_cmim w=4.47u l=4.47u

.control
op
echo "nodes"
print v(xrfin.input) v(xrfin.gate_cg) v(xrfin.bias_cg) v(ib_rf) v(xrfin.gate_input) v(xrfin.gate_tail)
print v(xrfin.replica) v(xrfin.mirror) v(tail_p) v(tail_n) v(mix_p) v(mix_n)
print vdd-v(xrfin.gate_cg) vdd-v(xrfin.bias_cg) vdd-v(ib_rf) vdd-v(xrfin.gate_input) vdd-v(xrfin.gate_tail)
print -i(Vdd)

* print each device: vgs, vds, vth, vdsat, id, gm, gds
print @n.xrfin.xm1.nsg13_lv_nmos[vgs] @n.xrfin.xm1.nsg13_lv_nmos[vds] @n.xrfin.xm1.nsg13_lv_nmos[vth] @n.xrfin.xm1.nsg13_lv_nmos[vdss] @n.xrfin.xm1.nsg13_lv_nmos[ids] @n.xrfin.xm1.nsg13_lv_nmos[gm] @n.xrfin.xm1.nsg13_lv_nmos[gds]
print @n.xrfin.xm2.nsg13_lv_nmos[vgs] @n.xrfin.xm2.nsg13_lv_nmos[vds] @n.xrfin.xm2.nsg13_lv_nmos[vth] @n.xrfin.xm2.nsg13_lv_nmos[vdss] @n.xrfin.xm2.nsg13_lv_nmos[ids] @n.xrfin.xm2.nsg13_lv_nmos[gm] @n.xrfin.xm2.nsg13_lv_nmos[gds]
print @n.xrfin.xm3.nsg13_lv_nmos[vgs] @n.xrfin.xm3.nsg13_lv_nmos[vds] @n.xrfin.xm3.nsg13_lv_nmos[vth] @n.xrfin.xm3.nsg13_lv_nmos[vdss] @n.xrfin.xm3.nsg13_lv_nmos[ids] @n.xrfin.xm3.nsg13_lv_nmos[gm] @n.xrfin.xm3.nsg13_lv_nmos[gds]
print @n.xrfin.xmb.nsg13_lv_nmos[vgs] @n.xrfin.xmb.nsg13_lv_nmos[vds] @n.xrfin.xmb.nsg13_lv_nmos[vth] @n.xrfin.xmb.nsg13_lv_nmos[vdss] @n.xrfin.xmb.nsg13_lv_nmos[ids] @n.xrfin.xmb.nsg13_lv_nmos[gm] @n.xrfin.xmb.nsg13_lv_nmos[gds]
print @n.xrfin.xmc.nsg13_lv_nmos[vgs] @n.xrfin.xmc.nsg13_lv_nmos[vds] @n.xrfin.xmc.nsg13_lv_nmos[vth] @n.xrfin.xmc.nsg13_lv_nmos[vdss] @n.xrfin.xmc.nsg13_lv_nmos[ids] @n.xrfin.xmc.nsg13_lv_nmos[gm] @n.xrfin.xmc.nsg13_lv_nmos[gds]
print @n.xrfin.xm1r.nsg13_lv_nmos[vgs] @n.xrfin.xm1r.nsg13_lv_nmos[vds] @n.xrfin.xm1r.nsg13_lv_nmos[vth] @n.xrfin.xm1r.nsg13_lv_nmos[vdss] @n.xrfin.xm1r.nsg13_lv_nmos[ids] @n.xrfin.xm1r.nsg13_lv_nmos[gm] @n.xrfin.xm1r.nsg13_lv_nmos[gds]
print @n.xrfin.xm2r.nsg13_lv_nmos[vgs] @n.xrfin.xm2r.nsg13_lv_nmos[vds] @n.xrfin.xm2r.nsg13_lv_nmos[vth] @n.xrfin.xm2r.nsg13_lv_nmos[vdss] @n.xrfin.xm2r.nsg13_lv_nmos[ids] @n.xrfin.xm2r.nsg13_lv_nmos[gm] @n.xrfin.xm2r.nsg13_lv_nmos[gds]
print @n.xrfin.xmp.nsg13_lv_pmos[vgs] @n.xrfin.xmp.nsg13_lv_pmos[vds] @n.xrfin.xmp.nsg13_lv_pmos[vth] @n.xrfin.xmp.nsg13_lv_pmos[vdss] @n.xrfin.xmp.nsg13_lv_pmos[ids] @n.xrfin.xmp.nsg13_lv_pmos[gds]
print @n.xrfin.xmq.nsg13_lv_pmos[vgs] @n.xrfin.xmq.nsg13_lv_pmos[vds] @n.xrfin.xmq.nsg13_lv_pmos[vth] @n.xrfin.xmq.nsg13_lv_pmos[vdss] @n.xrfin.xmq.nsg13_lv_pmos[ids] @n.xrfin.xmq.nsg13_lv_pmos[gds]
print @n.xcore.xquad.xmu1.nsg13_lv_pmos[vgs] @n.xcore.xquad.xmu1.nsg13_lv_pmos[vds] @n.xcore.xquad.xmu1.nsg13_lv_pmos[vth] @n.xcore.xquad.xmu1.nsg13_lv_pmos[vdss] @n.xcore.xquad.xmu1.nsg13_lv_pmos[ids] @n.xcore.xquad.xmu1.nsg13_lv_pmos[gds]
print @n.xcore.xquad.xml1.nsg13_lv_pmos[vgs] @n.xcore.xquad.xml1.nsg13_lv_pmos[vds] @n.xcore.xquad.xml1.nsg13_lv_pmos[vth] @n.xcore.xquad.xml1.nsg13_lv_pmos[vdss] @n.xcore.xquad.xml1.nsg13_lv_pmos[ids] @n.xcore.xquad.xml1.nsg13_lv_pmos[gds]
print @n.xcore.xquad.xmu2.nsg13_lv_pmos[vgs] @n.xcore.xquad.xmu2.nsg13_lv_pmos[vds] @n.xcore.xquad.xmu2.nsg13_lv_pmos[vth] @n.xcore.xquad.xmu2.nsg13_lv_pmos[vdss] @n.xcore.xquad.xmu2.nsg13_lv_pmos[ids] @n.xcore.xquad.xmu2.nsg13_lv_pmos[gds]
.endc
.end
