Core gain against LO low time
.param tlo={1/2.6e9} tedge=30p lowfrac=0.47
.include $ROOT/spice/figlo_inductor.spice

* supply and bench bias
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u

* RF source behind 50 ohm, -40 dBm available
Vrf rf_src 0 dc 0 sin(0 6.325m 5.25g)
Rrf rf_src rf_port 50
Vport rf_port rf_in 0

* LO phases, 47% low, through 50 ohm
Vlo0 src0 0 pulse({vdd} 0 {0.1n} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Vlo90 src90 0 pulse({vdd} 0 {0.1n+tlo/4} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Vlo180 src180 0 pulse({vdd} 0 {0.1n+tlo/2} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Vlo270 src270 0 pulse({vdd} 0 {0.1n+3*tlo/4} {tedge} {tedge} {lowfrac*tlo-tedge} {tlo})
Rlo0 src0 lo0 50
Rlo90 src90 lo90 50
Rlo180 src180 lo180 50
Rlo270 src270 lo270 50

* input stage and core
Xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd 0 figlo_rfcore
Xtank_p vdd tail_p figlo_inductor
Xtank_n vdd tail_n figlo_inductor

* wire load estimate on the tails
Cwire_p tail_p 0 15f
Cwire_n tail_n 0 15f

* IF amplifier gates, about 30 fF each
XCif_p mix_p 0 cap_cmim w=4.47u l=4.47u
XCif_n mix_n 0 cap_cmim w=4.47u l=4.47u

.save v(mix_p) v(mix_n) v(tail_p) v(tail_n) v(rf_in) i(Vport) i(Vdd)

.control
* run 47% low time (break before make), then 53% (paths overlap)
foreach frac 0.47 0.53
  alterparam lowfrac=$frac
  reset
  tran 1p 40n 20n 2p
  linearize
  let vif = v(mix_p)-v(mix_n)-mean(v(mix_p)-v(mix_n))
  let vport = v(rf_in)-mean(v(rf_in))
  let ifr = 2*mean(vif*cos(2*pi*50e6*time))
  let ifi = 2*mean(vif*sin(2*pi*50e6*time))
  let vr = 2*mean(vport*cos(2*pi*5.25e9*time))
  let vi = 2*mean(vport*sin(2*pi*5.25e9*time))
  let gain_db = 20*log10(sqrt(ifr^2+ifi^2)/sqrt(vr^2+vi^2))
  echo "low time $frac: gain_db = $&gain_db"
end
.endc
.end
