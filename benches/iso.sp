FIGLO LO-to-RF isolation and IF offset
.include $ROOT/spice/figlo_inductor.spice
.include $ROOT/spice/figlo.spice

* injected current for the reverse-path AC run, 1 mA into each tail
.param inj_n=1m

vdd vdd 0 {vdd}
ibrf vdd ib_rf 100u
iblo vdd ib_lo 100u
ibif vdd ib_if 50u

* RF port terminated in 50 ohm
rrf rf_in 0 50

* 50 ohm LO source, 0 dBm
vlo lo_src 0 dc 0 sin(0 632.5m 2.6e9)
rlo lo_src lo_in 50

* baseband filter input
rlp if_p 0 5k
clp if_p 0 0.5p
rln if_n 0 5k
cln if_n 0 0.5p

xdut rf_in lo_in if_p if_n ib_rf ib_lo ib_if vdd vdd vdd 0 0 0 figlo

* reverse-path probes, idle in the transient
itail_p 0 xdut.tail_p dc 0 ac 1m
itail_n 0 xdut.tail_n dc 0 ac {inj_n}

.control
set wr_singlescale
set wr_vecnames
save v(rf_in) v(if_p) v(if_n) v(xdut.tail_p) v(xdut.tail_n)

* leakage and offset with the LO on
tran 2.5p 40n 20n 2.5p
linearize
let port_v = v(rf_in)
let if_diff = v(if_p) - v(if_n)
let tail_p = v(xdut.tail_p)
let tail_n = v(xdut.tail_n)
wrdata iso.txt port_v if_diff tail_p tail_n

* reverse path from the tails to the RF port, common mode then differential
ac lin 27 2.6e9 5.2e9
let cm = mag(v(rf_in)) / mag(0.5 * (v(xdut.tail_p) + v(xdut.tail_n)))
let reverse_cm_lo_db = db(cm[0])
let reverse_cm_2lo_db = db(cm[26])
echo "reverse_cm_lo_db = $&reverse_cm_lo_db"
echo "reverse_cm_2lo_db = $&reverse_cm_2lo_db"
alterparam inj_n=-1m
reset
ac lin 27 2.6e9 5.2e9
let dm = mag(v(rf_in)) / mag(v(xdut.tail_p) - v(xdut.tail_n))
let reverse_dm_lo_db = db(dm[0])
let reverse_dm_2lo_db = db(dm[26])
echo "reverse_dm_lo_db = $&reverse_dm_lo_db"
echo "reverse_dm_2lo_db = $&reverse_dm_2lo_db"
.endc
.end
