OKEMIX model, one switch of the quad, DC curves and channel noise
.include spice/okemix.spice
.include bench/board.spice

.param vsource = 0.7
.param vdrain = 1.2
.csparam vdd_run = {vdd}
.csparam frf_run = {frf}
.csparam fif_run = {fif}

* All four switches at one bias: both gates sit at the bias port through their
* resistors and both source nodes are tied, so each drain port carries two
* switches. The LO pins are held at ground behind 50 ohm.
Vgate gate 0 {vdd}
Vsource src 0 dc {vsource} ac 1
Vdp ifp 0 {vdrain}
Vdn ifn 0 {vdrain}
Rlop lop 0 50
Rlon lon 0 50
Xquad lop lon src src ifp ifn gate gate 0 okemix_quad

* drain current as a voltage for .noise
Hsense sense 0 Vdp 1

.control
set num_threads=1

* DC CURVES
* Gate from VDD - 0.4 to VDD + 0.4 V and source from -0.5 to 1.3 V in 25 mV steps.
let gate_low = vdd_run - 0.4
let gate_high = vdd_run + 0.4
dc vsource -0.5 1.3 0.025 vgate $&gate_low $&gate_high 0.025
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata model_switch_dc.txt v(gate) v(src) i(vdp)
destroy all

* CHANNEL NOISE ALONG THE GATE SWING
let step = 0
while step < 41
  let vg = gate_low + 0.02 * step
  alter vgate dc = vg
  noise v(sense) vsource lin 1 $&fif_run $&fif_run
  setplot noise1
  let s = onoise_spectrum
  echo "noise $&vg $&s"
  destroy noise1
  let step = step + 1
end
alter vgate dc = vdd_run

.endc
.end
