LO splitter and polyphase into the buffer inputs
.include $ROOT/build/figlo_losplit.spice
.include $ROOT/build/figlo_polyphase.spice

.param level_db=0

* supplies
vsplit vdd_split 0 {vdd}
vbias vdd_bias 0 {vdd}
ibias vdd_bias ib_lo 100u

* LO source, available power level_db dBm from 50 ohm
vlo src 0 dc 0 sin(0 {0.6325*pwr(10, level_db/20)} 2.6e9)
rsrc src lo_in 50

xsplit lo_in lo_p lo_n ib_lo vdd_split 0 figlo_losplit
xpoly lo_p lo_n ph0 ph90 ph180 ph270 0 figlo_polyphase

* buffer inputs, an AC-coupled slicer of about 25 fF each
cbuf0 ph0 0 25f
cbuf90 ph90 0 25f
cbuf180 ph180 0 25f
cbuf270 ph270 0 25f

* channel wire estimates
cw_lo_in lo_in 0 10f
cw_lo_p lo_p 0 8f
cw_lo_n lo_n 0 8f
cw_ph0 ph0 0 5f
cw_ph90 ph90 0 5f
cw_ph180 ph180 0 5f
cw_ph270 ph270 0 5f

.tran 2.5p 30n 0 2.5p
.save v(src) v(lo_in) v(lo_p) v(lo_n) v(ph0) v(ph90) v(ph180) v(ph270)
.save v(xsplit.out1) v(xsplit.out3) v(xsplit.b_p) v(xsplit.b_n) v(xsplit.tail)
.save i(vsplit) i(vbias)

.control
run
linearize
let f = 2.6e9
let first = 4000
let last = 11999
let tw = time[first,last]
let cw = cos(2*pi*f*tw)
let sw = sin(2*pi*f*tw)
let c2 = cos(4*pi*f*tw)
let s2 = sin(4*pi*f*tw)
let c3 = cos(6*pi*f*tw)
let s3 = sin(6*pi*f*tw)

* fundamental, phase, second and third harmonic of each node
foreach node xsplit.out1 xsplit.out3 xsplit.b_p xsplit.b_n xsplit.tail lo_p lo_n ph0 ph90 ph180 ph270
  let x = v($node)[first,last]
  let re = mean(x*cw)
  let im = -mean(x*sw)
  let a1 = 2*sqrt(re^2 + im^2)
  let ph = 180/pi*atan(im/re) + 180*(re lt 0)
  let h2 = 2*sqrt(mean(x*c2)^2 + mean(x*s2)^2)/a1
  let h3 = 2*sqrt(mean(x*c3)^2 + mean(x*s3)^2)/a1
  let dc = mean(x)
  let bottom = vecmin(x)
  let top = vecmax(x)
  echo "amp $node fund $&a1 phase $&ph second $&h2 third $&h3 mean $&dc min $&bottom max $&top"
end

* phasors of the four outputs
let x = v(ph0)[first,last]
let p0 = 180/pi*atan(-mean(x*sw)/mean(x*cw)) + 180*(mean(x*cw) lt 0)
let a0 = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(ph90)[first,last]
let p1 = 180/pi*atan(-mean(x*sw)/mean(x*cw)) + 180*(mean(x*cw) lt 0)
let a1 = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(ph180)[first,last]
let p2 = 180/pi*atan(-mean(x*sw)/mean(x*cw)) + 180*(mean(x*cw) lt 0)
let a2 = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(ph270)[first,last]
let p3 = 180/pi*atan(-mean(x*sw)/mean(x*cw)) + 180*(mean(x*cw) lt 0)
let a3 = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)

* steps between neighbouring phases, each folded into 0 to 360 degrees
let d01 = p0 - p1
let d01 = d01 - 360*floor(d01/360)
let d12 = p1 - p2
let d12 = d12 - 360*floor(d12/360)
let d23 = p2 - p3
let d23 = d23 - 360*floor(d23/360)
let d30 = p3 - p0
let d30 = d30 - 360*floor(d30/360)
let e01 = abs(d01 - 90)
let e12 = abs(d12 - 90)
let e23 = abs(d23 - 90)
let e30 = abs(d30 - 90)
let quad = e01
let quad = quad + (e12 - quad)*(e12 gt quad)
let quad = quad + (e23 - quad)*(e23 gt quad)
let quad = quad + (e30 - quad)*(e30 gt quad)
echo "steps 0-90 $&d01 90-180 $&d12 180-270 $&d23 270-0 $&d30"
echo "quadrature_error_deg $&quad"

* amplitude spread, largest over smallest less one
let amax = a0
let amax = amax + (a1 - amax)*(a1 gt amax)
let amax = amax + (a2 - amax)*(a2 gt amax)
let amax = amax + (a3 - amax)*(a3 gt amax)
let amin = a0
let amin = amin + (a1 - amin)*(a1 lt amin)
let amin = amin + (a2 - amin)*(a2 lt amin)
let amin = amin + (a3 - amin)*(a3 lt amin)
let spread = 100*(amax/amin - 1)
echo "amplitude min $&amin max $&amax spread_pct $&spread"

* balance of lo_p against lo_n
let x = v(lo_p)[first,last]
let pp = 180/pi*atan(-mean(x*sw)/mean(x*cw)) + 180*(mean(x*cw) lt 0)
let ap = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let x = v(lo_n)[first,last]
let pn = 180/pi*atan(-mean(x*sw)/mean(x*cw)) + 180*(mean(x*cw) lt 0)
let an = 2*sqrt(mean(x*cw)^2 + mean(x*sw)^2)
let dpn = pp - pn
let dpn = dpn - 360*floor(dpn/360) - 180
let ratio = ap/an
echo "balance phase_error_deg $&dpn amplitude_ratio $&ratio"
let ycm = (v(lo_p)[first,last] + v(lo_n)[first,last])/2
let cm1 = 2*sqrt(mean(ycm*cw)^2 + mean(ycm*sw)^2)
let cm2 = 2*sqrt(mean(ycm*c2)^2 + mean(ycm*s2)^2)
echo "output common fund $&cm1 second $&cm2"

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
let s11 = 10*log10(((zre-50)^2 + zim^2)/((zre+50)^2 + zim^2))
echo "s11 zin $&zre $&zim s11_db $&s11"

* supply current over the window
let isplit = -mean(i(vsplit)[first,last])
let ibench = -mean(i(vbias)[first,last])
echo "current splitter $&isplit bench_bias $&ibench"
.endc
.end
