* crosscheck probe: loop gain of the ota in unity feedback at {{ corner }}, by Tian's double injection
.lib cornerMOShv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.lib cornerCAP.lib cap_{{ cap }}
.include {{ netlist }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
ibias ibias 0 10u
xdut vcm inn out ibias vdd vss ota

* v(inn) - v(out) = vprobe, and iprobe pushes current into inn
vprobe inn out dc 0 ac 1
iprobe 0 inn dc 0 ac 0

rload out vcm 10k
cload out vcm 10p

* 1 TOhm from every node to ground gives the DC solution a path through the
* compensation node nz, which ngspice otherwise reports as singular at ss, 125 C.
.option rshunt=1e12

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec {{ points }} {{ start }} {{ stop }}
let out_re = real(v(out))
let out_im = imag(v(out))
let inn_re = real(v(inn))
let inn_im = imag(v(inn))
wrdata voltage.txt out_re out_im inn_re inn_im
alter vprobe ac = 0
alter iprobe ac = 1
ac dec {{ points }} {{ start }} {{ stop }}
let probe_re = real(i(vprobe))
let probe_im = imag(i(vprobe))
wrdata current.txt probe_re probe_im
quit
.endc
.end
