* Baseband model of the branch: gain at a 5 MHz equivalent IF tone in each code, two-tone IM3 in code 00

.param code1=1 code0=1 a1=5m a2=0 f1=5e6 f2=5.5e6

* SUPPLY AND CODE
vdd vdd 0 {vdd}
vg1 g1 0 {code1*vdd}
vg0 g0 0 {code0*vdd}

* EQUIVALENT IF SOURCE
* 100 Ohm differential; the amplitudes are per side
vsp1 sp1 0 sin(0 {a1} {f1})
vsp2 sp sp1 sin(0 {a2} {f2})
vsn1 sn1 0 sin(0 {-a1} {f1})
vsn2 sn sn1 sin(0 {-a2} {f2})
rsp sp inp 50
rsn sn inn 50

n1 inp inn outp outn g1 g0 0 dolvik_bb_model

.control
pre_osdi build/model/dolvik_bb.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(inp) v(inn) v(outp) v(outn)

* GAIN, EVERY CODE
* 10 mV differential, as the vcg bench's RF; 200 ns to settle, one IF period
foreach code 00 01 10 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  reset
  tran 0.5n 400n 0 0.5n
  let vin = v(inp)-v(inn)
  let vout = v(outp)-v(outn)
  wrdata bb_gain_{$code}.dat vin vout
  destroy all
end

* IM3, CODE 00
* two tones of 50 mV differential each; 0.5 us to settle, then 2 us, one period of their spacing
alterparam code1=0
alterparam code0=0
alterparam a1=25m
alterparam a2=25m
reset
tran 2n 2.5u 0 2n
let vout = v(outp)-v(outn)
wrdata bb_im3.dat vout
.endc
.end
