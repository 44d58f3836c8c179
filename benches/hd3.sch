v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {hd3: the OTA in a non-inverting gain of 10, 2 Vpp out at 100 kHz} -200 -340 0 0 0.5 0.5 {}
N 100 -200 100 -170 {lab=VDD}
N 100 -110 100 -80 {lab=0}
N 220 -200 220 -170 {lab=VCM}
N 220 -110 220 -80 {lab=0}
N 300 -20 260 -20 {lab=INP}
N 300 20 260 20 {lab=INN}
N 400 -80 400 -120 {lab=VDD}
N 360 80 360 120 {lab=IBIAS}
N 360 180 360 210 {lab=0}
N 440 80 440 210 {lab=0}
N 500 0 680 0 {lab=OUT}
N 600 60 600 90 {lab=VCM}
N 680 60 680 90 {lab=VCM}
N 120 140 120 170 {lab=INP}
N 120 230 120 260 {lab=0}
C {ota.sym} 400 0 0 0 {name=xdut}
C {vsource.sym} 100 -140 0 0 {name=VDD value=\{vdd\} savecurrent=false}
C {vsource.sym} 220 -140 0 0 {name=VCM value=\{vdd/2\} savecurrent=false}
C {isource.sym} 360 150 0 0 {name=IBIAS value=10u}
C {res.sym} 600 30 0 0 {name=RLOAD value=10k m=1}
C {capa.sym} 680 30 0 0 {name=CLOAD value=10p m=1}
C {vsource.sym} 120 200 0 0 {name=VIN value="sin(\{vdd/2\} \{eout*rg/(rf+rg)\} \{fin\})" savecurrent=false}
C {lab_pin.sym} 100 -200 0 0 {name=l1 lab=VDD}
C {gnd.sym} 100 -80 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -200 0 0 {name=l3 lab=VCM}
C {gnd.sym} 220 -80 0 0 {name=l4 lab=0}
C {lab_pin.sym} 260 -20 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 260 20 0 0 {name=l6 lab=INN}
C {lab_pin.sym} 400 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 360 120 0 0 {name=l8 lab=IBIAS}
C {gnd.sym} 360 210 0 0 {name=l9 lab=0}
C {gnd.sym} 440 210 0 0 {name=l10 lab=0}
C {lab_pin.sym} 680 0 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 600 90 0 0 {name=l12 lab=VCM}
C {lab_pin.sym} 680 90 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 120 140 0 0 {name=l14 lab=INP}
C {gnd.sym} 120 260 0 0 {name=l15 lab=0}
N 800 -60 800 -30 {lab=OUT}
N 800 30 800 60 {lab=INN}
N 900 -60 900 -30 {lab=INN}
N 900 30 900 60 {lab=VCM}
C {res.sym} 800 0 0 0 {name=RF value=\{rf\} m=1}
C {res.sym} 900 0 0 0 {name=RG value=\{rg\} m=1}
C {lab_pin.sym} 800 -60 0 0 {name=l16 lab=OUT}
C {lab_pin.sym} 800 60 0 0 {name=l17 lab=INN}
C {lab_pin.sym} 900 -60 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 900 60 0 0 {name=l19 lab=VCM}
C {code_shown.sym} -200 320 0 0 {name=MEASURE only_toplevel=true value="
.param fin=100k eout=1 rf=90k rg=10k
.csparam fin=\{fin\}

* The closed loop's bandwidth is a tenth of the UGF, 1.07 to 2.2 MHz over the
* corners, a time constant of 72 to 150 ns. The record starts after 2 periods,
* over 100 time constants, and the largest step is 10 ns, a seventh of the
* shortest. The record holds 8 whole periods at 512 samples each.
.param period=\{1/fin\} sample=\{period/512\}
.param settled=\{2*period\} finish=\{settled + 8*period - sample\}

* The times stay in .tran, because control-block substitution keeps only six
* digits and the record would no longer hold whole periods.
.tran \{sample\} \{finish\} \{settled\} 10n

.control
set num_threads=1
option reltol=1e-5
run

* benches/fft.py reads the record as sign-off's post script
linearize v(out)
set wr_singlescale
set wr_vecnames
set numdgt=15
echo fundamental_hz $&fin > hd3_tone.txt
wrdata hd3.dat v(out)
.endc
"}
