# MIM array test cells of the generator library

namespace eval primitives {
    variable caps {
        cmim_2x2_w10 {w 10 l 10 rows 2 columns 2}
        cmim_3x4_w7  {w 7 l 7 rows 3 columns 4}
    }

    proc build_cap {name} {
        variable caps
        return [aitbias::cap_array name $name {*}[dict get $caps $name]]
    }
}
