v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {slew: the OTA as a unity-gain follower, 1 V steps about VCM with 1 ns edges} -200 -340 0 0 0.5 0.5 {}
N 100 -200 100 -170 {lab=VDD}
N 100 -110 100 -80 {lab=0}
N 220 -200 220 -170 {lab=VCM}
N 220 -110 220 -80 {lab=0}
N 300 -20 260 -20 {lab=INP}
N 300 20 260 20 {lab=OUT}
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
C {vsource.sym} 120 200 0 0 {name=VIN value="pulse(\{vdd/2-0.5\} \{vdd/2+0.5\} 0.5u 1n 1n 1u 4u)" savecurrent=false}
C {lab_pin.sym} 100 -200 0 0 {name=l1 lab=VDD}
C {gnd.sym} 100 -80 0 0 {name=l2 lab=0}
C {lab_pin.sym} 220 -200 0 0 {name=l3 lab=VCM}
C {gnd.sym} 220 -80 0 0 {name=l4 lab=0}
C {lab_pin.sym} 260 -20 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 260 20 0 0 {name=l6 lab=OUT}
C {lab_pin.sym} 400 -120 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 360 120 0 0 {name=l8 lab=IBIAS}
C {gnd.sym} 360 210 0 0 {name=l9 lab=0}
C {gnd.sym} 440 210 0 0 {name=l10 lab=0}
C {lab_pin.sym} 680 0 0 1 {name=l11 lab=OUT}
C {lab_pin.sym} 600 90 0 0 {name=l12 lab=VCM}
C {lab_pin.sym} 680 90 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 120 140 0 0 {name=l14 lab=INP}
C {gnd.sym} 120 260 0 0 {name=l15 lab=0}
C {code_shown.sym} -200 320 0 0 {name=MEASURE only_toplevel=true value="
.control
set num_threads=1
tran 0.5n 2.5u 0 1n

* settled output before each edge and at the end
meas tran out_low find v(out) at=0.49u
meas tran out_high find v(out) at=1.49u
meas tran out_end find v(out) at=2.49u
let rise_from = out_low + 0.2*(out_high - out_low)
let rise_to = out_low + 0.8*(out_high - out_low)
let fall_from = out_high - 0.2*(out_high - out_end)
let fall_to = out_high - 0.8*(out_high - out_end)

* The falling edge can dip early and come back, so each slope runs from the
* first crossing of its 20 % level to the last crossing of its 80 % level,
* each searched within its own edge's microsecond.
meas tran rise_start when v(out)=$&rise_from rise=1 from=0.5u to=1.5u
meas tran rise_end when v(out)=$&rise_to rise=last from=0.5u to=1.5u
meas tran fall_start when v(out)=$&fall_from fall=1 from=1.5u to=2.5u
meas tran fall_end when v(out)=$&fall_to fall=last from=1.5u to=2.5u

* An output that does not follow the 1 V step prints no figures, so the rows fail.
let rise_step = out_high - out_low
let fall_step = out_high - out_end
if rise_step > 0.9 & rise_step < 1.1 & fall_step > 0.9 & fall_step < 1.1
  let sr_rise_vus = 0.6*rise_step/(rise_end - rise_start)/1e6
  let sr_fall_vus = 0.6*fall_step/(fall_end - fall_start)/1e6
  echo sr_rise_vus = $&sr_rise_vus
  echo sr_fall_vus = $&sr_fall_vus

* Slewing phase: the slope over the 20 ns before the last crossing of the
* 80 % level. This skips M7's fast start and the stall on the rising edge and
* the early dip on the falling one. An edge that crosses inside 40 ns has no
* slewing phase to speak of, and its 20 to 80 % average stands in.
  let rise_phase_from = rise_end - 20n
  let fall_phase_from = fall_end - 20n
  meas tran rise_phase_v find v(out) at=$&rise_phase_from
  meas tran fall_phase_v find v(out) at=$&fall_phase_from
  if rise_end - 0.5u >= 40n
    let sr_rise_phase_vus = (rise_to - rise_phase_v)/20n/1e6
  else
    let sr_rise_phase_vus = sr_rise_vus
    echo rising edge crosses its 80 % level within 40 ns, so its phase figure is the 20 to 80 % average
  end
  if fall_end - 1.5u >= 40n
    let sr_fall_phase_vus = (fall_phase_v - fall_to)/20n/1e6
  else
    let sr_fall_phase_vus = sr_fall_vus
    echo falling edge crosses its 80 % level within 40 ns, so its phase figure is the 20 to 80 % average
  end
  echo sr_rise_phase_vus = $&sr_rise_phase_vus
  echo sr_fall_phase_vus = $&sr_fall_phase_vus
else
  echo output steps of $&rise_step V and $&fall_step V do not follow the 1 V input step
end
.endc
"}
