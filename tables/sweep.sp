* gm/ID sweep of one sg13_hv device at one process corner
* tables/run.sh fills in DEVICE, CORNER, POLARITY and LENGTHS for each run

.lib cornerMOShv.lib mos_CORNER
.param length=1u

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
xm d g s b DEVICE w=10u l={length} ng=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
option numdgt=7

let polarity = POLARITY
set device = n.xm.nDEVICE
set first = 1

foreach length LENGTHS
  alterparam length = $length
  reset
  foreach temperature -40 27 125
    option temp=$temperature
    foreach vds 0.3 1.0 1.8
      let vd_value = polarity * $vds
      alter vd dc = vd_value
      foreach vsb 0 1
        let vb_value = -polarity * $vsb
        alter vb dc = vb_value
        save @{$device}[ids] @{$device}[gm] @{$device}[gds] @{$device}[gmb] @{$device}[cgg] @{$device}[cgs] @{$device}[cgd] @{$device}[cdd] @{$device}[vth] @{$device}[vdss] v(g)
        if polarity > 0
          dc vg 0 3.6 0.01
        else
          dc vg 0 -3.6 -0.01
        end
        let vgs = polarity * v(g)
        let temp = 0 * vgs + $temperature
        let l = 0 * vgs + $length
        let vds = 0 * vgs + $vds
        let vsb = 0 * vgs + $vsb
        * PSP reports ids, vth and vdss of a PMOS as positive magnitudes
        let id = @{$device}[ids]
        let gm = @{$device}[gm]
        let gds = @{$device}[gds]
        let gmb = @{$device}[gmb]
        let cgg = @{$device}[cgg]
        let cgs = @{$device}[cgs]
        let cgd = @{$device}[cgd]
        let cdd = @{$device}[cdd]
        let vth = @{$device}[vth]
        let vdsat = @{$device}[vdss]
        wrdata table.txt vgs temp l vds vsb id gm gds gmb cgg cgs cgd cdd vth vdsat
        destroy all
      end
    end
  end
end
quit
.endc
.end
