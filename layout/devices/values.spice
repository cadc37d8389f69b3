OKEMIX device check, resistor and MIM values and drain currents

Vres ra 0 dc 1
Xr40 ra 0 0 dev_res_40
Xr1p2 rb 0 0 dev_res_1p2
Vr1p2 rb 0 dc 1
Xr4p48 rc 0 0 dev_res_4p48
Vr4p48 rc 0 dc 1

Vc20 ca 0 dc 0 ac 1
Xc20 ca 0 dev_mim_20
Vc30 cb 0 dc 0 ac 1
Xc30 cb 0 dev_mim_30
Vc50 cc 0 dc 0 ac 1
Xc50 cc 0 dev_mim_50p8

Vdd vdd 0 {vdd}
Vmid mid 0 dc 0.6
Vn56 dn56 0 dc 0.6
Xn56 dn56 mid 0 0 dev_nfet_56
Vn391 dn391 0 dc 0.6
Xn391 dn391 mid 0 0 dev_nfet_391
Vn8p5 dn8p5 0 dc 0.6
Xn8p5 dn8p5 mid 0 0 dev_nfet_8p5
Vn1 dn1 0 dc 0.6
Xn1 dn1 vdd 0 0 dev_nfet_1
Vsa dsa 0 dc 0.6
Vsb dsb 0 dc 0.6
Xsplit dsa dsb vdd vdd 0 0 dev_nfet_split
Vp400 dp400 0 dc 0.6
Xp400 dp400 0 vdd vdd dev_pfet_400
Vp200 dp200 0 dc 0.6
Xp200 dp200 0 vdd vdd dev_pfet_200
Vp2 dp2 0 dc 0.6
Xp2 dp2 0 vdd vdd dev_pfet_2

.control
set num_threads=1
op
let res_40_ohm = 1 / (-i(Vres))
let res_1p2_ohm = 1 / (-i(Vr1p2))
let res_4p48_ohm = 1 / (-i(Vr4p48))
let id_n56_ua = -i(Vn56) * 1e6
let id_n391_ua = -i(Vn391) * 1e6
let id_n8p5_ua = -i(Vn8p5) * 1e6
let id_n1_ua = -i(Vn1) * 1e6
let id_split_a_ua = -i(Vsa) * 1e6
let id_split_b_ua = -i(Vsb) * 1e6
let id_p400_ua = i(Vp400) * 1e6
let id_p200_ua = i(Vp200) * 1e6
let id_p2_ua = i(Vp2) * 1e6
print res_40_ohm res_1p2_ohm res_4p48_ohm
print id_n56_ua id_n391_ua id_n8p5_ua id_n1_ua id_split_a_ua id_split_b_ua id_p400_ua id_p200_ua id_p2_ua
ac lin 1 1e6 1e6
let mim_20_pf = imag(-i(Vc20)) / (2 * pi * 1e6) * 1e12
let mim_30_pf = imag(-i(Vc30)) / (2 * pi * 1e6) * 1e12
let mim_50p8_pf = imag(-i(Vc50)) / (2 * pi * 1e6) * 1e12
print mim_20_pf mim_30_pf mim_50p8_pf
.endc
.end
