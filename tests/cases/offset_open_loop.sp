* offset open loop: INN held at VCM, INP swept about VCM until OUT reaches VCM
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
ibias ibias 0 10u
xdut inp vcm out ibias vdd 0 ota
vin inp vcm 0
rload out vcm 10k
cload out vcm 10p

.control
set num_threads=1

* coarse sweep over +-10 mV
dc vin -10m 10m 20u
let error = v(out) - v(vcm)
meas dc coarse_v when error=0 cross=1

* fine sweep about the first crossing
let start = coarse_v - 20u
let stop = coarse_v + 20u
dc vin $&start $&stop 100n
let error = v(out) - v(vcm)
meas dc open_input_v when error=0 cross=1
.endc
