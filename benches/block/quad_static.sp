* Quad gate states for every static LO, PARK and PSEL level, and switch on-resistance

.include cells/quad.sp

.param lop=0 lon=0 park=0 psel=0

vdd vdd 0 {vdd}
vddlo vddlo 0 {vddlo}
vlop lops 0 {lop*vddlo}
vlon lons 0 {lon*vddlo}
vpark parks 0 {park*vdd}
vpsel psels 0 {psel*vdd}
rlop lops lop 50
rlon lons lon 50
rpark parks park 200
rpsel psels psel 200

* switch terminals held near the TIA input level; 1 mA through the straight switch on INP
vcm tip 0 0.3
vcmn tin 0 0.3
iron 0 inp 1m
rinn inn tin 10k

x1 vdd vddlo 0 inp inn tip tin lop lon park psel quad

.control
set num_threads=1
op
echo "ga_00 = $&v(x1.ga)"
echo "gb_00 = $&v(x1.gb)"
alterparam lop=1
reset
op
echo "ga_10 = $&v(x1.ga)"
echo "gb_10 = $&v(x1.gb)"
let ron = (v(inp)-0.3)/1m
alterparam lon=1
reset
op
echo "ga_11 = $&v(x1.ga)"
echo "gb_11 = $&v(x1.gb)"
alterparam lop=0
reset
op
echo "ga_01 = $&v(x1.ga)"
echo "gb_01 = $&v(x1.gb)"
alterparam park=1
reset
op
echo "ga_park0 = $&v(x1.ga)"
echo "gb_park0 = $&v(x1.gb)"
alterparam psel=1
reset
op
echo "ga_park1 = $&v(x1.ga)"
echo "gb_park1 = $&v(x1.gb)"
alterparam psel=0
alterparam park=0
alterparam lop=1
alterparam lon=0
reset
op
let ron = (v(inp)-0.3)/1m
echo "ron_ohm = $&ron"
.endc
.end
