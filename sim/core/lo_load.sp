LO load of the core per phase
.param tlo={1/2.6e9} tedge=30p low={0.48*tlo}
.include $ROOT/spice/figlo_inductor.spice

* supply and bench bias, RF port terminated
Vdd vdd 0 {vdd}
Ibias vdd ib_rf 100u
Rrf rf_in 0 50

* LO phases, 48% low, through 40 ohm as in rfcore
Vlo0 src0 0 pulse({vdd} 0 0 {tedge} {tedge} {low-tedge} {tlo})
Vlo90 src90 0 pulse({vdd} 0 {tlo/4} {tedge} {tedge} {low-tedge} {tlo})
Vlo180 src180 0 pulse({vdd} 0 {tlo/2} {tedge} {tedge} {low-tedge} {tlo})
Vlo270 src270 0 pulse({vdd} 0 {3*tlo/4} {tedge} {tedge} {low-tedge} {tlo})
Rlo0 src0 lo0 40
Rlo90 src90 lo90 40
Rlo180 src180 lo180 40
Rlo270 src270 lo270 40

* input stage and core, no lead estimates on the phases
Xrfcore rf_in lo0 lo90 lo180 lo270 mix_p mix_n tail_p tail_n ib_rf vdd 0 figlo_rfcore
Xtank_p vdd tail_p figlo_inductor
Xtank_n vdd tail_n figlo_inductor
XCif_p mix_p 0 cap_cmim w=4.47u l=4.47u
XCif_n mix_n 0 cap_cmim w=4.47u l=4.47u

.save i(Vlo0) i(Vlo90) i(Vlo180) i(Vlo270) v(lo0)

.csparam tlo={tlo}
.csparam low={low}
.csparam supply={vdd}

.control
tran 0.5p 6n 0 0.5p

* Take the charge of each phase's rising and falling edge in the 13th period.
* Each window spans a fifth of the period from the edge, so the opposite
* phase's edge 20 ps later is inside it and its coupling counts as it does
* in the channel.
let quarter = 0
foreach source vlo0 vlo90 vlo180 vlo270
  let fall = 12*tlo + quarter*tlo/4 - 5e-12
  let fall_end = fall + tlo/5
  let rise = fall + low
  let rise_end = rise + tlo/5
  meas tran q_rise_$source integ i($source) from=$&rise to=$&rise_end
  meas tran q_fall_$source integ i($source) from=$&fall to=$&fall_end
  let quarter = quarter + 1
end

* print each phase's switched capacitance in fF
foreach source vlo0 vlo90 vlo180 vlo270
  let c_rise_$source = -1e15*q_rise_$source/supply
  let c_fall_$source = 1e15*q_fall_$source/supply
  print c_rise_$source c_fall_$source
end
.endc
.end
