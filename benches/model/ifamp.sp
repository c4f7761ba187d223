FIGLO model block run: IF amplifier alone
* The model bench sets cm, the input common mode, and the control
* variables small, large and tone, the differential input peaks. The
* second tone is off until the two-tone run.
.param cm=1.17 amplitude=10m asecond=0

vsupply vdd 0 {vdd}
ibias vdd ib_if 50u

* core IF nodes: about 500 ohm and 0.5 pF each, as the quad leaves them
vsource_p source_p 0 dc {cm} sin({cm} {amplitude/2} 50e6) ac 0.5
vsource_n source_n 0 dc {cm} sin({cm} {-amplitude/2} 50e6) ac 0.5 180
vsecond_p second_p source_p dc 0 sin(0 {asecond/2} 60e6)
vsecond_n second_n source_n dc 0 sin(0 {-asecond/2} 60e6)
rsource_p second_p mix_p 500
rsource_n second_n mix_n 500
csource_p mix_p 0 0.5p
csource_n mix_n 0 0.5p

* wire loads as in the channel
cw_mix_p mix_p 0 10f
cw_mix_n mix_n 0 10f
cw_if_p if_p 0 10f
cw_if_n if_n 0 10f

xifamp mix_p mix_n if_p if_n ib_if vdd 0 figlo_ifamp

* baseband filter input
rlp if_p 0 5k
clp if_p 0 0.5p
rln if_n 0 5k
cln if_n 0 0.5p

.control
set wr_singlescale
set wr_vecnames
save v(mix_p) v(mix_n) v(if_p) v(if_n)

* gain against frequency from the operating point
ac dec 40 1e6 10e9
let gain = (v(if_p) - v(if_n)) / (v(mix_p) - v(mix_n))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ifamp_ac.txt gain_re gain_im

* gain and offset at the level of a -40 dBm input
alterparam amplitude = $small
reset
tran 10p 40n 20n 10p
linearize
let in_diff = v(mix_p) - v(mix_n)
let if_diff = v(if_p) - v(if_n)
wrdata ifamp_small.txt in_diff if_diff

* gain at the level of a -22 dBm input
alterparam amplitude = $large
reset
tran 10p 40n 20n 10p
linearize
let in_diff = v(mix_p) - v(mix_n)
let if_diff = v(if_p) - v(if_n)
wrdata ifamp_large.txt in_diff if_diff

* two tones at 50 and 60 MHz, each at the core's two-tone level
alterparam amplitude = $tone
alterparam asecond = $tone
reset
tran 10p 120n 20n 10p
linearize
let in_diff = v(mix_p) - v(mix_n)
let if_diff = v(if_p) - v(if_n)
wrdata ifamp_two_tone.txt in_diff if_diff
.endc
.end
