Input stage saturation margins at -22 dBm
.param tlo={1/2.6e9} tedge=30p lowfrac=0.47 arf=50.2m
.include $ROOT/spice/figlo_inductor.spice

* supply and bench bias
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u

* RF source behind 50 ohm, -22 dBm available
Vrf rf_src 0 dc 0 sin(0 {arf} 5.25g)
Rrf rf_src rf_in 50

* LO phases, 47% low, through 50 ohm
Vlo0 src0 0 pulse({vdd} 0 {0.1n} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Vlo90 src90 0 pulse({vdd} 0 {0.1n+tlo/4} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Vlo180 src180 0 pulse({vdd} 0 {0.1n+tlo/2} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Vlo270 src270 0 pulse({vdd} 0 {0.1n+3*tlo/4} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Rlo0 src0 lo0 50
Rlo90 src90 lo90 50
Rlo180 src180 lo180 50
Rlo270 src270 lo270 50

* input stage and core, each tail through an ammeter
Xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd 0 figlo_rfcore
Xtank_p vdd tank_p figlo_inductor
Xtank_n vdd tank_n figlo_inductor
Vtail_p tank_p tail_p 0
Vtail_n tank_n tail_n 0
Cwire_p tail_p 0 15f
Cwire_n tail_n 0 15f
XCif_p mix_p 0 cap_cmim w=4.47u l=4.47u
XCif_n mix_n 0 cap_cmim w=4.47u l=4.47u

.save v(rf_in) i(Vtail_p) i(Vtail_n)
.save @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vdss]
.save @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vds] @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vdss]

.control
op
let dc_m2 = (@n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vds] - @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vdss])*1e3
let dc_m3 = (@n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vds] - @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vdss])*1e3
echo "margin_dc_m2_mv = $&dc_m2"
echo "margin_dc_m3_mv = $&dc_m3"

* settle 10 ns, then take the margins over 2 ns (ten RF cycles)
tran 2p 12n 10n 2p
let m2 = @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vds] - @n.xrfcore.xrfin.xm2.nsg13_lv_nmos[vdss]
let m3 = @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vds] - @n.xrfcore.xrfin.xm3.nsg13_lv_nmos[vdss]
let peak_m2 = minimum(m2)*1e3
let peak_m3 = minimum(m3)*1e3
let port_peak = (maximum(v(rf_in)) - minimum(v(rf_in)))/2*1e3
let tail_p_ma = mean(i(Vtail_p))*1e3
let tail_n_ma = mean(i(Vtail_n))*1e3
let tail_ratio = tail_n_ma/tail_p_ma
echo "port_peak_mv = $&port_peak"
echo "margin_peak_m2_mv = $&peak_m2"
echo "margin_peak_m3_mv = $&peak_m3"
echo "tail_p_ma = $&tail_p_ma"
echo "tail_n_ma = $&tail_n_ma"
echo "tail_ratio = $&tail_ratio"
.endc
.end
