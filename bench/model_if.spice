OKEMIX model, IF node and its noise with the mixer at rest
.include spice/okemix.spice
.include bench/board.spice

.param frf = 2.6e9
.param prf = -240
.param lo_amp = 0
.param mode0 = 0
.param mode1 = 0
.param tmode = 1
.csparam fif_run = {fif}

Vdd vdd 0 {vdd}
Xboard vdd vdd_die vss_die rfa lop lon ib mode pd ifp ifn outp_die outn_die port outp outn okemix_board
Xdut vdd_die vss_die ib mode pd lop lon rfa ifp ifn outp_die outn_die okemix
Idrv ifn ifp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* IF NODE
alter @v.xboard.xrf.vrf[acmag] = 0
ac lin 1 $&fif_run $&fif_run
wrdata model_if.txt v(ifp) v(ifn)
destroy all

* NOISE AT THE LOAD
* The last argument asks for the share of each element in the output noise.
alter @idrv[acmag] = 0
alter @v.xboard.xrf.vrf[acmag] = 1
noise v(outp, outn) v.xboard.xrf.vrf lin 1 $&fif_run $&fif_run 1
setplot noise1
print all > model_noise.txt
.endc
.end
