OKEMIX switch noise check, the unit noise sources into resistors
* The same sources as bench/switch_noise.spice, each scaled to 20 pA/sqrt(Hz)
* into 1 kohm of its own, so each node reads 4e-16 V^2/Hz. All four also drive
* one 1 kohm together, which reads 1.6e-15 V^2/Hz only if they are independent.
.param ts = 10p
.param sigma = {sqrt(1 / (2 * ts))}
.param density = 20p
Vunit_noise_1 unit_noise_1 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)
Vunit_noise_2 unit_noise_2 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)
Vunit_noise_3 unit_noise_3 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)
Vunit_noise_4 unit_noise_4 0 dc 0 trrandom(2 {ts} 0 {sigma} 0)

* ONE LOAD EACH
B1 0 out_1 I = v(unit_noise_1) * {density}
B2 0 out_2 I = v(unit_noise_2) * {density}
B3 0 out_3 I = v(unit_noise_3) * {density}
B4 0 out_4 I = v(unit_noise_4) * {density}
R1 out_1 0 1k
R2 out_2 0 1k
R3 out_3 0 1k
R4 out_4 0 1k

* ALL FOUR INTO ONE LOAD
Bsum 0 out_sum I = (v(unit_noise_1) + v(unit_noise_2) + v(unit_noise_3) + v(unit_noise_4)) * {density}
Rsum out_sum 0 1k

.param tstop = 1030n
.tran 10p {tstop} 0 10p

.control
set num_threads=1
run
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata switch_noise_check.txt v(out_1) v(out_2) v(out_3) v(out_4) v(out_sum)
.endc
.end
