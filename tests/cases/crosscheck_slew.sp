* crosscheck slew: unity-gain follower of the ota at {{ corner }}, one rising and one falling step
.lib cornerMOShv.lib mos_{{ process }}
.lib cornerRES.lib res_{{ res }}
.lib cornerCAP.lib cap_{{ cap }}
.include {{ netlist }}
.temp {{ temp }}

vdd vdd 0 {{ vdd }}
vss vss 0 0
vcm vcm 0 {{ vcm }}
ibias ibias 0 10u
xdut inp out out ibias vdd vss ota

vin inp 0 pulse({{ low }} {{ high }} {{ delay }} {{ edge }} {{ edge }} {{ width }} {{ period }})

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
tran {{ max_step }} {{ stop }} 0 {{ max_step }}
let vout = v(out)
wrdata slew.txt vout
quit
.endc
.end
