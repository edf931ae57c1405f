* Baseband model of the branch: two equivalent IF tones at 5 and 5.5 MHz, swept in level, codes 00 and 11

.param code1=0 code0=0 a=25m

* SUPPLY AND CODE
vdd vdd 0 {vdd}
vg1 g1 0 {code1*vdd}
vg0 g0 0 {code0*vdd}

* EQUIVALENT IF SOURCE
* 100 Ohm differential; a is each tone's amplitude per side
vsp1 sp1 0 sin(0 {a} 5meg)
vsp2 sp sp1 sin(0 {a} 5.5meg)
vsn1 sn1 0 sin(0 {-a} 5meg)
vsn2 sn sn1 sin(0 {-a} 5.5meg)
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
foreach code 00 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  foreach level 2.5m 5m 10m 17.5m 25m 35m 50m 70m 100m
    alterparam a=$level
    reset
    tran 1n 2.5u 0 1n
    let vin = v(inp)-v(inn)
    let vout = v(outp)-v(outn)
    wrdata tones_{$code}_{$level}.dat vin vout
    destroy all
  end
end
.endc
.end
