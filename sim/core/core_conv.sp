Core conversion, compression and LO leakage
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
op
print v(xrfcore.xrfin.input) v(xrfcore.xrfin.gate_cg) v(xrfcore.xrfin.bias_cg) v(ib_rf) v(xrfcore.xrfin.gate_input) v(xrfcore.xrfin.gate_tail) v(xrfcore.xrfin.replica) v(xrfcore.xrfin.mirror) v(tail_p) v(tail_n) v(mix_p) v(mix_n)
print -i(Vdd)

* run -40 dBm, -22 dBm, then the RF source off
foreach amp 6.325m 50.2m 0
  alter @Vrf[sin] = [ 0 $amp 5.25g ]
  tran 1p 40n 20n 2p
  linearize
  echo "run: RF source amplitude $amp V"

  * DFT over the 20 ns window
  let wif = 2*pi*50e6
  let wrf = 2*pi*5.25e9
  let w2lo = 2*pi*5.2e9
  let wlo = 2*pi*2.6e9
  * remove the DC first, since the window holds both end points
  let vif = v(mix_p)-v(mix_n)-mean(v(mix_p)-v(mix_n))
  let vport = v(rf_in)-mean(v(rf_in))
  let iport = i(Vport)-mean(i(Vport))
  let vtail = v(tail_p)-mean(v(tail_p))
  let ifr = 2*mean(vif*cos(wif*time))
  let ifi = -2*mean(vif*sin(wif*time))
  let vr = 2*mean(vport*cos(wrf*time))
  let vi = -2*mean(vport*sin(wrf*time))
  let ir = 2*mean(iport*cos(wrf*time))
  let ii = -2*mean(iport*sin(wrf*time))
  let if_amp = sqrt(ifr^2+ifi^2)
  let port_amp = sqrt(vr^2+vi^2)

  * gain and input match
  let gain_db = 20*log10(if_amp/(port_amp+1e-12))
  let s11_db = 10*log10(((vr-50*ir)^2+(vi-50*ii)^2)/((vr+50*ir)^2+(vi+50*ii)^2+1e-30))
  let g_in = (ir*vr+ii*vi)/(vr^2+vi^2+1e-30)
  let c_in = (ii*vr-ir*vi)/(vr^2+vi^2+1e-30)/wrf

  * tail swing and 2 fLO ripple
  let vcm = (v(tail_p)+v(tail_n))/2-mean((v(tail_p)+v(tail_n))/2)
  let vdm = v(tail_p)-v(tail_n)-mean(v(tail_p)-v(tail_n))
  let tail_rf = sqrt((2*mean(vtail*cos(wrf*time)))^2+(2*mean(vtail*sin(wrf*time)))^2)
  let ripple_cm = sqrt((2*mean(vcm*cos(w2lo*time)))^2+(2*mean(vcm*sin(w2lo*time)))^2)
  let ripple_dm = sqrt((2*mean(vdm*cos(w2lo*time)))^2+(2*mean(vdm*sin(w2lo*time)))^2)

  * LO leakage at rf_in, isolation against 0 dBm
  let leak_lo = sqrt((2*mean(vport*cos(wlo*time)))^2+(2*mean(vport*sin(wlo*time)))^2)
  let leak_2lo = sqrt((2*mean(vport*cos(w2lo*time)))^2+(2*mean(vport*sin(w2lo*time)))^2)
  let iso_lo_db = -10*log10(leak_lo^2/100/1e-3+1e-30)
  let iso_2lo_db = -10*log10(leak_2lo^2/100/1e-3+1e-30)
  let idd = -mean(i(Vdd))
  let offset = mean(v(mix_p)-v(mix_n))
  print if_amp port_amp gain_db s11_db g_in c_in tail_rf
  print ripple_cm ripple_dm leak_lo leak_2lo iso_lo_db iso_2lo_db idd offset
end
.endc
.end
