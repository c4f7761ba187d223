IF amplifier operating point and input capacitance
.include $ROOT/build/figlo_ifamp.spice

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ib_if 50u

* core IF nodes, 30 mV under vdd, 500 ohm and 0.5 pF each
vsource_p source_p 0 dc {vdd-0.03} ac 0.5 0
vsource_n source_n 0 dc {vdd-0.03} ac 0.5 180
rsource_p source_p core_p 500
rsource_n source_n core_n 500
ccore_p core_p 0 0.5p
ccore_n core_n 0 0.5p
vprobe_p core_p mix_p 0
vprobe_n core_n mix_n 0

x1 mix_p mix_n if_p if_n ib_if vdd vss figlo_ifamp

* baseband filter input
rload_p if_p 0 5k
rload_n if_n 0 5k
cload_p if_p 0 0.5p
cload_n if_n 0 0.5p

.control
op

echo "node voltages"
print v(mix_p) v(x1.source_p) v(x1.source_n) v(x1.tail) v(if_p) v(if_n) v(ib_if)
let supply_ma = -i(vsupply)*1e3
let loads_ma = (v(if_p)+v(if_n))/5k*1e3
let offset_mv = (v(if_p)-v(if_n))*1e3
print supply_ma loads_ma offset_mv

echo "headroom"
let bias_margin = v(vdd)-v(ib_if)
let drop_p = v(vdd)-v(if_p)
let drop_n = v(vdd)-v(if_n)
print bias_margin drop_p drop_n

echo "devices: one pair instance of nine, tail, reference, bleed, bleed reference"
foreach dev n.x1.xm1a.nsg13_lv_nmos n.x1.xm2a.nsg13_lv_nmos n.x1.xm3.nsg13_lv_nmos n.x1.xm4.nsg13_lv_nmos n.x1.xm8.nsg13_lv_pmos n.x1.xm6.nsg13_lv_pmos
  let ids = @{$dev}[ids]
  let vgs = @{$dev}[vgs]
  let vds = @{$dev}[vds]
  let vdss = @{$dev}[vdss]
  let vth = @{$dev}[vth]
  let gm = @{$dev}[gm]
  let gds = @{$dev}[gds]
  let sat_margin = vds-vdss
  echo $dev
  print ids vgs vds vdss vth gm gds sat_margin
end

* take the input capacitance from the differential admittance at 50 MHz
ac lin 1 50e6 50e6
let cin_p = imag(i(vprobe_p)/v(mix_p))/(2*pi*50e6)
let cin_n = imag(i(vprobe_n)/v(mix_n))/(2*pi*50e6)
let gain_ac_db = db((v(if_p)-v(if_n))/(v(mix_p)-v(mix_n)))
print cin_p cin_n gain_ac_db
.endc
.end
