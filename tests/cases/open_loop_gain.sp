* open-loop gain of the ota at {{ corner }}, with INN held at AC ground
.lib cornerMOShv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.lib cornerCAP.lib cap_{{ cap }}
.include {{ netlist }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
ibias ibias 0 10u
xdut inp inn out ibias vdd vss ota

* The inductor closes the loop at DC only and the capacitor holds INN at AC
* ground, so the AC response from INP is the open-loop gain.
vin inp vcm dc 0 ac 1
lfb out inn 1G
cfb inn vcm 1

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
wrdata open_loop.txt out_re out_im
quit
.endc
.end
