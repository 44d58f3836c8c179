* offset follower: the offset bench's circuit, with OUT and VCM written out at the operating point
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias ibias 0 10u
xdut vcm out out ibias vdd 0 ota
rload out vcm 10k
cload out vcm 10p

.control
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata follower.txt v(out) v(vcm)
.endc
