IF amplifier two-tone intermodulation at 50 and 60 MHz
.include $ROOT/build/figlo_ifamp.spice
.param tone=0.05

* supply and bias
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ib_if 50u

* two tones of equal differential amplitude on the core IF nodes
vtone1_p tone_p 0 sin({vdd-0.03} {tone/2} 50e6 0 0 0)
vtone2_p source_p tone_p sin(0 {tone/2} 60e6 0 0 0)
vtone1_n tone_n 0 sin({vdd-0.03} {tone/2} 50e6 0 0 180)
vtone2_n source_n tone_n sin(0 {tone/2} 60e6 0 0 180)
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

.save v(mix_p) v(mix_n) v(if_p) v(if_n)

.control
tran 10p 120n 0 20p

* take each term over the common 100 ns period after 20 ns
let input = v(mix_p)-v(mix_n)
let output = v(if_p)-v(if_n)
foreach frequency 40e6 50e6 60e6 70e6
  let phase = 2*pi*$frequency*time
  let term_c = output*cos(phase)
  let term_s = output*sin(phase)
  let input_c = input*cos(phase)
  let input_s = input*sin(phase)
  meas tran term_c_int integ term_c from=20n to=120n
  meas tran term_s_int integ term_s from=20n to=120n
  meas tran input_c_int integ input_c from=20n to=120n
  meas tran input_s_int integ input_s from=20n to=120n
  let out_{$frequency} = sqrt(term_c_int^2+term_s_int^2)/50n
  let in_{$frequency} = sqrt(input_c_int^2+input_s_int^2)/50n
end

let tone_in = (in_50e6+in_60e6)/2
let tone_out = (out_50e6+out_60e6)/2
let im3_out = max(out_40e6, out_70e6)
let im3_dbc = db(im3_out/tone_out)
let iip3_peak = tone_in*sqrt(tone_out/im3_out)
let iip3_dbv = db(iip3_peak)
print tone_in tone_out out_40e6 out_70e6 im3_dbc iip3_peak iip3_dbv
.endc
.end
