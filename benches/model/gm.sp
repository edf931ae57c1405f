* Gm block for the model: transconductance and output admittance at the RF, third-order coefficient

.param code1=1 vsw=0.3 frf=705e6 frf2=715e6 vac=1 yac=0 arf=0
* tones=0 leaves the two-tone transient out (the block bench reads only the AC runs)
.param tones=1
.csparam tones={tones}

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xb vdd 0 vbp vpg vbn vcm bias
vg1 g1 0 {code1*vdd}

* RF SOURCE
* 100 Ohm differential: 1 V differential AC for the transconductance, two sines for the third order
vsp sp1 0 dc 0 ac {0.5*vac} sin(0 {0.5*arf} {frf})
vsp2 sp sp1 sin(0 {0.5*arf} {frf2})
vsn sn1 0 dc 0 ac {0.5*vac} 180 sin(0 {-0.5*arf} {frf})
vsn2 sn sn1 sin(0 {-0.5*arf} {frf2})
rsp sp rfp 50
rsn sn rfn 50

xg vdd 0 rfp rfn outp outn g1 vbp vpg gm

* OUTPUT TERMINATION
* the closed switches hold the Cc top plates at the TIA input level; the sources read the current and
* drive the output admittance run
vop outp 0 dc {vsw} ac {0.5*yac}
von outn 0 dc {vsw} ac {0.5*yac} 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(rfp) v(rfn) i(vop) i(von)
foreach code 0 1
  alterparam code1=$code

* TRANSCONDUCTANCE
  alterparam vac=1
  alterparam yac=0
  alterparam arf=0
  reset
  ac lin 3 5meg 1405meg
  let gr = real(-(i(vop)-i(von))/(v(rfp)-v(rfn)))
  let gi = imag(-(i(vop)-i(von))/(v(rfp)-v(rfn)))
  wrdata gm_ac_{$code}.dat gr gi
  destroy all

* OUTPUT ADMITTANCE
* half a volt on each side, in antiphase: the difference of the two currents is one side's admittance
  alterparam vac=0
  alterparam yac=1
  reset
  ac lin 3 5meg 1405meg
  let yr = real(-(i(vop)-i(von)))
  let yi = imag(-(i(vop)-i(von)))
  wrdata gm_yout_{$code}.dat yr yi
  destroy all

* THIRD ORDER
* two tones of 50 mV differential at the source, as the IM3 figure's, at 705 and 715 MHz: the difference
* tone then meets the tail and bias nodes as in a two-tone test, which a one-tone third harmonic at 2.1 GHz
* does not (IM3 0.3 dB more at a 2 MHz spacing, 1.5 dB less from one tone, code 00,
* tt); 20 ns to settle, then one period of the spacing
  if tones
    alterparam yac=0
    alterparam arf=0.05
    reset
    tran 5p 120n 0 5p
    let id = -(i(vop)-i(von))
    let vd = v(rfp)-v(rfn)
    wrdata gm_tran_{$code}.dat vd id
    destroy all
  end
end
.endc
.end
