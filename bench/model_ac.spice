OKEMIX model, input network and balun with the pairs' switching admittance
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -240

* PAIRS WHILE THE LO RUNS
* Each pair is its RF input admittance from the replicas of the LO run, and
* a current source that carries the tail's DC at the LO run's source voltage.
* The pairs' resistors are noiseless: the model takes the switches' noise
* from their own run.
.param gpair_a = 21m
.param cpair_a = 0.1p
.param gpair_b = 21m
.param cpair_b = 0.1p
.param vsource = 0.4
.param itail = 2.2m

* PROBES
* 1 mS at one source node at a time, for the impedances at RFA and RFB
.param probe_a = 0
.param probe_b = 0
.csparam fimage = {frf - 2 * fif}

* THE PAIRS' COMBINATION
* In either band the IF current is |c_A| / 2 times w = v(rfa) - k v(rfb),
* k = kr + j ki from the model's conversion coefficients. The AC parts of
* the node voltages are copied through ideal high-pass stages, j ki v(rfb) is
* a current ki v(rfb) into 1 / omega farad, and the copies load nothing.
.param kr = -1
.param ki = 0
Eac_a copy_a 0 rfa vss_die 1
Cac_a copy_a ac_a 1
Rac_a ac_a 0 1e9 noisy=0
Eac_b copy_b 0 rfb vss_die 1
Cac_b copy_b ac_b 1
Rac_b ac_b 0 1e9 noisy=0
Gj_rf 0 j_rf ac_b 0 {-ki}
Cj_rf j_rf 0 {1 / (2 * 3.14159265 * frf)}
Rj_rf j_rf 0 1e9 noisy=0
Gj_im 0 j_im ac_b 0 {-ki}
Cj_im j_im 0 {1 / (2 * 3.14159265 * (frf - 2 * fif))}
Rj_im j_im 0 1e9 noisy=0
Bw_rf w_rf 0 v = v(ac_a) - {kr} * v(ac_b) - v(j_rf)
Bw_im w_im 0 v = v(ac_a) - {kr} * v(ac_b) - v(j_im)
.csparam frf_run = {frf}

Vdd vdd 0 {vdd}
Xrf port rfa vdd_die vss_die okemix_board_rf
Xsupply vdd vdd_die vss_die okemix_board_supply
Xib vdd ib okemix_board_bias
Xtnet rfa rfb vss_die okemix_tnet
Xbias ib nb sa_t sb_t vss_die pdb vdd_die vss_die okemix_bias
Rw_ta sa_t rfa 0.2
Rw_tb sb_t rfb 0.2

Vpair pair_dc vss_die {vsource}
Ipair_a vdd_die rfa {itail}
Rpair_a rfa pair_dc {1 / gpair_a} noisy=0
Cpair_a rfa vss_die {cpair_a}
Ipair_b vdd_die rfb {itail}
Rpair_b rfb pair_dc {1 / gpair_b} noisy=0
Cpair_b rfb vss_die {cpair_b}
Rprobe_a rfa vss_die {1 / (probe_a + 1e-15)} noisy=0
Rprobe_b rfb vss_die {1 / (probe_b + 1e-15)} noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* At the RF and the image frequency, with no probe, then a probe at RFA, then at RFB.
foreach probe 0 1 2
  if $probe = 1
    alterparam probe_a = 1m
    reset
  end
  if $probe = 2
    alterparam probe_a = 0
    alterparam probe_b = 1m
    reset
  end
  ac lin 1 $&fimage $&fimage
  wrdata model_ac_image_{$probe}.txt v(rfa) v(rfb) v(vss_die) v(xrf.emf) l.xrf.lrf#branch
  destroy all
  ac lin 1 $&frf_run $&frf_run
  wrdata model_ac_rf_{$probe}.txt v(rfa) v(rfb) v(vss_die) v(xrf.emf) l.xrf.lrf#branch
  destroy all
end

* NOISE AT W IN EACH BAND, WITH NO PROBE
* The last argument asks for the share of each element in the output noise.
alterparam probe_b = 0
reset
noise v(w_rf) v.xrf.vrf lin 1 $&frf_run $&frf_run 1
print all > model_ac_noise_rf.txt
destroy all
noise v(w_im) v.xrf.vrf lin 1 $&fimage $&fimage 1
print all > model_ac_noise_image.txt
.endc
.end
