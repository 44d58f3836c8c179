v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop: loop gain of the OTA in unity feedback, by Tian's probe between INN and OUT} -200 -340 0 0 0.5 0.5 {}
N 100 -200 100 -170 {lab=VDD}
N 100 -110 100 -80 {lab=0}
N 220 -200 220 -170 {lab=VCM}
N 220 -110 220 -80 {lab=0}
N 300 -20 260 -20 {lab=VCM}
N 300 20 260 20 {lab=INN}
N 400 -80 400 -120 {lab=VDD}
N 360 80 360 120 {lab=IBIAS}
N 360 180 360 210 {lab=0}
N 440 80 440 210 {lab=0}
N 500 0 680 0 {lab=OUT}
N 600 60 600 90 {lab=VCM}
N 680 60 680 90 {lab=VCM}
N 160 140 160 170 {lab=INN}
N 160 230 160 260 {lab=OUT}
N 40 140 40 170 {lab=0}
N 40 230 40 260 {lab=INN}
C {ota.sym} 400 0 0 0 {name=xdut}
C {vsource.sym} 100 -140 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {vsource.sym} 220 -140 0 0 {name=VCM value=\{vdd/2\} savecurrent=false}
C {isource.sym} 360 150 0 0 {name=IBIAS value=10u}
C {res.sym} 600 30 0 0 {name=RLOAD value=10k m=1}
C {capa.sym} 680 30 0 0 {name=CLOAD value=10p m=1}
C {vsource.sym} 160 200 0 0 {name=VPROBE value="dc 0 ac 1" savecurrent=false}
C {isource.sym} 40 200 0 0 {name=IPROBE value="dc 0 ac 0"}
C {lab_pin.sym} 100 -200 0 0 {name=l1 lab=VDD}
C {gnd.sym} 100 -80 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -200 0 0 {name=l3 lab=VCM}
C {gnd.sym} 220 -80 0 0 {name=l4 lab=0}
C {lab_pin.sym} 260 -20 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 260 20 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 400 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 360 120 0 0 {name=l8 lab=IBIAS}
C {gnd.sym} 360 210 0 0 {name=l9 lab=0}
C {gnd.sym} 440 210 0 0 {name=l10 lab=0}
C {lab_pin.sym} 680 0 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 600 90 0 0 {name=l12 lab=VCM}
C {lab_pin.sym} 680 90 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 160 140 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 160 260 0 0 {name=l15 lab=OUT}
C {gnd.sym} 40 140 2 0 {name=l16 lab=0}
C {lab_pin.sym} 40 260 0 0 {name=l17 lab=INN}
C {code_shown.sym} -200 320 0 0 {name=MEASURE only_toplevel=true value="
.control
set num_threads=1

* voltage injection, then current injection
ac dec 20 1 1e9
let ratio_v = -v(out)/v(inn)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1 1e9
let ratio_i = i(vprobe)/(1 - i(vprobe))

* Middlebrook's combination of the two
let loop_gain = (ac1.ratio_v*ratio_i - 1)/(ac1.ratio_v + ratio_i + 2)
let gain_db = db(loop_gain)
let phase_deg = 180/pi*cph(loop_gain)

meas ac gain_low find gain_db at=1
meas ac phase_low find phase_deg at=1
meas ac ugf_hz when gain_db=0 cross=1
meas ac phase_ugf find phase_deg when gain_db=0 cross=1
meas ac gain_300k find gain_db at=300e3

* A loop far from 0 degrees at 1 Hz has its inputs swapped or its
* compensation opened, so it prints no figures and the rows fail.
if abs(phase_low) < 20
  let dc_gain_db = gain_low
  let ugf_mhz = ugf_hz/1e6
  let pm_deg = 180 + phase_ugf
  echo dc_gain_db = $&dc_gain_db
  echo ugf_mhz = $&ugf_mhz
  echo pm_deg = $&pm_deg
  let gain_300k_db = gain_300k
  echo gain_300k_db = $&gain_300k_db
else
  echo loop phase at 1 Hz is $&phase_low deg, not near 0
end
.endc
"}
