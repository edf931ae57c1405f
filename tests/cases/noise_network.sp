* Known resistor-noise network: a reference, an I branch and a Q branch on another node

.subckt rgm a
r1 a 0 1k
.ends rgm
.subckt rtia a
r1 a 0 4k
.ends rtia
.subckt rbias a
r1 a 0 2k
.ends rbias
.subckt core a
xgm a rgm
xtia a rtia
.ends core
.subckt pair a b
xbias a rbias
xi a core
xq b core
.ends pair

vin in 0 dc 0 ac 1
rin in out 1meg noisy=0
rq q 0 1k noisy=0
xiq out q pair

.control
set num_threads=1
noise v(out) vin lin 1 1meg 1meg 1
setplot noise1
print all > noise_network.txt
.endc
.end
