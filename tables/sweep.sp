* gm/ID sweep of one sg13_hv device at one process corner
* tables/run.sh fills in DEVICE, CORNER, POLARITY, LENGTHS and PRELAYOUT for each run

.lib cornerMOShv.lib mos_CORNER
.param length=1u width=10u

vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
* pre_layout=0 is what Magic writes into an extracted netlist: the kit then takes off
* the overlap and fringe charge that it expects the extraction to give
xm d g s b DEVICE w={width} l={length} ng=1 pre_layout=PRELAYOUT

.control
set num_threads=1
set filetype=binary
set appendwrite
option numdgt=7

let polarity = POLARITY
set device = n.xm.nDEVICE

* One finger is swept at each width, so narrow-finger effects are held in the table.
* VDS is dense below 0.8 V, where gds changes fast near the saturation edge.
foreach width 2.5u 5u 10u
  foreach length LENGTHS
    alterparam width = $width
    alterparam length = $length
    reset
    foreach temperature -40 27 125
      option temp=$temperature
      foreach vds 0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.25 2.5 2.75 3.0 3.2 3.4 3.6
        let vd_value = polarity * $vds
        alter vd dc = vd_value
        foreach vsb 0 1
          let vb_value = -polarity * $vsb
          alter vb dc = vb_value
          save @{$device}[ids] @{$device}[gm] @{$device}[gds] @{$device}[gmb] @{$device}[cgg] @{$device}[cgs] @{$device}[cgd] @{$device}[cdd] @{$device}[cdg] @{$device}[cgsol] @{$device}[cgdol] @{$device}[cjd] @{$device}[cjs] @{$device}[vth] @{$device}[vdss] v(g)
          if polarity > 0
            dc vg 0 3.6 0.02
          else
            dc vg 0 -3.6 -0.02
          end
          let vgs = polarity * v(g)
          let w = 0 * vgs + $width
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
          let cdg = @{$device}[cdg]
          let cgsol = @{$device}[cgsol]
          let cgdol = @{$device}[cgdol]
          let cjd = @{$device}[cjd]
          let cjs = @{$device}[cjs]
          let vth = @{$device}[vth]
          let vdsat = @{$device}[vdss]
          write table.raw vgs w temp l vds vsb id gm gds gmb cgg cgs cgd cdd cdg cgsol cgdol cjd cjs vth vdsat
          destroy all
        end
      end
    end
  end
end
quit
.endc
.end
