OKEMIX quad alone at DC, gates at VDD through its own resistors, 2.2 mA a pair
* The tail sinks are ideal current sources here (test stimulus). The drains sit
* at VDD through 0 V ammeters, as the IF coils hold them in the mixer, and the
* LO pins rest at 0 V through 50 ohm, so both gates are at VDD.

* SUPPLY AND LO PINS
Vdd vdd 0 {vdd}
Vlop lop_s 0 0
Vlon lon_s 0 0
Rlop lop_s lop 50
Rlon lon_s lon 50

* TAILS
Isa sa 0 2.2m
Isb sb 0 2.2m

* DRAIN AMMETERS
Vifp vdd ifp 0
Vifn vdd ifn 0

Xdut lop lon sa sb ifp ifn vdd vdd 0 okemix_quad

.control
set num_threads=1

* BOTH PAIRS ON
op
let sa_v = v(sa)
let sb_v = v(sb)
let ifp_ma = 1e3 * i(vifp)
let ifn_ma = 1e3 * i(vifn)
echo "sa_v = $&sa_v"
echo "sb_v = $&sb_v"
echo "ifp_ma = $&ifp_ma"
echo "ifn_ma = $&ifn_ma"

* SPLIT WITHIN EACH PAIR
* Only ifp and ifn are pins, and each collects one switch of each pair. With
* one pair's sink off, its source node rises to VDD and its switches carry no
* current, so the two ammeters read the two switches of the other pair.
alter isb dc = 0
op
set i1 = "$&i(vifp)"
set i2 = "$&i(vifn)"
alter isb dc = 2.2m
alter isa dc = 0
op
set i4 = "$&i(vifp)"
set i3 = "$&i(vifn)"
let split_a = 100 * abs($i1 - $i2) / ($i1 + $i2)
let split_b = 100 * abs($i4 - $i3) / ($i4 + $i3)
let quad_split_pct = split_a
if split_b > split_a
  let quad_split_pct = split_b
end
echo "quad_split_pct = $&quad_split_pct"
.endc
.end
