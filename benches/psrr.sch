v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psrr: the OTA as a follower at VCM, 1 V of AC on VDD} -200 -340 0 0 0.5 0.5 {}
N 100 -200 100 -170 {lab=VDD}
N 100 -110 100 -80 {lab=0}
N 220 -200 220 -170 {lab=VCM}
N 220 -110 220 -80 {lab=0}
N 300 -20 260 -20 {lab=VCM}
N 300 20 260 20 {lab=OUT}
N 400 -80 400 -120 {lab=VDD}
N 360 80 360 120 {lab=IBIAS}
N 360 180 360 210 {lab=0}
N 440 80 440 210 {lab=0}
N 500 0 680 0 {lab=OUT}
N 600 60 600 90 {lab=VCM}
N 680 60 680 90 {lab=VCM}
C {ota.sym} 400 0 0 0 {name=xdut}
C {vsource.sym} 100 -140 0 0 {name=VDD value="dc \{vdd\} ac 1" savecurrent=false}
C {vsource.sym} 220 -140 0 0 {name=VCM value=\{vdd/2\} savecurrent=false}
C {isource.sym} 360 150 0 0 {name=IBIAS value=10u}
C {res.sym} 600 30 0 0 {name=RLOAD value=10k m=1}
C {capa.sym} 680 30 0 0 {name=CLOAD value=10p m=1}
C {lab_pin.sym} 100 -200 0 0 {name=l1 lab=VDD}
C {gnd.sym} 100 -80 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -200 0 0 {name=l3 lab=VCM}
C {gnd.sym} 220 -80 0 0 {name=l4 lab=0}
C {lab_pin.sym} 260 -20 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} 260 20 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 400 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 360 120 0 0 {name=l8 lab=IBIAS}
C {gnd.sym} 360 210 0 0 {name=l9 lab=0}
C {gnd.sym} 440 210 0 0 {name=l10 lab=0}
C {lab_pin.sym} 680 0 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 600 90 0 0 {name=l12 lab=VCM}
C {lab_pin.sym} 680 90 0 0 {name=l13 lab=VCM}
C {code_shown.sym} -200 60 0 0 {name=MEASURE only_toplevel=true value="
.control
set num_threads=1

* In a follower OUT/VDD is the supply gain over one plus the loop gain, so its
* inverse is the rejection, a large positive number for a good amplifier.
ac lin 1 1e3 1e3
let psrr_db = -db(v(out))
echo psrr_db = $&psrr_db
.endc
"}
