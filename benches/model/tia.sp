* TIA block for the model: transimpedance and output limit per G0

.param code0=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xb vdd 0 vbp vpg vbn vcm bias
vg0 g0 0 {code0*vdd}

* TEST CURRENT
* between the inputs, into INP and out of INN: the DC sweep finds the output limit, the AC run the
* transimpedance (1 A a side, so 2 A differential)
iin inn inp dc 0 ac 1

xt vdd 0 inp inn outp outn outp outn g0 vbp vbn vcm tia

* LOADS
* switch sources and wire at each input, next stage's sampling input and wire at each output
xwip inp 0 cparasitic c=6f
xwin inn 0 cparasitic c=6f
xlp outp 0 cap_cmim w=36.5u l=36.5u
xln outn 0 cap_cmim w=36.5u l=36.5u
xwop outp 0 cparasitic c=15f
xwon outn 0 cparasitic c=15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(inp) v(inn) v(outp) v(outn)
foreach code 0 1
  alterparam code0=$code
  reset

* OPERATING POINT
  op
  let vin_dc = (v(inp)+v(inn))/2
  let vout_cm = (v(outp)+v(outn))/2
  echo "tia_input_v$code = $&vin_dc"
  echo "tia_output_cm_v$code = $&vout_cm"
  destroy all

* TRANSIMPEDANCE
* the sweep for the fit
  ac dec 20 100k 100meg
  let zr = real((v(outp)-v(outn))/2)
  let zi = imag((v(outp)-v(outn))/2)
  wrdata tia_ac_{$code}.dat zr zi
  destroy all

* OUTPUT LIMIT
  dc iin -1m 1m 5u
  let vd = v(outp)-v(outn)
  wrdata tia_dc_{$code}.dat vd
  destroy all
end
.endc
.end
