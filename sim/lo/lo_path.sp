LO path at 0 dBm
.include $ROOT/build/figlo_losplit.spice
.include $ROOT/build/figlo_polyphase.spice
.include $ROOT/build/figlo_lobuf.spice
.include $ROOT/build/figlo_quad.spice

* supplies, one source per block
vsplit vdd_split 0 {vdd}
vbuf0 vdd_buf0 0 {vdd}
vbuf1 vdd_buf1 0 {vdd}
vbuf2 vdd_buf2 0 {vdd}
vbuf3 vdd_buf3 0 {vdd}
vgate vdd_gate 0 {vdd}
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib_lo 100u

* LO source, 0 dBm available from 50 ohm
vlo src 0 dc 0 sin(0 0.6325 2.6e9)
rsrc src lo_in 50

xsplit lo_in lo_p lo_n ib_lo vdd_split 0 figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 figlo_polyphase
xbuf0 ph0 lo180 lo0 vdd_buf0 0 figlo_lobuf
xbuf1 ph90 lo270 lo90 vdd_buf1 0 figlo_lobuf
xbuf2 ph180 lo0 lo180 vdd_buf2 0 figlo_lobuf
xbuf3 ph270 lo90 lo270 vdd_buf3 0 figlo_lobuf

* quad as the gate load, tails and outputs at vdd
xquad vdd_gate vdd_gate lo0 lo90 lo180 lo270 vdd_gate vdd_gate vdd_gate 0 figlo_quad

* channel wire estimates
cw_lo_in lo_in 0 10f
cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_ph0 ph0 0 5f
cw_ph90 ph90 0 5f
cw_ph180 ph180 0 5f
cw_ph270 ph270 0 5f
cw_lo0 lo0 0 20f
cw_lo90 lo90 0 20f
cw_lo180 lo180 0 20f
cw_lo270 lo270 0 20f

.tran 2.5p 40n 0 2.5p
.save v(src) v(lo_in) v(lo_p) v(lo_n) v(ph0) v(ph90) v(ph180) v(ph270)
.save v(xbuf0.gate_n1) v(xbuf0.stage1) v(xbuf0.gate_n2) v(xbuf0.stage2) v(xbuf0.gate3) v(xbuf0.stage3) v(xbuf0.sliced)
.save v(xbuf1.gate_n1) v(xbuf1.stage1) v(xbuf1.gate_n2) v(xbuf1.stage2) v(xbuf1.gate3) v(xbuf1.stage3) v(xbuf1.sliced)
.save v(lo0) v(lo90) v(lo180) v(lo270) v(vdd_split)
.save i(vsplit) i(vbuf0) i(vbuf1) i(vbuf2) i(vbuf3) i(vbias)

.control
run
linearize
let f = 2.6e9
let first = 8000
let last = 15999
let tw = time[first,last]
let cw = cos(2*pi*f*tw)
let sw = sin(2*pi*f*tw)
let c2 = cos(4*pi*f*tw)
let s2 = sin(4*pi*f*tw)
let vd = v(vdd_split)[0]
let half = vd/2

* fundamental and second harmonic of the analog nodes
foreach node lo_p lo_n ph0 ph90 ph180 ph270
  let x = v($node)[first,last]
  let a1 = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
  let a2 = 2*sqrt(mean(x*c2)^2 + mean(x*s2)^2)
  let h2 = a2/a1
  echo "amp $node fund $&a1 second $&a2 ratio $&h2"
end

* gain of each stage of the I and Q buffers at the LO fundamental
foreach node xbuf0.gate_n1 xbuf0.stage1 xbuf0.gate_n2 xbuf0.stage2 xbuf0.gate3 xbuf0.stage3 xbuf0.sliced xbuf1.gate_n1 xbuf1.stage1 xbuf1.gate_n2 xbuf1.stage2 xbuf1.gate3 xbuf1.stage3 xbuf1.sliced
  let x = v($node)[first,last]
  let a1 = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
  let dc = mean(x)
  echo "stage $node fund $&a1 mean $&dc"
end

* input match from port voltage and current
let vp = v(lo_in)[first,last]
let ip = (v(src)[first,last] - vp)/50
let vre = mean(vp*cw)
let vim = -mean(vp*sw)
let ire = mean(ip*cw)
let iim = -mean(ip*sw)
let den = ire^2 + iim^2
let zre = (vre*ire + vim*iim)/den
let zim = (vim*ire - vre*iim)/den
let gre = ((zre-50)*(zre+50) + zim^2)/((zre+50)^2 + zim^2)
let gim = (zim*(zre+50) - (zre-50)*zim)/((zre+50)^2 + zim^2)
let s11 = 10*log10(gre^2 + gim^2)
echo "s11 zin $&zre $&zim s11_db $&s11"

* low time, phase and 20-80% edges of each gate
foreach node lo0 lo90 lo180 lo270
  let x = v($node)[first,last]
  let low = mean(x lt half)
  let pre = mean(x*cw)
  let pim = -mean(x*sw)
  let ph = 180/pi*atan(pim/pre)
  let ph = ph + 180*(pre lt 0)
  let top = vecmax(x)
  let bottom = vecmin(x)
  echo "gate $node low $&low phase $&ph max $&top min $&bottom"
  let lv = 0.2*vd
  let hv = 0.8*vd
  meas tran fa when v($node)=$&hv fall=1 td=30n
  meas tran fb when v($node)=$&lv fall=1 td=30n
  meas tran ra when v($node)=$&lv rise=1 td=30n
  meas tran rb when v($node)=$&hv rise=1 td=30n
  let tf = fb - fa
  let tr = rb - ra
  echo "edge $node fall $&tf rise $&tr"
end

* supply current per block over the window
foreach src vsplit vbuf0 vbuf1 vbuf2 vbuf3 vbias
  let ix = -mean(i($src)[first,last])
  echo "current $src $&ix"
end
let itotal = -mean(i(vsplit)[first,last]) - mean(i(vbuf0)[first,last]) - mean(i(vbuf1)[first,last]) - mean(i(vbuf2)[first,last]) - mean(i(vbuf3)[first,last]) - mean(i(vbias)[first,last])
echo "current total $&itotal"
.endc
.end
