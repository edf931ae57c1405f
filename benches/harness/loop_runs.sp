.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* IF OUTPUT OFFSET, CODE 11
save v(ifp) v(ifn)
alterparam code1=1
alterparam code0=1
reset
op
let offset = 1000*(v(ifp)-v(ifn))
echo "offset11_mv = $&offset"
destroy all

* LOOP GAINS
* for each code and loop, the voltage run and the current run of the probe; the N side of the
* probe takes the sign side * P side (-1 differential, +1 common mode)
save v(snsp) v(snsn) i(vtp) i(vtn)
foreach code 00 01 10 11
  let c1 = floor($code/10)
  let c0 = $code - 10*c1
  alterparam code1=$&c1
  alterparam code0=$&c0
  foreach side -1 1
    if $side < 0
      set mode = dm
    else
      set mode = cm
    end
    alterparam side=$side
    alterparam vinj=1
    alterparam iinj=0
    reset
    ac dec 40 100k 5g
    let x = v(snsp) + ($side)*v(snsn)
    let xr = real(x)
    let xi = imag(x)
    wrdata {$mode}_v_{$code}.dat xr xi
    destroy all
    alterparam vinj=0
    alterparam iinj=1
    reset
    ac dec 40 100k 5g
    let x = -(i(vtp) + ($side)*i(vtn))
    let xr = real(x)
    let xi = imag(x)
    wrdata {$mode}_i_{$code}.dat xr xi
    destroy all
  end
end
.endc
