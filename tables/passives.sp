* rppd resistance and cap_cmim capacitance at passive corner CORNER over geometry and temperature
* truslew/passives.py fills in CORNER (typ, bcs or wcs) and runs this deck in build/passives/CORNER

.lib cornerRES.lib res_CORNER
.lib cornerCAP.lib cap_CORNER

* drawn sizes in um, set from the loops below
.param rw=1 rl=5.5 cw=43.2 cl=43.2

* rppd at 10 mV with its body at the low end: R = V / I
vr rp 0 dc 10m
xr rp 0 0 rppd w={rw*1e-6} l={rl*1e-6} b=0

* cap_cmim driven by 1 V at 1 MHz: C = Im(I) / (2 pi f V)
vc cp 0 dc 0 ac 1
xc cp 0 cap_cmim w={cw*1e-6} l={cl*1e-6}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15

* the grid; rppd w and l from 0.5 um, cap_cmim w and l from 7 um to 75 um in the kit
set temperatures = ( -40 27 125 )
set rppd_w = ( 1 2 )
set rppd_l = ( 2 5.5 10 20 )
set cmim_w = ( 7 20 43.2 70 )
set cmim_l = ( 7 20 43.2 70 )

* rppd: one operating point per geometry and temperature, gathered in one plot
set tally = $curplot
let n = 0
foreach w $rppd_w
  foreach l $rppd_l
    foreach t $temperatures
      let n = n + 1
    end
  end
end
setplot new
set store = $curplot
let point = vector({$tally}.n)
let temp_c = vector({$tally}.n)
let w_um = vector({$tally}.n)
let l_um = vector({$tally}.n)
let r_ohm = vector({$tally}.n)
let k = 0
foreach w $rppd_w
  foreach l $rppd_l
    alterparam rw = $w
    alterparam rl = $l
    reset
    foreach t $temperatures
      option temp = $t
      op
      let {$store}.temp_c[{$store}.k] = $t
      let {$store}.w_um[{$store}.k] = $w
      let {$store}.l_um[{$store}.k] = $l
      let {$store}.r_ohm[{$store}.k] = 10m / (-i(vr))
      let {$store}.k = {$store}.k + 1
    end
  end
end
setplot $store
wrdata rppd.dat temp_c w_um l_um r_ohm

* cap_cmim: one AC point at 1 MHz per geometry and temperature
set tally = $curplot
let n = 0
foreach w $cmim_w
  foreach l $cmim_l
    foreach t $temperatures
      let n = n + 1
    end
  end
end
setplot new
set store = $curplot
let point = vector({$tally}.n)
let temp_c = vector({$tally}.n)
let w_um = vector({$tally}.n)
let l_um = vector({$tally}.n)
let c_farad = vector({$tally}.n)
let k = 0
foreach w $cmim_w
  foreach l $cmim_l
    alterparam cw = $w
    alterparam cl = $l
    reset
    foreach t $temperatures
      option temp = $t
      ac lin 1 1meg 1meg
      let {$store}.temp_c[{$store}.k] = $t
      let {$store}.w_um[{$store}.k] = $w
      let {$store}.l_um[{$store}.k] = $l
      let {$store}.c_farad[{$store}.k] = -imag(i(vc)) / (2 * pi * real(frequency))
      let {$store}.k = {$store}.k + 1
    end
  end
end
setplot $store
wrdata cap_cmim.dat temp_c w_um l_um c_farad
quit
.endc
.end
