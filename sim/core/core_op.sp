Core operating point
.include $ROOT/spice/figlo_inductor.spice

* supply and bench bias
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u

* RF port terminated, LO held with lo0 and lo90 low
Rrf rf_in 0 50
Vlo0 lo0 0 0
Vlo90 lo90 0 0
Vlo180 lo180 0 {vdd}
Vlo270 lo270 0 {vdd}

Xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd 0 figlo_rfcore
* feed each tail through an ammeter
Xtank_p vdd tank_p figlo_inductor
Xtank_n vdd tank_n figlo_inductor
Vtail_p tank_p tail_p 0
Vtail_n tank_n tail_n 0
XCif_p mix_p 0 cap_cmim w=4.47u l=4.47u
XCif_n mix_n 0 cap_cmim w=4.47u l=4.47u

.control
op
echo "nodes"
print v(xrfcore.xrfin.input) v(xrfcore.xrfin.gate_cg) v(xrfcore.xrfin.bias_cg) v(ib_rf) v(xrfcore.xrfin.gate_input) v(xrfcore.xrfin.gate_tail)
print v(xrfcore.xrfin.replica) v(xrfcore.xrfin.mirror) v(tail_p) v(tail_n) v(mix_p) v(mix_n)
print vdd-v(xrfcore.xrfin.gate_cg) vdd-v(xrfcore.xrfin.bias_cg) vdd-v(ib_rf) vdd-v(xrfcore.xrfin.gate_input) vdd-v(xrfcore.xrfin.gate_tail)
print -i(Vdd)

* compare the tail currents
let tail_p_ma = i(Vtail_p)*1e3
let tail_n_ma = i(Vtail_n)*1e3
let tail_ratio = i(Vtail_n)/i(Vtail_p)
print tail_p_ma tail_n_ma tail_ratio v(xrfcore.xrfin.cascode)

* print each device: vgs, vds, vth, vdsat, id, gm, gds
print @n.xrfcore.xrfin.xm1.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xm1.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm1.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xm1.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xm1.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xm1.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xm1.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xm4.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xm4.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm4.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xm4.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xm4.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xm4.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xm4.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xmb.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xmb.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xmb.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xmb.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xmb.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xmb.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xmb.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xmc.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xmc.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xmc.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xmc.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xmc.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xmc.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xmc.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xm1r.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xm1r.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm1r.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xm1r.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xm1r.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xm1r.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xm1r.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xm2r.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xm2r.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm2r.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xm2r.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xm2r.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xm2r.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xm2r.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xm2s.nsg13_lv_nmos[vgs] @n.xrfcore.xrfin.xm2s.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm2s.nsg13_lv_nmos[vth] @n.xrfcore.xrfin.xm2s.nsg13_lv_nmos[vdss] @n.xrfcore.xrfin.xm2s.nsg13_lv_nmos[ids] @n.xrfcore.xrfin.xm2s.nsg13_lv_nmos[gm] @n.xrfcore.xrfin.xm2s.nsg13_lv_nmos[gds]
print @n.xrfcore.xrfin.xmp.nsg13_lv_pmos[vgs] @n.xrfcore.xrfin.xmp.nsg13_lv_pmos[vds] @n.xrfcore.xrfin.xmp.nsg13_lv_pmos[vth] @n.xrfcore.xrfin.xmp.nsg13_lv_pmos[vdss] @n.xrfcore.xrfin.xmp.nsg13_lv_pmos[ids] @n.xrfcore.xrfin.xmp.nsg13_lv_pmos[gds]
print @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[vgs] @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[vds] @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[vth] @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[vdss] @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[ids] @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[gds]
print @n.xrfcore.xquad.xmu1.nsg13_lv_pmos[vgs] @n.xrfcore.xquad.xmu1.nsg13_lv_pmos[vds] @n.xrfcore.xquad.xmu1.nsg13_lv_pmos[vth] @n.xrfcore.xquad.xmu1.nsg13_lv_pmos[vdss] @n.xrfcore.xquad.xmu1.nsg13_lv_pmos[ids] @n.xrfcore.xquad.xmu1.nsg13_lv_pmos[gds]
print @n.xrfcore.xquad.xml1.nsg13_lv_pmos[vgs] @n.xrfcore.xquad.xml1.nsg13_lv_pmos[vds] @n.xrfcore.xquad.xml1.nsg13_lv_pmos[vth] @n.xrfcore.xquad.xml1.nsg13_lv_pmos[vdss] @n.xrfcore.xquad.xml1.nsg13_lv_pmos[ids] @n.xrfcore.xquad.xml1.nsg13_lv_pmos[gds]
print @n.xrfcore.xquad.xmu2.nsg13_lv_pmos[vgs] @n.xrfcore.xquad.xmu2.nsg13_lv_pmos[vds] @n.xrfcore.xquad.xmu2.nsg13_lv_pmos[vth] @n.xrfcore.xquad.xmu2.nsg13_lv_pmos[vdss] @n.xrfcore.xquad.xmu2.nsg13_lv_pmos[ids] @n.xrfcore.xquad.xmu2.nsg13_lv_pmos[gds]
* print saturation margins, Vds - Vdsat
let margin_m2 = @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vds] - @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vdss]
let margin_m3 = @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vds] - @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vdss]
let margin_mq = @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[vds] - @n.xrfcore.xrfin.xmq.nsg13_lv_pmos[vdss]
print margin_m2 margin_m3 margin_mq
.endc
.end
