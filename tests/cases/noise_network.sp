* Known resistor-noise network named like the branch hierarchy

.subckt rgm a
r1 a 0 1k
.ends rgm
.subckt rtia a
r1 a 0 4k
.ends rtia
.subckt core a
xgm a rgm
xtia a rtia
.ends core
.subckt top a
xcore a core
.ends top

vin in 0 dc 0 ac 1
rin in out 1meg noisy=0
xi out top

.control
set num_threads=1
noise v(out) vin lin 1 1meg 1meg 1
setplot noise1
print all > noise_network.txt
.endc
.end
