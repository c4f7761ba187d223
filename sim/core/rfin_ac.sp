Input stage match and reverse path
.include $ROOT/build/figlo_rfin.spice

* supply and bench bias
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u

* RF source behind 50 ohm; tails held by sources that can carry a test voltage
Vrf rf_src 0 dc 0 ac 0
Rrf rf_src rf_in 50
Vtail_p vdd tail_p dc 0 ac 0
Vtail_n vdd tail_n dc 0 ac 0
Xrfin rf_in tail_p tail_n ib_rf vdd 0 figlo_rfin

.control
op
let gm_sum = @n.xrfin.xm1.nsg13_lv_nmos[gm]+@n.xrfin.xm1.nsg13_lv_nmos[gmb]+@n.xrfin.xm2.nsg13_lv_nmos[gm]
print gm_sum @n.xrfin.xm3.nsg13_lv_nmos[gm] -i(Vdd)

* drive the port: S11, input capacitance, differential tail transconductance
alter Vrf ac=2
ac lin 1 5.25e9 5.25e9
let s11_db = db(v(rf_in)-1)
let y_in = (2-v(rf_in))/50/v(rf_in)
let c_in = imag(y_in)/(2*pi*frequency)
let gm_diff = mag(i(Vtail_n)-i(Vtail_p))/mag(v(rf_in))
print s11_db real(y_in) c_in gm_diff

* drive each tail, then both, with the port terminated
alter Vrf ac=0
echo "reverse path from tail_p, dB at 2.6 and 5.2 GHz"
alter Vtail_p ac=1
alter Vtail_n ac=0
ac lin 1 2.6e9 2.6e9
let reverse_lo = db(v(rf_in))
print reverse_lo
ac lin 1 5.2e9 5.2e9
let reverse_2lo = db(v(rf_in))
print reverse_2lo

echo "reverse path from tail_n, dB at 2.6 and 5.2 GHz"
alter Vtail_p ac=0
alter Vtail_n ac=1
ac lin 1 2.6e9 2.6e9
let reverse_lo = db(v(rf_in))
print reverse_lo
ac lin 1 5.2e9 5.2e9
let reverse_2lo = db(v(rf_in))
print reverse_2lo

echo "reverse path from both tails, dB at 2.6 and 5.2 GHz"
alter Vtail_p ac=1
alter Vtail_n ac=1
ac lin 1 2.6e9 2.6e9
let reverse_lo = db(v(rf_in))
print reverse_lo
ac lin 1 5.2e9 5.2e9
let reverse_2lo = db(v(rf_in))
print reverse_2lo
.endc
.end
