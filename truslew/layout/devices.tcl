# Unit cells of the OTA from the kit's Magic generators, one GDS each.
# TRUSLEW_UNITS names a Tcl file that sets outdir and units {name model w l}.

source $env(TRUSLEW_UNITS)

foreach unit $units {
    lassign $unit name model w l

    switch $model {
        rppd {
            # no contact bar, CntB.h1
            set own [list w $w l $l m 1 nx 1 bar 0 guard 0 doports 0]
        }
        cap_cmim {
            set own [list w $w l $l nx 1 ny 1 guard 0 doports 0]
        }
        default {
            # gate contact on top only, so a row can be strapped from one side
            set own [list w $w l $l nf 1 m 1 topc 1 botc 0 guard 0 doports 0]
        }
    }
    set params [dict merge [sg13g2::${model}_defaults] $own]

    cellname create $name
    load $name -silent
    box 0 0 0 0
    sg13g2::${model}_draw $params
    save $outdir/$name
    gds write $outdir/$name.gds
}

quit -noprompt
