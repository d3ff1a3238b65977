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
    8  [list type nmos w 1.0 l 1.0 pattern ab nets $ab]      {pattern = 'ab' must be capital letters, one a finger (D for a dummy), and | for a diffusion break} \
    9  [list type nmos w 1.0 l 1.0 pattern DD nets $ab]      {pattern = 'DD' has no device, only dummies} \
    10 [list type nfet w 1.0 l 1.0 pattern AB nets $ab]      {type = 'nfet' must be nmos or pmos} \
    11 [list type nmos w 1.0 l 1.0 pattern AB nets {A {d IN s VSS} B {d OUT g IN s VSS}}] {nets: device A needs exactly d, g and s} \
    12 [list type nmos w 1.0 l 1.0 pattern AB nets {A {d IN g V+ s VSS} B {d OUT g IN s VSS}}] {nets A g = 'V+' is not a net name} \
    13 [list type nmos w 1.0 l 1.0 pattern AB nets {a b c}]  {nets = 'a b c' must be a dict of letter {d NET g NET s NET}} \
    14 [list type nmos w 1.0 l 1.0 pattern AB nets $ab size 2] {unknown option 'size' (known: name, type, w, l, pattern, nets, dummies, dummy_l, well, strip_tracks)} \
    15 [list type nmos w 1.0 pattern AB nets $ab]            {option 'l' is required} \
    16 [list type nmos w -1 l 1.0 pattern AB nets $ab]       {w = -1 is under 0.15 um (Act.a, SG13G2 Layout Rules section 5.5 Activ)} \
    17 [list type nmos w 1.0 l 0.295 pattern AB nets $ab]    {l = 0.295 is under 0.3 um, the shortest gate that lands on its track with two cuts} \
    18 [list type nmos w 1.0 l 1.0 dummy_l 0.295 pattern AB nets $ab] {dummy_l = 0.295 is under 0.3 um, the shortest gate that lands on its track with two cuts} \
    19 [list type pmos w 1.0 l 1.0 well 0.305 pattern AB nets $ab] {well = 0.305 is under 0.31 um (NW.c, SG13G2 Layout Rules section 5.1 NWell)} \
    20 [list type nmos w 1.0 l 1.0 dummies -1 pattern AB nets $ab] {dummies = '-1' must be a whole number of at least 0} \
    21 [list type nmos w 1.0 l 1.0 pattern |AB nets $ab]     {pattern = '|AB': a break | must sit between two fingers} \
    22 [list type nmos w 1.0 l 1.0 pattern AB| nets $ab]     {pattern = 'AB|': a break | must sit between two fingers} \
    23 [list type nmos w 1.0 l 1.0 pattern A||B nets $ab]    {pattern = 'A||B': a break | must sit between two fingers} \
    24 [list type nmos w 1.0 l 1.0 pattern AB nets $ab strip_tracks above] {strip_tracks = 'above' must be below or over} \
    25 [list type nmos w 1.0 l 1.0 pattern AB nets $ab strip_tracks {}] {strip_tracks = '' must be below or over} \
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
    9  {type nmos w 1.0 l 1.0 ratio {1 4} order AB}  {order = 'AB' has 1 fingers of A, the ratio asks for 2}
    10 {type nmos w 1.0 l 1.0 ratio {1 4} units 1 order ABBBBZ} {order = 'ABBBBZ' has a letter outside A, B}
    11 {type nmos w 1.0 l 1.0 ratio {1 4} units 0}   {units = '0' must be a whole number of at least 1}
    12 {type nmos w 1.0 l 1.0 ratio {1 4} dummies -1} {dummies = '-1' must be a whole number of at least 0}
    13 {type nmos w 1.0 l 1.0 ratio {1 1 2} outs OUT} {outs = 'OUT' must name 2 outputs}
    14 {type nmos w 1u l 1.0 ratio {1 4}}            {w = '1u' is not a number}
    15 {type pmos w 0.25 l 1.0 ratio {1 4}}          {w = 0.25 is under 0.3 um (Cnt.c, SG13G2 Layout Rules section 5.14 Cont)}
    16 {type nmos w 1.0 l 1.0 ratio {1 1 2} units 2} {ratio = '1 1 2' with units 2: devices A and B each need the row centre for an odd unit, so no common-centroid order without diffusion breaks exists; give units 4}
    17 {type nmos w 1.0 l 1.0 ratio {1 4} units 1}   {ratio = '1 4' with units 1: device A has 1 fingers, and a mirrored order needs an even count; give an even number of units}
    18 {type nmos w 1.0 l 1.26 ratio {1 4} units 2 dummies 2} {row: mean stress figure of B is 0.2229 and of A 0.1728 1/um, 0.0501 apart, over 0.05 1/um (more end dummies bring them closer)}
    19 {type nmos w 1.0 l 1.26 ratio {4 1} units 2 dummies 2} {row: mean stress figure of A is 0.2229 and of B 0.1728 1/um, 0.0501 apart, over 0.05 1/um (more end dummies bring them closer)}
    20 {type nmos w 1.0 l 1.0 ratio {1 1} order AABB} {row: centroid of B lies at 7.2500 um and of A at 4.4900 um, 2.7600 um apart, over a quarter of the 1.380 um finger pitch}
    21 {type nmos w 1.0 l 1.0 ratio {1 1} order BBAA} {row: centroid of A lies at 7.2500 um and of B at 4.4900 um, 2.7600 um apart, over a quarter of the 1.380 um finger pitch}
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

# TAP_STRAP PARAMETERS
set strap_short {length = 0.695 is under 0.7 um, the shortest strap that holds a pair of contacts (0.64 um, Cnt.a, Cnt.b and Cnt.c, SG13G2 Layout Rules section 5.14 Cont) and the Metal1 pad of its Via1 pair (0.7 um)}
foreach {id arguments expected} [list \
    1  {type x length 10}                  {type = 'x' must be nmos or pmos} \
    2  {type nmos length 0.695}            $strap_short \
    3  {type pmos length -1}               [string map {0.695 -1} $strap_short] \
    4  {type nmos length 10 width 0.295}   {width = 0.295 is under 0.3 um (Cnt.c, SG13G2 Layout Rules section 5.14 Cont)} \
    5  {type pmos length 10 width 0}       {width = 0 is under 0.3 um (Cnt.c, SG13G2 Layout Rules section 5.14 Cont)} \
    6  {type nmos length 10.0025}          {length = 10.0025 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)} \
    7  {type nmos length 10 width 0.3625}  {width = 0.3625 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)} \
    8  {type nmos length 10um}             {length = '10um' is not a number} \
    9  {type nmos length 10 step 2}        {unknown option 'step' (known: name, type, length, width)} \
    10 {type nmos}                         {option 'length' is required} \
    11 {type nmos length 10 net VSS}       {unknown option 'net' (known: name, type, length, width)} \
] {
    test tap_strap-bad-$id "tap_strap refuses $expected" -body {
        refused [list aitbias::tap_strap name bad_strap {*}$arguments] bad_strap
    } -result [list 1 "aitbias::tap_strap: $expected" 1]
}

test tap_strap-bad-name "tap_strap refuses a bad cell name" -body {
    refused {aitbias::tap_strap name tap.1 type nmos length 10} tap.1
} -result {1 {aitbias::tap_strap: name = 'tap.1' is not a cell name (a letter, then letters, digits or _)} 1}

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
    14 {aitbias::route::via 0 0 metal1 metal2 z}             {aitbias::route::via: along = 'z' must be x or y}
} {
    test route-bad-$id "route refuses $expected" -body {
        magic::select top cell
        set before [magic::what -list]
        list [catch $command message] $message [expr {[magic::what -list] eq $before}]
    } -result [list 1 $expected 1]
}

# ROW ORIENTATION, DUMMIES AND ISLANDS
proc drawn {row} {
    set strips {}
    foreach finger [dict get $row fingers] {
        lappend strips [dict get $finger letter][dict get $finger left]/[dict get $finger right]/[dict get $finger gate]
    }
    return $strips
}

test mos_row-shortest "the shortest gate and dummy, and the least well, are taken" -body {
    set row [aitbias::mos_row name row_short type pmos w 1 l 0.30 dummy_l 0.30 well 0.31 pattern AB \
        nets {A {d IN g IN s VDD} B {d OUT g IN s VDD}}]
    dict get $row pattern
} -result DABD

test mos_row-source-drain-source "a pair of one device reads source, drain, source with a dummy on the source at each end" -body {
    set row [aitbias::mos_row name row_pair type nmos w 1 l 1 pattern AA nets $ab]
    list [dict get $row pattern] [drawn $row]
} -result {DAAD {DVSS/VSS/VSS AVSS/IN/IN AIN/VSS/IN DVSS/VSS/VSS}}

test mos_row-break "a lone reference between output fingers gets one break with a dummy each side" -body {
    set row [aitbias::mos_row name row_break type nmos w 1 l 1 pattern BBABB nets $ab]
    set islands [split [dict get $row pattern] |]
    set ends 1
    foreach island $islands {
        set ends [expr {$ends && [string index $island 0] eq "D" && [string index $island end] eq "D"}]
    }
    list [llength $islands] $ends [file exists [file join $aitbias::outdir row_break.mag]]
} -result {2 1 1}

# An integer length once halved to 0 in the gate pad, which left the pad's
# poly out at odd lengths
proc painted {cell} {
    set stream [open [file join $aitbias::outdir $cell.mag]]
    set lines [lsearch -all -inline -not -regexp [split [read $stream] \n] {^(timestamp|magscale|tech|<< checkpaint)}]
    close $stream
    return $lines
}

test mos_row-integer-length "a length given as an integer is drawn as the same length given with a decimal point" -body {
    aitbias::mos_row name row_integer type nmos w 4 l 1 pattern AA nets $ab
    aitbias::mos_row name row_decimal type nmos w 4.0 l 1.0 pattern AA nets $ab
    aitbias::mos_row name row_integer_3 type nmos w 4 l 3 pattern AA nets $ab
    aitbias::mos_row name row_decimal_3 type nmos w 4.0 l 3.0 pattern AA nets $ab
    list [expr {[painted row_integer] eq [painted row_decimal]}] [expr {[painted row_integer_3] eq [painted row_decimal_3]}]
} -result {1 1}

test mos_row-forced-break "a break in the pattern splits one device into two islands" -body {
    dict get [aitbias::mos_row name row_forced type nmos w 1 l 1 pattern AA|AA nets $ab] pattern
} -result {DAAD|DAAD}

test mos_row-dummy-split "a dummy between strips of two nets takes the first and the second gets one of its own" -body {
    set row [aitbias::mos_row name row_split type nmos w 1 l 1 pattern ADB \
        nets {A {d X g G s Y} B {d P g G s Q}}]
    dict get $row pattern
} -result {DAD|DBD}

test mos_row-end-dummies "DUMMIES sets the dummies at the row ends, one stands at each inner break" -body {
    dict get [aitbias::mos_row name row_ends type nmos w 1 l 1 pattern AA|AA dummies 3 nets $ab] pattern
} -result {DDDAAD|DAADDD}

test mos_row-dummy-ties "dummy gates take no track; only the devices' gate nets do" -body {
    set row [aitbias::mos_row name row_tracks type pmos w 2 l 0.5 pattern DABD nets {A {d IN g IN s VDD} B {d OUT g IN s VDD}}]
    set result {}
    foreach track [dict get $row tracks] {
        set y [dict get $track y]
        lappend result [dict get $track net] [dict get $track side] \
            [expr {abs($y / 0.005 - round($y / 0.005)) < 1e-6}]
    }
    set result
} -result {IN below 1 VDD below 1 OUT below 1 IN above 1}

test mos_row-dummy-between "a dummy with devices on both sides takes a track" -body {
    set row [aitbias::mos_row name row_between type nmos w 1 l 1 pattern AADAA nets $ab]
    set nets {}
    foreach track [dict get $row tracks] {
        if {[dict get $track side] eq "above"} {
            lappend nets [dict get $track net]
        }
    }
    set nets
} -result {IN VSS}

# The hand figure of row DAABD at w = 1, l = 1: fingers stand 1.38 um apart
# from 0.34 um inside the island, which ends at 7.20 um. A1 has SA 1.72 and SB
# 4.48, A2 3.10 and 3.10, B 4.48 and 1.72, so S(A) = (0.65125 + 0.55556) / 2
# and S(B) = 1/2.22 + 1/4.98. Centroids are 0.20 um in from the cell edge.
test mos_row-stress-hand "stress figure and centroid against the hand figures" -body {
    set row [aitbias::mos_row name row_hand type nmos w 1 l 1 pattern AAB nets $ab]
    set devices [dict get $row devices]
    list [dict get $row pattern] \
        [format %.4f [expr {(1 / 2.22 + 1 / 4.98 + 2 / 3.60) / 2}]] [dict get $devices A stress] \
        [format %.4f [expr {1 / 2.22 + 1 / 4.98}]] [dict get $devices B stress] \
        [dict get $devices A centroid] [dict get $devices B centroid]
} -result {DAABD 0.6034 0.6034 0.6513 0.6513 3.1100 5.1800}

test mos_row-source-sides "one finger has its source on one side, a source-drain-source pair on both" -body {
    set row [aitbias::mos_row name row_sides type nmos w 1 l 1 pattern AAB nets $ab]
    set result {}
    dict for {letter device} [dict get $row devices] {
        lappend result $letter [dict get $device source_left] [dict get $device source_right]
    }
    set result
} -result {A 1 1 B 1 0}

test mos_row-well "a PMOS row keeps its well margin beyond the outer real gates and the channel, equal on both sides" -body {
    set row [aitbias::mos_row name row_well type pmos w 1 l 1 pattern AAB nets {A {d IN g IN s VDD} B {d OUT g IN s VDD}}]
    lassign [dict get $row well] wx1 wy1 wx2 wy2
    lassign [dict get $row active] ax1 ay1 ax2 ay2
    set first [expr {$ax1 + 0.34 + 1.38}]
    set last [expr {$ax1 + 0.34 + 3 * 1.38 + 1.0}]
    list [format %.3f [expr {$first - $wx1}]] [format %.3f [expr {$wx2 - $last}]] \
        [format %.3f [expr {$ay1 - $wy1}]] [format %.3f [expr {$wy2 - $ay2}]]
} -result {3.000 3.000 3.000 3.000}

# MIRROR ORDER
test mirror-order-1-4 "1:4 in pairs mirrored about the centre puts the reference's pair there" -body {
    aitbias::centroid_order mirror {1 4} 2 1.0 3 {A B}
} -result BBBBAABBBB

test mirror-order-centroid "tied entries of 1:1:2 share the row centre with C" -body {
    set mirror [aitbias::mirror name tied type nmos w 1 l 1 ratio {1 1 2} units 4 dummies 3]
    set row [lindex [dict get $mirror rows] 0]
    set result [list [dict get $row centroid_spread] [expr {[dict get $row stress_spread] <= 0.05}]]
    foreach letter [lsort [dict keys [dict get $row devices]]] {
        set device [dict get $row devices $letter]
        lappend result $letter [dict get $device fingers] [dict get $device source_left] [dict get $device source_right]
    }
    set result
} -result {0.0000 1 A 4 2 2 B 4 2 2 C 8 4 4}

test mirror-order-one-odd "one device with an odd unit takes the centre" -body {
    dict get [aitbias::mirror name one_odd type nmos w 1 l 2 ratio {2 1 2} dummies 3] order
} -result {AACCBBCCAA}

test mirror-stress-inside "1:4 at l = 1.265 lies just inside the stress limit" -body {
    set mirror [aitbias::mirror name inside type nmos w 1 l 1.265 ratio {1 4}]
    dict get [lindex [dict get $mirror rows] 0] stress_spread
} -result 0.0499

test mirror-cascode-nets "a cascoded mirror joins every net to one terminal list" -body {
    set mirror [aitbias::mirror name casc type nmos w 1 l 1 ratio {1 1 2} units 4 dummies 3 cascode_l 0.5]
    list [lsort [dict get $mirror nets]] [dict get [lindex [dict get $mirror rows] 1] stress_spread]
} -result {{IN OUT1 OUT2 VCAS VSS XA XB XC} 0.0000}

# MIRROR DEFAULTS
# Units and dummies that the mirror chooses when they are not given, for the
# common ratios. The stress figure depends on L alone, so one entry holds
# for both types and both widths; each case also proves the choice the least:
# one dummy fewer, and the unit step below, are refused
set chosen {
    0.3 {{1 1} {4 5} {1 2} {2 4} {1 4} {2 4} {2 3} {2 4} {1 1 2} {4 4} {1 2 4} {2 5}}
    0.5 {{1 1} {4 4} {1 2} {2 3} {1 4} {2 4} {2 3} {2 3} {1 1 2} {4 4} {1 2 4} {2 4}}
    1   {{1 1} {4 3} {1 2} {2 3} {1 4} {2 3} {2 3} {2 2} {1 1 2} {4 3} {1 2 4} {2 3}}
    2   {{1 1} {4 2} {1 2} {2 2} {1 4} {2 2} {2 3} {2 2} {1 1 2} {4 2} {1 2 4} {2 2}}
    4   {{1 1} {4 2} {1 2} {2 2} {1 4} {2 2} {2 3} {2 2} {1 1 2} {4 2} {1 2 4} {2 2}}
}
proc least_choice {type w l ratio} {
    set base [string map {. p " " _} "d_${type}_w${w}_l${l}_$ratio"]
    set mirror [aitbias::mirror name $base type $type w $w l $l ratio $ratio]
    set units [dict get $mirror units]
    set dummies [dict get $mirror dummies]
    set row [lindex [dict get $mirror rows] 0]
    set within [expr {[dict get $row stress_spread] <= 0.05
        && [dict get $row centroid_spread] <= 0.25 * [dict get $row pitch]}]
    set fewer_dummies refused
    if {$dummies > 2 && ![catch {aitbias::mirror name ${base}_d type $type w $w l $l ratio $ratio \
            units $units dummies [expr {$dummies - 1}]}]} {
        set fewer_dummies drawn
    }
    set fewer_units refused
    if {$units > 2 && ![catch {aitbias::mirror name ${base}_u type $type w $w l $l ratio $ratio \
            units [expr {$units / 2}]}]} {
        set fewer_units drawn
    }
    return [list $units $dummies $within $fewer_dummies $fewer_units]
}
foreach type {nmos pmos} {
    foreach w {1 2} {
        foreach {l cases} $chosen {
            foreach {ratio expected} $cases {
                test mirror-default-$type-w$w-l$l-[join $ratio :] \
                        "$type w $w l $l ratio {$ratio} takes units and dummies [join $expected { and }]" -body {
                    least_choice $type $w $l $ratio
                } -result [list {*}$expected 1 refused refused]
            }
        }
    }
}

# Worked by hand: 1:2 at w = 1, l = 1, order BBAABB. End of the island
# 0.34 um (Cnt.c + Cnt.a + Cnt.f), finger pitch 1.38 um. With 2 dummies the
# island holds 10 fingers and is 14.10 um long; the fingers of B have SA, SB
# of 3.10, 10.00 and 4.48, 8.62 um, those of A 5.86, 7.24 um, so S of B is
# (0.3730 + 0.3105) / 2 = 0.3417 and of A 0.2864 1/um: 0.0553 apart, over
# 0.05. With 3 dummies (16.86 um) B has 4.48, 11.38 and 5.86, 10.00 um and A
# 7.24, 8.62 um: B (0.2850 + 0.2525) / 2 = 0.2687, A 0.2388, 0.0299 apart
test mirror-default-hand "1:2 at l = 1 takes a third dummy, as the stress figures worked by hand ask" -body {
    set mirror [aitbias::mirror name hand_1_2 type nmos w 1 l 1 ratio {1 2}]
    set devices [dict get [lindex [dict get $mirror rows] 0] devices]
    list [dict get $mirror units] [dict get $mirror dummies] [dict get $mirror order] \
        [dict get $devices A stress] [dict get $devices B stress]
} -result {2 3 BBAABB 0.2388 0.2687}

test mirror-default-hand-two "1:2 at l = 1 with units 2 and two dummies given is refused at the hand figures" -body {
    refused {aitbias::mirror name hand_1_2_two type nmos w 1 l 1 ratio {1 2} units 2 dummies 2} hand_1_2_two
} -result {1 {aitbias::mirror: row: mean stress figure of B is 0.3417 and of A 0.2864 1/um, 0.0553 apart, over 0.05 1/um (more end dummies bring them closer)} 1}

# The bounds: eight devices of one unit each at l = 0.35 need units 8 and
# dummies 8, the last of both; at l = 0.3 nothing within them draws
test mirror-default-bound "1:1:1:1:1:1:1:1 at l = 0.35 takes the last units and dummies" -body {
    set mirror [aitbias::mirror name bound_8 type nmos w 1 l 0.35 ratio {1 1 1 1 1 1 1 1}]
    list [dict get $mirror units] [dict get $mirror dummies] \
        [expr {[dict get [lindex [dict get $mirror rows] 0] stress_spread] <= 0.05}]
} -result {8 8 1}

test mirror-default-bound-less "the same at units 8 with 7 dummies given is refused" -body {
    set outcome [refused {aitbias::mirror name bound_7 type nmos w 1 l 0.35 ratio {1 1 1 1 1 1 1 1} units 8 dummies 7} bound_7]
    list [lindex $outcome 0] [string match {*over 0.05 1/um*} [lindex $outcome 1]] [lindex $outcome 2]
} -result {1 1 1}

test mirror-default-past "1:1:1:1:1:1:1:1 at l = 0.3 is refused, naming every choice tried" -body {
    refused {aitbias::mirror name past_8 type nmos w 1 l 0.3 ratio {1 1 1 1 1 1 1 1}} past_8
} -result {1 {aitbias::mirror: no choice of units and dummies draws ratio '1 1 1 1 1 1 1 1' at l = 0.3; tried units 2: ratio = '1 1 1 1 1 1 1 1' with units 2: devices A and B and C and E and F and G and H and I each need the row centre for an odd unit, so no common-centroid order without diffusion breaks exists; give units 4; units 4 with 2 to 8 dummies (with 8, row: mean stress figure of A is 0.1975 and of I 0.1217 1/um, 0.0758 apart, over 0.05 1/um (more end dummies bring them closer)); units 8 with 2 to 8 dummies (with 8, row: mean stress figure of A is 0.1328 and of I 0.0811 1/um, 0.0517 apart, over 0.05 1/um (more end dummies bring them closer))} 1}

test mirror-default-units-given "units given, dummies chosen: 1:4 at l = 0.3 with units 2 takes 4 dummies" -body {
    set mirror [aitbias::mirror name given_units type nmos w 1 l 0.3 ratio {1 4} units 2]
    list [dict get $mirror units] [dict get $mirror dummies]
} -result {2 4}

test mirror-default-units-given-past "units given, no dummies within the bound draw it: the one choice is named" -body {
    refused {aitbias::mirror name given_units_past type nmos w 1 l 0.3 ratio {1 1 1 1 1 1 1 1} units 8} given_units_past
} -result {1 {aitbias::mirror: no choice of units and dummies draws ratio '1 1 1 1 1 1 1 1' at l = 0.3; tried units 8 with 2 to 8 dummies (with 8, row: mean stress figure of A is 0.1328 and of I 0.0811 1/um, 0.0517 apart, over 0.05 1/um (more end dummies bring them closer))} 1}

test mirror-default-units-given-order "units given without a common-centroid order is refused as before, whatever the dummies" -body {
    refused {aitbias::mirror name given_units_order type nmos w 1 l 1 ratio {1 1 2} units 2} given_units_order
} -result {1 {aitbias::mirror: ratio = '1 1 2' with units 2: devices A and B each need the row centre for an odd unit, so no common-centroid order without diffusion breaks exists; give units 4} 1}

test mirror-default-dummies-given "dummies given, units chosen: 1:4 at l = 0.3 without dummies takes units 8" -body {
    set mirror [aitbias::mirror name given_dummies type nmos w 1 l 0.3 ratio {1 4} dummies 0]
    list [dict get $mirror units] [dict get $mirror dummies] [dict get $mirror order]
} -result {8 0 BBAABBBBAABBBBBBBBBBBBBBBBBBBBAABBBBAABB}

test mirror-default-order-given "a given order fixes the units that it holds" -body {
    set mirror [aitbias::mirror name given_order type nmos w 1 l 1 ratio {1 1} order AABBBBAA]
    list [dict get $mirror units] [dict get $mirror dummies] [dict get $mirror order]
} -result {4 3 AABBBBAA}

test mirror-default-order-centroid "a given order off centre is refused at the first dummies, which cannot move a centroid" -body {
    refused {aitbias::mirror name given_off type nmos w 1.0 l 1.0 ratio {1 1} order AABB} given_off
} -result {1 {aitbias::mirror: row: centroid of B lies at 7.2500 um and of A at 4.4900 um, 2.7600 um apart, over a quarter of the 1.380 um finger pitch} 1}

test mirror-default-empty "an empty units or dummies is the same as not given" -body {
    set mirror [aitbias::mirror name empty_given type nmos w 1 l 1 ratio {1 2} units {} dummies {}]
    list [dict get $mirror units] [dict get $mirror dummies]
} -result {2 3}

test mirror-default-saved "a row drawn again with more dummies is saved" -body {
    set mirror [aitbias::mirror name saved_1_2 type nmos w 1 l 1 ratio {1 2}]
    set path [file join $aitbias::outdir saved_1_2_row.mag]
    list [dict get $mirror dummies] [file exists $path] [expr {[file exists $path] && [file size $path] > 0}]
} -result {3 1 1}

test new_cell-again "a cell drawn twice under one name is saved both times" -body {
    aitbias::mos_row name twice type nmos w 1 l 1 pattern AB nets $ab
    set path [file join $aitbias::outdir twice.mag]
    file delete $path
    aitbias::mos_row name twice type nmos w 1 l 1 pattern AABB nets $ab
    set file [open $path]
    set text [read $file]
    close $file
    list [file exists $path] [expr {[string length $text] > 0}]
} -result {1 1}

test mirror-default-garbled "a garbled units is refused, not taken as not given" -body {
    refused {aitbias::mirror name garbled type nmos w 1 l 1 ratio {1 2} units two} garbled
} -result {1 {aitbias::mirror: units = 'two' must be a whole number of at least 1} 1}

# The refusal itself, on figures placed just inside and just past each limit
proc judged {a b key} {
    set row [dict create pitch 1.000 devices [dict create \
        A [dict create stress 0.1 centroid 5.0] B [dict create stress 0.1 centroid 5.0]]]
    dict set row devices A $key $a
    dict set row devices B $key $b
    aitbias::check_row mirror $row row
}
foreach {id key a b expected} {
    1 stress   0.1000 0.1499 {}
    2 stress   0.1000 0.1501 {row: mean stress figure of B is 0.1501 and of A 0.1000 1/um, 0.0501 apart, over 0.05 1/um (more end dummies bring them closer)}
    3 stress   0.1501 0.1000 {row: mean stress figure of A is 0.1501 and of B 0.1000 1/um, 0.0501 apart, over 0.05 1/um (more end dummies bring them closer)}
    4 centroid 5.0000 5.2499 {}
    5 centroid 5.0000 5.2501 {row: centroid of B lies at 5.2501 um and of A at 5.0000 um, 0.2501 um apart, over a quarter of the 1.000 um finger pitch}
    6 centroid 5.2501 5.0000 {row: centroid of A lies at 5.2501 um and of B at 5.0000 um, 0.2501 um apart, over a quarter of the 1.000 um finger pitch}
    7 centroid 5.2499 5.0000 {}
} {
    test mirror-limit-$id "mirror judges $key $a against $b" -body {
        judged $a $b $key
    } -result $expected
}

test guard_ring-outline "a PMOS ring sits in NWell on VDD, 2 um from its box by default" -body {
    set ring [aitbias::guard_ring name ring_p type pmos box {0 0 2 2}]
    list [dict get $ring net] [dict get $ring inner] [dict get $ring outer] [dict get $ring outline]
} -result {VDD {-2.000 -2.000 4.000 4.000} {-2.360 -2.360 4.360 4.360} {-2.600 -2.600 4.600 4.600}}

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

# TAP STRAPS
# Rectangles of LAYER in the saved cell, in um, read back from its file
proc saved_rects {cell layer} {
    set file [open [file join $aitbias::outdir $cell.mag]]
    set lines [split [read $file] \n]
    close $file
    set unit 0.01
    set current ""
    set rects {}
    foreach line $lines {
        if {[regexp {^magscale (\d+) (\d+)$} $line - numerator denominator]} {
            set unit [expr {0.01 * $numerator / double($denominator)}]
        } elseif {[regexp {^<< (\S+) >>$} $line - name]} {
            set current $name
        } elseif {$current eq $layer && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x1 y1 x2 y2]} {
            lappend rects [lmap value [list $x1 $y1 $x2 $y2] {format %.3f [expr {$value * $unit}]}]
        }
    }
    return $rects
}

proc saved_bbox {cell layer} {
    set rects [saved_rects $cell $layer]
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

# Centres of the Via1 pairs. Magic keeps a via as several rectangles where
# the layers under it change, so rectangles that touch are joined first.
proc via_centres {cell} {
    set groups {}
    foreach rect [saved_rects $cell via1] {
        lassign $rect x1 y1 x2 y2
        set kept {}
        foreach group $groups {
            lassign $group a b c d
            if {$x1 <= $c && $a <= $x2 && $y1 <= $d && $b <= $y2} {
                set x1 [expr {min($x1, $a)}]
                set y1 [expr {min($y1, $b)}]
                set x2 [expr {max($x2, $c)}]
                set y2 [expr {max($y2, $d)}]
            } else {
                lappend kept $group
            }
        }
        set groups [lappend kept [list $x1 $y1 $x2 $y2]]
    }
    lmap group [lsort -real -index 0 $groups] {format %.3f [expr {([lindex $group 0] + [lindex $group 2]) / 2}]}
}

proc saved_text {cell} {
    set file [open [file join $aitbias::outdir $cell.mag]]
    set text [read $file]
    close $file
    return [regsub -line {^timestamp .*$} $text ""]
}

# Magic's DRC errors in each saved cell, counted in a Magic of its own. The
# Magic running these tests cannot count them: a cell drawn again under its
# name leaves its old copy in the DRC queue, and drc catchup then crashes
# on it (Magic 8.3.629).
proc drc_counts {cells} {
    set script [makeFile [string map [list OUTDIR [list [file normalize $aitbias::outdir]] CELLS [list $cells]] {
        magic::path search +OUTDIR
        foreach cell CELLS {
            magic::load $cell
            magic::select top cell
            magic::drc check
            magic::drc catchup
            puts "drc $cell [magic::drc list count total]"
        }
        exit 0
    }] drc_counts.tcl]
    set output [exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] $script 2>@1]
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^drc (\S+) (\d+)$} $line - cell count]} {
            lappend counts $cell $count
        }
    }
    return $counts
}

# A strap of 20 um takes Via1 pairs every 2 um, centred on its length, and
# the shortest one pair. A PMOS strap stands NW.e (0.24 um) inside its NWell
# on every side.
foreach {id type length expected} {
    nmos_20  nmos 20   {{cell tap_nmos_20 width 20.000 height 0.360 tracks {{net VSS side strap y 0.180 x1 0.000 x2 20.000}} net VSS}
                        {0.000 0.000 20.000 0.360} {0.000 0.000 20.000 0.360}
                        {1.000 3.000 5.000 7.000 9.000 11.000 13.000 15.000 17.000 19.000}}
    pmos_20  pmos 20   {{cell tap_pmos_20 width 20.480 height 0.840 tracks {{net VDD side strap y 0.420 x1 0.000 x2 20.480}} net VDD}
                        {0.240 0.240 20.240 0.600} {0.000 0.000 20.480 0.840}
                        {1.240 3.240 5.240 7.240 9.240 11.240 13.240 15.240 17.240 19.240}}
    nmos_0p7 nmos 0.70 {{cell tap_nmos_0p7 width 0.700 height 0.360 tracks {{net VSS side strap y 0.180 x1 0.000 x2 0.700}} net VSS}
                        {0.000 0.000 0.700 0.360} {0.000 0.000 0.700 0.360} 0.350}
    pmos_0p7 pmos 0.70 {{cell tap_pmos_0p7 width 1.180 height 0.840 tracks {{net VDD side strap y 0.420 x1 0.000 x2 1.180}} net VDD}
                        {0.240 0.240 0.940 0.600} {0.000 0.000 1.180 0.840} 0.590}
} {
    test tap_strap-$id "a $type strap $length um long: its track, diffusion, well and Via1 pairs" -body {
        set cell tap_$id
        set strap [aitbias::tap_strap name $cell type $type length $length]
        set diffusion [expr {$type eq "nmos" ? "psubdiff" : "nsubdiff"}]
        set well [expr {$type eq "nmos" ? "pwell" : "nwell"}]
        list $strap [saved_bbox $cell $diffusion] [saved_bbox $cell $well] [via_centres $cell]
    } -result [list {*}$expected]
}

test tap_strap-cover "Metal1 covers the strap, the Metal2 track runs the cell's width 0.30 wide, contacts stop 0.10 um from the ends" -body {
    aitbias::tap_strap name tap_cover type pmos length 5.005
    list [saved_bbox tap_cover metal1] [saved_bbox tap_cover metal2] [saved_bbox tap_cover nsubdiffcont] \
        [via_centres tap_cover]
} -result {{0.240 0.240 5.245 0.600} {0.000 0.270 5.485 0.570} {0.340 0.340 5.145 0.500} {0.740 2.740 4.740}}

test tap_strap-odd-width "a width of an odd count of grid steps keeps the track and contacts on the grid" -body {
    set strap [aitbias::tap_strap name tap_odd type nmos length 3 width 0.365]
    list [dict get [lindex [dict get $strap tracks] 0] y] [saved_bbox tap_odd psubdiffcont]
} -result {0.180 {0.100 0.100 2.900 0.260}}

foreach type {nmos pmos} {
    test tap_strap-integer-$type "integer arguments draw a $type strap exactly as reals do" -body {
        set whole [aitbias::tap_strap name tap_whole_$type type $type length 10 width 1]
        set real [aitbias::tap_strap name tap_real_$type type $type length 10.0 width 1.0]
        list [expr {[dict replace $whole cell tap_real_$type] eq $real}] \
            [expr {[saved_text tap_whole_$type] eq [saved_text tap_real_$type]}]
    } -result {1 1}
}

# The block's rows stand 0.30 um apart, Metal2 track to track, so an NMOS
# strap must sit that close to a row on either side. A PMOS strap 0.30 um
# off would break NW.b, so it abuts the row and shares its NWell.
proc strap_beside {type gap} {
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]
    set nets [list A [list d IN g IN s $rail] B [list d OUT g IN s $rail]]
    set row [aitbias::mos_row name beside_row_$type type $type w 1.0 l 1.0 pattern AABB nets $nets]
    set strap [aitbias::tap_strap name beside_tap_$type type $type length [dict get $row width]]
    set row_y [expr {[dict get $strap height] + $gap}]
    aitbias::new_cell beside_$type
    aitbias::place beside_tap_$type 0 0
    aitbias::place beside_row_$type 0 $row_y
    aitbias::place beside_tap_$type 0 [expr {$row_y + [dict get $row height] + $gap}]
    aitbias::save_cell beside_$type
    return [file exists [file join $aitbias::outdir beside_$type.mag]]
}
test tap_strap-beside-nmos "NMOS straps stand 0.30 um below and above an NMOS row" -body {
    strap_beside nmos 0.30
} -result 1
test tap_strap-beside-pmos "PMOS straps abut a PMOS row below and above" -body {
    strap_beside pmos 0
} -result 1

# A strap with a Metal1 square under M1.a proves that the count sees errors
test tap_strap-drc "every strap drawn above, and the straps beside rows, are clean in Magic's DRC" -body {
    aitbias::tap_strap name tap_faulty type nmos length 5
    aitbias::paint metal1 1.0 1.0 1.1 1.1
    aitbias::save_cell tap_faulty
    set counts [drc_counts {tap_nmos_20 tap_pmos_20 tap_nmos_0p7 tap_pmos_0p7 tap_cover tap_odd
        tap_whole_nmos tap_whole_pmos beside_nmos beside_pmos tap_faulty}]
    dict set counts tap_faulty [expr {[dict get $counts tap_faulty] > 0}]
    set counts
} -result {tap_nmos_20 0 tap_pmos_20 0 tap_nmos_0p7 0 tap_pmos_0p7 0 tap_cover 0 tap_odd 0 tap_whole_nmos 0 tap_whole_pmos 0 beside_nmos 0 beside_pmos 0 tap_faulty 1}

# STRIP TRACKS OVER THE DIFFUSION
# Three devices of two nets each, so that a narrow row spills its strip
# tracks below its diffusion and a wide one holds them all over it
set over_nets {A {d X g G s VSS} B {d Y g G s VSS} C {d Z g H s X}}

# Lines of the netlist that Magic extracts from a copy of CELL, with each
# {net y} of LABELS labelled on Metal2 at x = 0.1 um. Extracted in a Magic of
# its own, as drc_counts counts, from a copy of the cell, since this Magic
# holds the lock of the cell's own file.
proc extracted_lines {cell {labels {}}} {
    set folder [file normalize [makeDirectory extracted_$cell]]
    file copy -force [file join $aitbias::outdir $cell.mag] $folder
    set script [makeFile [string map [list CELL $cell \
            LABELS [list $labels] FOLDER [list $folder]] {
        cd FOLDER
        magic::load CELL
        foreach {net y} LABELS {
            magic::box values 0.1um ${y}um 0.1um ${y}um
            magic::label $net c metal2
        }
        magic::extract path .
        magic::extract all
        magic::ext2spice lvs
        magic::ext2spice -o CELL.spice
        exit 0
    }] extract_$cell.tcl]
    exec magic -dnull -noconsole \
        -rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc] $script 2>@1
    set stream [open [file join $folder $cell.spice]]
    set lines [split [read $stream] \n]
    close $stream
    return $lines
}

# Devices of CELL as Magic extracts them, each {gate {source drain}} with
# source and drain in name order, after every track of ROW is labelled with
# its net; dummies, with all three terminals on one net, are left out
proc extracted_devices {cell row} {
    set labels {}
    foreach track [dict get $row tracks] {
        lappend labels [dict get $track net] [dict get $track y]
    }
    set devices {}
    foreach line [extracted_lines $cell $labels] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sg13_lv_[np]mos } $line - d g s]} {
            if {$d ne $g || $g ne $s} {
                lappend devices [list $g [lsort [list $d $s]]]
            }
        }
    }
    return [lsort $devices]
}

test mos_row-over-wide "strip tracks over a wide diffusion stand in it from the top down, a track pitch apart, and the row is lower by their count" -body {
    set over [aitbias::mos_row name row_over_wide type nmos w 4 l 1 pattern ABCCBA nets $over_nets strip_tracks over]
    set below [aitbias::mos_row name row_below_wide type nmos w 4 l 1 pattern ABCCBA nets $over_nets]
    lassign [dict get $over active] - ay1 - ay2
    set result [list $ay1 $ay2]
    foreach track [dict get $over tracks] {
        lappend result [dict get $track net] [dict get $track side] [dict get $track y]
    }
    lappend result [dict get $over height] [dict get $below height]
} -result {0.000 4.000 X over 3.850 VSS over 3.250 Y over 2.650 Z over 2.050 G above 4.950 H above 5.550 5.700 8.100}

# Four tracks of 0.30 um at a pitch of 0.60 um, the first 0.15 um under the
# diffusion's top, need 2.10 um; a diffusion of 1 um starts 1.25 um up
test mos_row-over-narrow "strip tracks that a narrow diffusion cannot hold go on below it, and the lowest keeps clear of the cell's bottom edge" -body {
    set row [aitbias::mos_row name row_over_narrow type nmos w 1 l 0.3 pattern ABCCBA nets $over_nets strip_tracks over]
    lassign [dict get $row active] - ay1 - ay2
    set result [list $ay1 $ay2]
    foreach track [dict get $row tracks] {
        if {[dict get $track side] eq "over"} {
            lappend result [dict get $track net] [dict get $track y]
        }
    }
    set result
} -result {1.250 2.250 X 2.100 VSS 1.500 Y 0.900 Z 0.300}

# Every device reaches the tracks of its own nets, over the diffusion as
# below it, and a gate length of 0.30 um keeps the pads clean in DRC
test mos_row-over-extracted "rows with strip tracks over the diffusion extract to the devices asked for" -body {
    set result {}
    foreach {cell type w l} {row_over_wide nmos 4 1 row_over_narrow nmos 1 0.3 row_over_pmos pmos 1 0.3} {
        set row [aitbias::mos_row name $cell type $type w $w l $l pattern ABCCBA nets $over_nets strip_tracks over \
            {*}[expr {$type eq "pmos" ? {well 0.5} : {}}]]
        lappend result $cell [extracted_devices $cell $row]
    }
    set result
} -result [lrepeat 1 row_over_wide {{G {VSS X}} {G {VSS X}} {G {VSS Y}} {G {VSS Y}} {H {X Z}} {H {X Z}}} \
    row_over_narrow {{G {VSS X}} {G {VSS X}} {G {VSS Y}} {G {VSS Y}} {H {X Z}} {H {X Z}}} \
    row_over_pmos {{G {VSS X}} {G {VSS X}} {G {VSS Y}} {G {VSS Y}} {H {X Z}} {H {X Z}}}]

test mos_row-over-drc "rows with strip tracks over the diffusion are clean in Magic's DRC" -body {
    drc_counts {row_over_wide row_over_narrow row_over_pmos}
} -result {row_over_wide 0 row_over_narrow 0 row_over_pmos 0}

# A row below and a row over the diffusion, of the same devices, differ
# only in their strip tracks and Metal1: the gates, pads above and Activ
# stand the same, so the two options draw one device row
test mos_row-over-same-devices "the option moves tracks only: fingers and pattern are the same either way" -body {
    set over [aitbias::mos_row name row_same_over type nmos w 2 l 1 pattern AABB nets $ab strip_tracks over]
    set below [aitbias::mos_row name row_same_below type nmos w 2 l 1 pattern AABB nets $ab]
    list [expr {[dict get $over pattern] eq [dict get $below pattern]}] \
        [expr {[dict get $over fingers] eq [dict get $below fingers]}] \
        [expr {[dict get $over devices] eq [dict get $below devices]}] \
        [expr {[dict get $over width] == [dict get $below width]}]
} -result {1 1 1 1}

# CAP_ARRAY
# Each size just past its limit; the sizes at the limits are drawn below
set mim_short {is under 2.04 um, the narrowest MIM whose top plate, 0.2 um inside it, is 1.64 um wide (TM1.a, SG13G2 Layout Rules section 5.22 TopMetal1)}
foreach {id arguments expected} [list \
    1  {w 1.135 l 10 rows 2 columns 2}           {w = 1.135 is under 1.14 um (MIM.a, SG13G2 Layout Rules section 6.11 MIM)} \
    2  {w 2.035 l 10 rows 2 columns 2}           "w = 2.035 $mim_short" \
    3  {w 10 l 2.035 rows 2 columns 2}           "l = 2.035 $mim_short" \
    4  {w 75 l 75.005 rows 1 columns 1}          {w = 75 and l = 75.005 make a MIM of 5625.38 um2, over 5625 um2 (MIM.g, SG13G2 Layout Rules section 6.11 MIM)} \
    5  {w 10 l 10 rows 2 columns 2 space 0.595}  {space = 0.595 is under 0.6 um (MIM.b, SG13G2 Layout Rules section 6.11 MIM)} \
    6  {w 10 l 10 rows 2 columns 2 space 1.235}  {space = 1.235 is under 1.24 um, where the top plates of neighbours, 0.2 um inside their MIMs, stand 1.64 um apart (TM1.b, SG13G2 Layout Rules section 5.22 TopMetal1)} \
    7  {w 10.0025 l 10 rows 2 columns 2}         {w = 10.0025 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)} \
    8  {w 10 l 10 rows 2 columns 2 space 1.2425} {space = 1.2425 is off the 5 nm grid (grid, SG13G2 Layout Rules section 3.1 Grid Rules)} \
    9  {w 10u l 10 rows 2 columns 2}             {w = '10u' is not a number} \
    10 {w 10 l 10 rows 0 columns 2}              {rows = '0' must be a whole number of at least 1} \
    11 {w 10 l 10 rows 2 columns 1.5}            {columns = '1.5' must be a whole number of at least 1} \
    12 {w 10 l 10 rows 2 columns 2 top 1A}       {top = '1A' is not a net name} \
    13 {w 10 l 10 rows 2 columns 2 bottom V+}    {bottom = 'V+' is not a net name} \
    14 {w 10 l 10 rows 2 columns 2 top VDD bottom VDD} {top = bottom = VDD: the plates need two nets} \
    15 {w 10 l 10 rows 2 columns 2 guard 1}      {unknown option 'guard' (known: name, w, l, rows, columns, space, top, bottom)} \
    16 {w 10 l 10 columns 2}                     {option 'rows' is required} \
] {
    test cap_array-bad-$id "cap_array refuses $expected" -body {
        refused [list aitbias::cap_array name bad_caps {*}$arguments] bad_caps
    } -result [list 1 "aitbias::cap_array: $expected" 1]
}

test cap_array-bad-name "cap_array refuses a bad cell name" -body {
    refused {aitbias::cap_array name caps.1 w 10 l 10 rows 2 columns 2} caps.1
} -result {1 {aitbias::cap_array: name = 'caps.1' is not a cell name (a letter, then letters, digits or _)} 1}

# Worked by hand: 2 rows of 3 units of 3 x 4 um at the default space of
# 1.24 um. The Metal5 plate reaches MIM.c (0.6 um) past the MIMs and holds
# the bottom bar of 1.64 um, so the MIMs start at 2.24 um and end at
# 2.24 + 2 x 4 + 1.24 = 11.48 um, and the top bar starts 1.44 um higher.
# The width is 2 x 0.6 + 3 x 3 + 2 x 1.24 = 12.68 um. Each plate stands
# 0.2 um inside its MIM, 2.6 um wide, and its strap of 1.64 um sits
# 0.48 um in from the plate's edge.
test cap_array-hand "a 2 x 3 array against the hand figures" -body {
    set array [aitbias::cap_array name caps_hand w 3 l 4 rows 2 columns 3]
    set straps {}
    foreach rect [saved_rects caps_hand metal6] {
        if {[lindex $rect 1] eq "6.040"} {
            lappend straps [list [lindex $rect 0] [lindex $rect 2] [lindex $rect 3]]
        }
    }
    list $array [llength [saved_rects caps_hand mimcapcontact]] [saved_bbox caps_hand mimcapcontact] \
        [saved_bbox caps_hand metal5] [saved_bbox caps_hand metal6] [lsort -real -index 0 $straps]
} -result {{cell caps_hand width 12.680 height 14.560 terminals {TOP {6.340 13.740} BOT {6.340 0.820}} layers {TOP metal6 BOT metal5} bars {TOP {0.000 12.920 12.680 14.560} BOT {0.000 0.000 12.680 1.640}} units 6 pitch {4.240 5.240} mims {0.600 2.240 12.080 11.480}} 6 {0.800 2.440 11.880 11.280} {0.000 0.000 12.680 12.080} {0.000 6.040 12.680 14.560} {{1.280 2.920 7.680} {5.520 7.160 7.680} {9.760 11.400 7.680}}}

test cap_array-limits "the narrowest MIM, the largest and the closest space are drawn" -body {
    set narrow [aitbias::cap_array name caps_narrow w 2.04 l 2.04 rows 2 columns 2 space 1.24]
    set large [aitbias::cap_array name caps_large w 75 l 75 rows 1 columns 1]
    list [dict get $narrow width] [dict get $narrow height] [dict get $large width] \
        [saved_bbox caps_narrow mimcapcontact] [saved_bbox caps_large mimcapcontact]
} -result {6.520 10.640 76.200 {0.800 2.440 5.720 7.360} {0.800 2.440 75.400 77.040}}

test cap_array-grid "a plate of an odd count of grid steps keeps its strap and terminals on the grid" -body {
    set array [aitbias::cap_array name caps_odd w 7.005 l 7 rows 2 columns 2 top VDD bottom VSS]
    set edges {}
    foreach rect [saved_rects caps_odd metal6] {
        lappend edges {*}$rect
    }
    list [on_grid [dict values [dict get $array terminals]]] [on_grid [list $edges]] \
        [dict keys [dict get $array terminals]] [dict get $array width]
} -result {1 1 {VDD VSS} 16.450}

test cap_array-integer "integer arguments draw the array exactly as reals do" -body {
    set whole [aitbias::cap_array name caps_whole w 7 l 7 rows 1 columns 2 space 2]
    set real [aitbias::cap_array name caps_real w 7.0 l 7.0 rows 1 columns 2 space 2.0]
    list [expr {[dict replace $whole cell caps_real] eq $real}] [expr {[painted caps_whole] eq [painted caps_real]}]
} -result {1 1}

test cap_array-pins "the plates are ports, TOP on TopMetal1 and BOT on Metal5, at the centres of their bars" -body {
    aitbias::cap_array name caps_pins w 3 l 4 rows 2 columns 3
    lsearch -all -inline -regexp [painted caps_pins] {^(rlabel|port) }
} -result {{rlabel metal6 629 1369 639 1379 0 TOP} {port 1 nsew} {rlabel metal5 629 77 639 87 0 BOT} {port 2 nsew}}

# A MIM array with a TopMetal1 square under TM1.a proves that the count sees errors
test cap_array-drc "every array drawn above is clean in Magic's DRC" -body {
    aitbias::cap_array name caps_faulty w 3 l 3 rows 1 columns 1
    aitbias::paint metal6 0.5 0.5 1.0 1.0
    aitbias::save_cell caps_faulty
    set counts [drc_counts {caps_hand caps_narrow caps_large caps_odd caps_whole caps_pins caps_faulty}]
    dict set counts caps_faulty [expr {[dict get $counts caps_faulty] > 0}]
    set counts
} -result {caps_hand 0 caps_narrow 0 caps_large 0 caps_odd 0 caps_whole 0 caps_pins 0 caps_faulty 1}

# MIM devices of CELL as Magic extracts them, each {top bottom w l}
proc extracted_caps {cell} {
    set devices {}
    foreach line [extracted_lines $cell] {
        if {[regexp {^X\S+ (\S+) (\S+) cap_cmim (.*)$} $line - top bottom sizes]} {
            set size [dict create]
            foreach word $sizes {
                lassign [split $word =] key value
                dict set size $key $value
            }
            lappend devices [list $top $bottom [dict get $size w] [dict get $size l]]
        }
    }
    return [lsort $devices]
}

test cap_array-extracted "the arrays extract to their cap_cmim units, top plate first" -body {
    list [extracted_caps caps_hand] [extracted_caps caps_odd] [extracted_caps caps_large]
} -result [list [lrepeat 6 {TOP BOT 3u 4u}] [lrepeat 4 {VDD VSS 7.005u 7u}] [list {TOP BOT 75u 75u}]]

# README
# Every indented block of the README that is Tcl runs as written: a script
# that starts with package require, or a session whose lines after "% " are
# commands and whose other lines are what the command returns or the
# message that it stops with
proc readme_blocks {path} {
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set blocks {}
    set block {}
    foreach line [concat $lines [list ""]] {
        if {[string match "    *" $line]} {
            lappend block [string range $line 4 end]
        } elseif {[llength $block]} {
            set first [lindex $block 0]
            if {[string match "% *" $first] || [string match "package require aitbias*" $first]} {
                lappend blocks $block
            }
            set block {}
        }
    }
    return $blocks
}
proc readme_run {block} {
    if {![string match "% *" [lindex $block 0]]} {
        if {[catch {uplevel #0 [join $block \n]} message]} {
            return "script stops: $message"
        }
        return "script runs"
    }
    set verdict "session matches"
    set command ""
    set expected {}
    foreach line [concat $block [list "% "]] {
        if {[string match "% *" $line]} {
            if {$command ne ""} {
                catch {uplevel #0 $command} result
                if {$result ne [join $expected \n]} {
                    return "session differs at '$command': '$result'"
                }
            }
            set command [string range $line 2 end]
            set expected {}
        } else {
            lappend expected $line
        }
    }
    return $verdict
}
test readme-examples "the README's Tcl examples run as written" -body {
    lmap block [readme_blocks README.md] {readme_run $block}
} -result {{session matches} {script runs} {session matches}}

set failed $tcltest::numTests(Failed)
set total $tcltest::numTests(Total)
cleanupTests
puts "generators: [expr {$total - $failed}] passed, $failed failed"
exit [expr {$failed > 0 || $total == 0}]
