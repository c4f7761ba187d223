IF amplifier gain, compression and offset at 50 MHz
.include $ROOT/build/figlo_ifamp.spice
.param amplitude=0.02

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ib_if 50u

* core IF nodes, 30 mV under vdd, 500 ohm and 0.5 pF each
vsource_p source_p 0 sin({vdd-0.03} {amplitude/2} 50e6 0 0 0)
vsource_n source_n 0 sin({vdd-0.03} {amplitude/2} 50e6 0 0 180)
rsource_p source_p mix_p 500
rsource_n source_n mix_n 500
ccore_p mix_p 0 0.5p
ccore_n mix_n 0 0.5p

x1 mix_p mix_n if_p if_n ib_if vdd vss figlo_ifamp

* baseband filter input
rload_p if_p 0 5k
rload_n if_n 0 5k
cload_p if_p 0 0.5p
cload_n if_n 0 0.5p

.save v(mix_p) v(mix_n) v(if_p) v(if_n) i(vsupply)

.control
let gains = vector(4)
let index = 0
foreach level 0.02 0.05 0.1 0.2
  alterparam amplitude = $level
  reset
  tran 10p 40n 0 20p

  * take the 50 MHz and 150 MHz terms over the window from 20 to 40 ns
  let input = v(mix_p)-v(mix_n)
  let output = v(if_p)-v(if_n)
  let phase = 2*pi*50e6*time
  let input_c = input*cos(phase)
  let input_s = input*sin(phase)
  let output_c = output*cos(phase)
  let output_s = output*sin(phase)
  let third_c = output*cos(3*phase)
  let third_s = output*sin(3*phase)
  meas tran input_c_int integ input_c from=20n to=40n
  meas tran input_s_int integ input_s from=20n to=40n
  meas tran output_c_int integ output_c from=20n to=40n
  meas tran output_s_int integ output_s from=20n to=40n
  meas tran third_c_int integ third_c from=20n to=40n
  meas tran third_s_int integ third_s from=20n to=40n
  meas tran output_mean avg output from=20n to=40n
  meas tran supply_mean avg i(vsupply) from=20n to=40n
  let input_peak = sqrt(input_c_int^2+input_s_int^2)/10n
  let output_peak = sqrt(output_c_int^2+output_s_int^2)/10n
  let third_peak = sqrt(third_c_int^2+third_s_int^2)/10n
  let gain_db = db(output_peak/input_peak)
  let third_dbc = db(third_peak/output_peak)
  let offset_mv = output_mean*1e3
  let supply_ma = -supply_mean*1e3
  let gains[index] = gain_db
  echo "input level $level V peak differential"
  print input_peak output_peak gain_db third_dbc offset_mv supply_ma
  let index = index+1
end

* compare each level with the smallest
let compression_50mv_db = gains[0]-gains[1]
let compression_100mv_db = gains[0]-gains[2]
let compression_200mv_db = gains[0]-gains[3]
print compression_50mv_db compression_100mv_db compression_200mv_db
.endc
.end
