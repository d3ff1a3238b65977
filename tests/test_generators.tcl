# Generator tests, run inside Magic: tests/run starts them

package require tcltest
namespace import tcltest::*
configure -verbose {error}

lappend auto_path [file join [pwd] lib]
package require aitbias
set aitbias::outdir [file join [makeDirectory generated] mag]

# A bad parameter must stop the generator with a message naming the
# parameter and the rule, and leave no cell and no file behind
proc refused {command cell} {
    set before [glob -nocomplain -directory $aitbias::outdir *.mag]
    set code [catch {uplevel #0 $command} message]
    set after [glob -nocomplain -directory $aitbias::outdir *.mag]
    set made [expr {$cell in [magic::cellname list allcells]}]
    return [list $code $message [expr {$after eq $before && !$made}]]
}

set ab {A {d IN g IN s VSS} B {d OUT g IN s VSS}}

# MOS_ROW PARAMETERS
foreach {id arguments expected} [list \
    1  [list type nmos w 0.1 l 1.0 pattern AB nets $ab]      {w = 0.1 is under 0.15 um (Act.a, SG13G2 Layout Rules section 5.5 Activ)} \
    2  [list type nmos w 0.2 l 1.0 pattern AB nets $ab]      {w = 0.2 is under 0.3 um (Cnt.c, SG13G2 Layout Rules section 5.14 Cont)} \
    3  [list type nmos w 1.0 l 0.12 pattern AB nets $ab]     {l = 0.12 is under 0.13 um (Gat.a1, SG13G2 Layout Rules section 5.8 GatPoly)} \
    4  [list type pmos w 1.0 l 0.125 pattern AB nets $ab]    {l = 0.125 is under 0.13 um (Gat.a2, SG13G2 Layout Rules section 5.8 GatPoly)} \
    5  [list type nmos w 1.0013 l 1.0 pattern AB nets $ab]   {w = 1.0013 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)} \
    6  [list type nmos w 1.0 l abc pattern AB nets $ab]      {l = 'abc' is not a number} \
    7  [list type nmos w 1.0 l 1.0 pattern AXB nets $ab]     {pattern = 'AXB': letter X has no entry in nets} \
    8  [list type nmos w 1.0 l 1.0 pattern ab nets $ab]      {pattern = 'ab' must be capital letters, one a finger (D for a dummy)} \
    9  [list type nmos w 1.0 l 1.0 pattern DD nets $ab]      {pattern = 'DD' has no device, only dummies} \
    10 [list type nfet w 1.0 l 1.0 pattern AB nets $ab]      {type = 'nfet' must be nmos or pmos} \
    11 [list type nmos w 1.0 l 1.0 pattern AB nets {A {d IN s VSS} B {d OUT g IN s VSS}}] {nets: device A needs exactly d, g and s} \
    12 [list type nmos w 1.0 l 1.0 pattern AB nets {A {d IN g V+ s VSS} B {d OUT g IN s VSS}}] {nets A g = 'V+' is not a net name} \
    13 [list type nmos w 1.0 l 1.0 pattern AB nets {a b c}]  {nets = 'a b c' must be a dict of letter {d NET g NET s NET}} \
    14 [list type nmos w 1.0 l 1.0 pattern AB nets $ab size 2] {unknown option 'size' (known: name, type, w, l, pattern, nets)} \
    15 [list type nmos w 1.0 pattern AB nets $ab]            {option 'l' is required} \
    16 [list type nmos w -1 l 1.0 pattern AB nets $ab]       {w = -1 is under 0.15 um (Act.a, SG13G2 Layout Rules section 5.5 Activ)} \
] {
    test mos_row-bad-$id "mos_row refuses $expected" -body {
        refused [list aitbias::mos_row name bad_row {*}$arguments] bad_row
    } -result [list 1 "aitbias::mos_row: $expected" 1]
}

test mos_row-bad-name "mos_row refuses a bad cell name" -body {
    refused [list aitbias::mos_row name 1row type nmos w 1 l 1 pattern AB nets $ab] 1row
} -result {1 {aitbias::mos_row: name = '1row' is not a cell name (a letter, then letters, digits or _)} 1}

# MIRROR PARAMETERS
foreach {id arguments expected} {
    1  {type nmos w 1.0 l 1.0 ratio {1 0}}           {ratio = '1 0': every entry must be a whole number of at least 1}
    2  {type nmos w 1.0 l 1.0 ratio {4}}             {ratio = '4' needs a reference and at least one output}
    3  {type nmos w 1.0 l 1.0 ratio {1 x}}           {ratio = '1 x': every entry must be a whole number of at least 1}
    4  {type nmos w 0.1 l 1.0 ratio {1 4}}           {w = 0.1 is under 0.15 um (Act.a, SG13G2 Layout Rules section 5.5 Activ)}
    5  {type nmos w 1.0 l 0.1 ratio {1 4}}           {l = 0.1 is under 0.13 um (Gat.a1, SG13G2 Layout Rules section 5.8 GatPoly)}
    6  {type nmos w 1.003 l 1.0 ratio {1 4}}         {w = 1.003 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)}
    7  {type bjt w 1.0 l 1.0 ratio {1 4}}            {type = 'bjt' must be nmos or pmos}
    8  {type nmos w 1.0 l 1.0 ratio {1 4} cascode_l 0.1} {cascode_l = 0.1 is under 0.13 um (Gat.a1, SG13G2 Layout Rules section 5.8 GatPoly)}
    9  {type nmos w 1.0 l 1.0 ratio {1 4} order AB}  {order = 'AB' has 1 fingers of B, the ratio asks for 4}
    10 {type nmos w 1.0 l 1.0 ratio {1 4} order ABBBBZ} {order = 'ABBBBZ' has a letter outside A, B}
    11 {type nmos w 1.0 l 1.0 ratio {1 4} units 0}   {units = '0' must be a whole number of at least 1}
    12 {type nmos w 1.0 l 1.0 ratio {1 4} dummies -1} {dummies = '-1' must be a whole number of at least 0}
    13 {type nmos w 1.0 l 1.0 ratio {1 1 2} outs OUT} {outs = 'OUT' must name 2 outputs}
    14 {type nmos w 1u l 1.0 ratio {1 4}}            {w = '1u' is not a number}
    15 {type pmos w 0.25 l 1.0 ratio {1 4}}          {w = 0.25 is under 0.3 um (Cnt.c, SG13G2 Layout Rules section 5.14 Cont)}
} {
    test mirror-bad-$id "mirror refuses $expected" -body {
        refused [list aitbias::mirror name bad_mirror {*}$arguments] bad_mirror
    } -result [list 1 "aitbias::mirror: $expected" 1]
}

# GUARD_RING PARAMETERS
foreach {id arguments expected} {
    1  {type x box {0 0 1 1}}                 {type = 'x' must be nmos or pmos}
    2  {type nmos box {0 0 1}}                {box = '0 0 1' must be {x1 y1 x2 y2}}
    3  {type nmos box {0 0 1.0001 1}}         {box = 1.0001 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)}
    4  {type nmos box {2 0 1 1}}              {box = '2 0 1 1' must have x2 > x1 and y2 > y1}
    5  {type nmos box {0 0 1 1} width 0.2}    {width = 0.2 is under 0.3 um (Cnt.c, SG13G2 Layout Rules section 5.14 Cont)}
    6  {type nmos box {0 0 1 1} clearance 0.1} {clearance = 0.1 is under 0.3 um (pSD.j, SG13G2 Layout Rules section 5.10 pSD)}
    7  {type nmos box {0 0 1 1} width abc}    {width = 'abc' is not a number}
    8  {type pmos box {0 0 one 1}}            {box = 'one' is not a number}
    9  {type pmos box {0 0 1 1} net VDD}      {unknown option 'net' (known: name, type, box, width, clearance)}
    10 {type nmos box {0 0 1 1} clearance 0.5003} {clearance = 0.5003 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)}
    11 {type nmos}                            {option 'box' is required}
} {
    test guard_ring-bad-$id "guard_ring refuses $expected" -body {
        refused [list aitbias::guard_ring name bad_ring {*}$arguments] bad_ring
    } -result [list 1 "aitbias::guard_ring: $expected" 1]
}

# RESISTOR_STRING PARAMETERS
foreach {id arguments expected} {
    1  {w 0.5 l 9.46 units 0}                {units = '0' must be a whole number of at least 1}
    2  {w 0.5 l 9.46 units 2.5}              {units = '2.5' must be a whole number of at least 1}
    3  {w 0.45 l 9.46 units 4}               {w = 0.45 is under 0.5 um (Rppd.a, SG13G2 Layout Rules section 6.3 Rppd)}
    4  {w -1 l 9.46 units 4}                 {w = -1 is under 0.5 um (Rppd.a, SG13G2 Layout Rules section 6.3 Rppd)}
    5  {w 0.5 l 0.495 units 4}               {l = 0.495 is under 0.5 um (Rppd.e, SG13G2 Layout Rules section 6.3 Rppd)}
    6  {w 0.5013 l 9.46 units 4}             {w = 0.5013 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)}
    7  {w 0.5 l 9.4625 units 4}              {l = 9.4625 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)}
    8  {w 0.5 l abc units 4}                 {l = 'abc' is not a number}
    9  {w 0.5u l 9.46 units 4}               {w = '0.5u' is not a number}
    10 {w 0.5 l 9.46 units 4 taps {4 T}}     {taps: 4 is outside the string of 4 (a tap sits between two units)}
    11 {w 0.5 l 9.46 units 4 taps {0 T}}     {taps: 0 is outside the string of 4 (a tap sits between two units)}
    12 {w 0.5 l 9.46 units 1 taps {1 T}}     {taps: 1 is outside the string of 1 (a tap sits between two units)}
    13 {w 0.5 l 9.46 units 4 taps {two T}}   {taps: 'two' is not a whole number of units}
    14 {w 0.5 l 9.46 units 4 taps {2}}       {taps = '2' must be pairs of a unit count and a net}
    15 {w 0.5 l 9.46 units 4 taps {2 T 2 U}} {taps: 2 is tapped twice}
    16 {w 0.5 l 9.46 units 4 taps {2 T-1}}   {taps 2 = 'T-1' is not a net name}
    17 {w 0.5 l 9.46 units 4 ends {A 2B}}    {ends = '2B' is not a net name}
    18 {w 0.5 l 9.46 units 4 ends {A}}       {ends = 'A' must name two nets, the first and the last end}
    19 {w 0.5 l 9.46 units 4 dummy_net V+}   {dummy_net = 'V+' is not a net name}
    20 {w 0.5 l 9.46 units 4 taps {2 A}}     {net A is given to more than one terminal}
    21 {w 0.5 l 9.46 units 4 ends {VSS B}}   {net VSS is given to more than one terminal}
    22 {w 0.5 l 9.46 units 4 dummies -1}     {dummies = '-1' must be a whole number of at least 0}
    23 {w 0.5 l 9.46 units 4 space 1}        {unknown option 'space' (known: name, w, l, units, taps, dummies, dummy_net, ends)}
    24 {w 0.5 l 9.46}                        {option 'units' is required}
} {
    test resistor_string-bad-$id "resistor_string refuses $expected" -body {
        refused [list aitbias::resistor_string name bad_string {*}$arguments] bad_string
    } -result [list 1 "aitbias::resistor_string: $expected" 1]
}

test resistor_string-bad-name "resistor_string refuses a bad cell name" -body {
    refused {aitbias::resistor_string name r-1 w 0.5 l 9.46 units 4} r-1
} -result {1 {aitbias::resistor_string: name = 'r-1' is not a cell name (a letter, then letters, digits or _)} 1}

# ROUTE PARAMETERS
aitbias::new_cell route_scratch
foreach {id command expected} {
    1  {aitbias::route::strap metal9 0.3 {{0 0} {1 0}}}      {aitbias::route::strap: layer = 'metal9' must be one of metal1, metal2, metal3}
    2  {aitbias::route::strap metal1 0.1 {{0 0} {1 0}}}      {aitbias::route::strap: width = 0.1 is under 0.16 um (M1.a, SG13G2 Layout Rules section 5.16 Metal1)}
    3  {aitbias::route::strap metal2 0.16 {{0 0} {1 0}}}     {aitbias::route::strap: width = 0.16 is under 0.2 um (Mn.a, SG13G2 Layout Rules section 5.17 Metal(n=2-5))}
    4  {aitbias::route::strap metal2 0.3 {{0 0}}}            {aitbias::route::strap: points = '{0 0}' needs two points at least}
    5  {aitbias::route::strap metal2 0.3 {{0 0} {1 1}}}      {aitbias::route::strap: points: segment 0 0 to 1 1 is not horizontal or vertical}
    6  {aitbias::route::strap metal2 0.3 {{0 0} {1.0001 0}}} {aitbias::route::strap: points = 1.0001 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)}
    7  {aitbias::route::strap metal2 0.3 {{0 0} {x 0}}}      {aitbias::route::strap: points = 'x' is not a number}
    8  {aitbias::route::via 0 0 metal3 metal1}               {aitbias::route::via: from = metal3 must lie below to = metal1}
    9  {aitbias::route::via 0 0 poly metal1}                 {aitbias::route::via: layer = 'poly' must be one of metal1, metal2, metal3}
    10 {aitbias::route::via 0.0025 0 metal1 metal2}          {aitbias::route::via: point = 0.0025 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)}
    11 {aitbias::route::pin 2IN 0 0}                         {aitbias::route::pin: name = '2IN' is not a net name}
    12 {aitbias::route::pin IN 0 0 metal7}                   {aitbias::route::pin: layer = 'metal7' must be one of metal1, metal2, metal3}
    13 {aitbias::route::strap metal3 0.3 {{0 0} {0 1} {1 1.5}}} {aitbias::route::strap: points: segment 0 1 to 1 1.5 is not horizontal or vertical}
} {
    test route-bad-$id "route refuses $expected" -body {
        magic::select top cell
        set before [magic::what -list]
        list [catch $command message] $message [expr {[magic::what -list] eq $before}]
    } -result [list 1 $expected 1]
}

# ROW ORIENTATION AND DUMMIES
test mos_row-end-reference "one-finger reference at the row end shares its drain with the dummy" -body {
    set row [aitbias::mos_row name row_end type nmos w 1 l 1 pattern DABBBBD nets $ab]
    set strips {}
    foreach finger [dict get $row fingers] {
        lappend strips [dict get $finger letter][dict get $finger left]/[dict get $finger right]/[dict get $finger gate]
    }
    set strips
} -result {DIN/IN/IN AIN/VSS/IN BVSS/OUT/IN BOUT/VSS/IN BVSS/OUT/IN BOUT/VSS/IN DVSS/VSS/VSS}

test mos_row-break "a centred one-finger reference needs one diffusion break" -body {
    set row [aitbias::mos_row name row_break type nmos w 1 l 1 pattern BBABB nets $ab]
    set breaks 0
    set fingers [dict get $row fingers]
    foreach left [lrange $fingers 0 end-1] right [lrange $fingers 1 end] {
        incr breaks [expr {[dict get $left right] ne [dict get $right left]}]
    }
    list $breaks [file exists [file join $aitbias::outdir row_break.mag]]
} -result {1 1}

test mos_row-tracks "strip nets below, gate nets above with the end dummy on OUT, on the 5 nm grid" -body {
    set row [aitbias::mos_row name row_tracks type pmos w 2 l 0.5 pattern DABD nets {A {d IN g IN s VDD} B {d OUT g IN s VDD}}]
    set result {}
    foreach track [dict get $row tracks] {
        set y [dict get $track y]
        lappend result [dict get $track net] [dict get $track side] \
            [expr {abs($y / 0.005 - round($y / 0.005)) < 1e-6}]
    }
    set result
} -result {IN below 1 VDD below 1 OUT below 1 IN above 1 OUT above 1}

# MIRROR ORDER
test mirror-spread-1-4 "1:4 spreads the reference into the middle" -body {
    aitbias::spread_units {1 4} 1
} -result BBABB

test mirror-spread-1-1-2 "1:1:2 is interdigitated" -body {
    aitbias::spread_units {1 1 2} 1
} -result CABC

test mirror-spread-units "two fingers a unit keep the drains paired" -body {
    aitbias::spread_units {1 4} 2
} -result BBBBAABBBB

test mirror-cascode-nets "a cascoded mirror joins every net to one terminal list" -body {
    set mirror [aitbias::mirror name casc type nmos w 1 l 1 ratio {1 1 2} cascode_l 0.5]
    lsort [dict get $mirror nets]
} -result {IN OUT1 OUT2 VCAS VSS XA XB XC}

test guard_ring-outline "a PMOS ring sits in NWell on VDD" -body {
    set ring [aitbias::guard_ring name ring_p type pmos box {0 0 2 2}]
    list [dict get $ring net] [dict get $ring inner] [dict get $ring outer] [dict get $ring outline]
} -result {VDD {-0.500 -0.500 2.500 2.500} {-0.860 -0.860 2.860 2.860} {-1.100 -1.100 3.100 3.100}}

# RESISTOR STRINGS
proc on_grid {points} {
    set result 1
    foreach point $points {
        foreach value $point {
            set result [expr {$result && abs($value / 0.005 - round($value / 0.005)) < 1e-6}]
        }
    }
    return $result
}

test resistor_string-even "an even string ends at the bottom, one dummy each side" -body {
    set string [aitbias::resistor_string name rs_even w 0.5 l 9.46 units 4]
    list [dict get $string width] [dict get $string height] [dict get $string pitch] \
        [dict get $string terminals] [dict get $string dummy_net] [dict get $string dummy_terminals] \
        [dict get $string bodies] [dict get $string ring_clearance] \
        [file exists [file join $aitbias::outdir rs_even.mag]]
} -result {5.360 10.680 0.900 {A {1.330 0.330} B {4.030 0.330}} VSS {{0.430 5.340} {4.930 5.340}} {0.180 0.180 5.180 10.500} 0.520 1}

test resistor_string-taps "taps after an odd count sit on top links, after an even count on bottom links" -body {
    set string [aitbias::resistor_string name rs_taps w 1.0 l 19.075 units 10 taps {3 T1 6 T2}]
    set terminals [dict get $string terminals]
    list [dict get $string width] [dict get $string height] \
        [lsort [dict keys $terminals]] [dict get $terminals A] [dict get $terminals B] \
        [dict get $terminals T1] [dict get $terminals T2]
} -result {16.760 20.295 {A B T1 T2} {2.080 0.330} {14.680 0.330} {5.580 19.965} {9.780 0.330}}

test resistor_string-odd "an odd string without dummies ends at the top" -body {
    set string [aitbias::resistor_string name rs_odd w 0.5 l 2 units 3 dummies 0 ends {P N}]
    list [dict get $string width] [dict get $string height] [dict get $string terminals] \
        [dict get $string dummy_terminals]
} -result {2.660 3.220 {P {0.430 0.330} N {2.230 2.890}} {}}

test resistor_string-one-unit "a single unit runs from its bottom head to its top head" -body {
    set string [aitbias::resistor_string name rs_one w 0.5 l 0.5 units 1 dummies 0]
    dict get $string terminals
} -result {A {0.430 0.330} B {0.430 1.390}}

test resistor_string-two-dummies "with two dummies a side the landings sit on the outer dummies" -body {
    set string [aitbias::resistor_string name rs_dummies w 0.5 l 4 units 2 dummies 2 dummy_net GND]
    list [dict get $string width] [dict get $string terminals] [dict get $string dummy_net] \
        [dict get $string dummy_terminals]
} -result {5.360 {A {2.230 0.330} B {3.130 0.330}} GND {{0.430 2.610} {4.930 2.610}}}

test resistor_string-grid "an odd multiple of 5 nm in W still puts every terminal on the grid" -body {
    set string [aitbias::resistor_string name rs_grid w 0.505 l 3.335 units 3 taps {1 T}]
    list [on_grid [dict values [dict get $string terminals]]] [on_grid [dict get $string dummy_terminals]] \
        [on_grid [list [dict get $string bodies]]] [dict get $string height]
} -result {1 1 1 4.555}

set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
puts "generators: [expr {$total - $failed}] passed, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
