# ---------------------------------------------------------------------------
# core.tcl  EX-CCCII pair and C1/C2 array, drawn in Magic
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# Sizes follow the schematics of exccii_a (XC1) and exccii_b (XC2). A device
# of several fingers is drawn as parallel devices of w / fingers, rounded to
# 10 nm, which LVS merges back into the schematic's one device.
#   device       type  w      l    fingers  drain  gate  source
set devices {
    XC1.XMPR     pmos  16     4    2        IBP    IBP   VDD
    XC1.XMNR     nmos  8      8    1        IBN    IBN   VSS
    XC1.XMPT     pmos  16     4    2        GN     IBP   VDD
    XC1.XMNT     nmos  8      8    1        GP     IBN   VSS
    XC1.XMND     nmos  26     1.9  4        GN     GN    Y
    XC1.XMPD     pmos  40     1.2  4        GP     GP    Y
    XC1.XMNX1    nmos  26     1.9  4        DN1    GN    X1
    XC1.XMPX1    pmos  40     1.2  4        DP1    GP    X1
    XC1.XMNX2    nmos  26     1.9  4        DN2    GN    X2
    XC1.XMPX2    pmos  40     1.2  4        DP2    GP    X2
    XC1.XMD1P    pmos  5      2    1        DN1    DN1   VDD
    XC1.XMD1N    nmos  2.5    4    1        DP1    DP1   VSS
    XC1.XMD2P    pmos  5      2    1        DN2    DN2   VDD
    XC1.XMD2N    nmos  2.5    4    1        DP2    DP2   VSS
    XC1.XMZP     pmos  3      2    1        Z2N    DN2   VDD
    XC1.XMZN     nmos  1.5    4    1        Z2N    DP2   VSS
    XC1.XMQ1P    pmos  5      2    1        RN     DN2   VDD
    XC1.XMRN     nmos  26     1.9  4        RN     RN    VSS
    XC1.XMRND1   nmos  26     1.9  4        VSS    RN    VSS
    XC1.XMQ2N    nmos  26     1.9  4        MR     RN    VSS
    XC1.XMMR     pmos  8.75   3.5  1        MR     MR    VDD
    XC1.XMMRD    pmos  29.3     3.5  3        VDD    MR    VDD
    XC1.XMQP     pmos  28.43  3.5  4        IOQ    MR    VDD
    XC1.XMQ1N    nmos  2.5    4    1        RP     DP2   VSS
    XC1.XMRP     pmos  40     1.2  4        RP     RP    VDD
    XC1.XMRPD1   pmos  40     1.2  4        VDD    RP    VDD
    XC1.XMQ2P    pmos  40     1.2  4        NR     RP    VDD
    XC1.XMNR2    nmos  4.375  7    1        NR     NR    VSS
    XC1.XMNRD    nmos  14.65       7    2        VSS    NR    VSS
    XC1.XMQN     nmos  14.22  7    2        IOQ    NR    VSS
    XC2.XMPR     pmos  16     4    2        IBP    IBP   VDD
    XC2.XMNR     nmos  8      8    1        IBN    IBN   VSS
    XC2.XMPT     pmos  16     4    2        GN     IBP   VDD
    XC2.XMNT     nmos  8      8    1        GP     IBN   VSS
    XC2.XMND     nmos  26     1.9  4        GN     GN    Y
    XC2.XMPD     pmos  40     1.2  4        GP     GP    Y
    XC2.XMNX1    nmos  26     1.9  4        DN1    GN    X1
    XC2.XMPX1    pmos  40     1.2  4        DP1    GP    X1
    XC2.XMNX2    nmos  26     1.9  4        DN2    GN    X2
    XC2.XMPX2    pmos  40     1.2  4        DP2    GP    X2
    XC2.XMD1P    pmos  5      2    1        DN1    DN1   VDD
    XC2.XMD1N    nmos  2.5    4    1        DP1    DP1   VSS
    XC2.XMD2P    pmos  8.75   3.5  1        DN2    DN2   VDD
    XC2.XMD2N    nmos  4.375  7    1        DP2    DP2   VSS
    XC2.XMZP     pmos  11     2    1        Z1N    DN1   VDD
    XC2.XMZN     nmos  5.5      4    1        Z1N    DP1   VSS
    XC2.XMIP     pmos  43.75  3.5  5        IOI    DN2   VDD
    XC2.XMIN     nmos  21.875 7    3        IOI    DP2   VSS
    XC2.XMRP     pmos  16.95  3.5  2        ZR     DN2   VDD
    XC2.XMRN     nmos  8.475  7    1        ZR     DP2   VSS
}

# Cell ports on the nets of subckt core
array set ports {
    XC1 {VDD VDD VSS VSS IBN IBN1 IBP IBP1 Y B X1 VMID X2 A Z2N B IOQ IOQ}
    XC2 {VDD VDD VSS VSS IBN IBN2 IBP IBP2 Y B X1 VMID X2 VMID Z1N A IOI IOI ZR ZR}
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Fingers from the axis outward. XC1 lies left of the axis as the mirror image
# of XC2, with the Q replica chain at its outer end. Below each row runs a
# channel of metal3 tracks, one for each net, in the order given. A pattern
# such as *.GN stands for each cell's own net, and its track is split at the
# axis.
set shared(N1) {XMND XMNX1 XMNX2 XMNX2 XMNX1 XMND XMND XMNX1 XMNX2 XMNX2 XMNX1 XMND}
set shared(N2) {XMNR XMNT XMD1N XMZN XMD2N}
set shared(P2) {XMPR XMPT XMPT XMPR XMD1P XMZP XMD2P}
set shared(P1) {XMPD XMPX1 XMPX2 XMPX2 XMPX1 XMPD XMPD XMPX1 XMPX2 XMPX2 XMPX1 XMPD}

# Fingers beyond the shared ones, at the outer end of each cell's row
array set outer {
    N1,XC1   {XMRN XMQ2N XMRND1 XMRND1 XMQ2N XMRN XMRN XMQ2N XMRND1 XMRND1 XMQ2N XMRN}
    N1,XC2   {}
    N2,XC1   {XMQ1N XMNRD XMQN XMNR2 XMQN XMNRD}
    N2,XC2   {XMIN XMIN XMIN XMRN}
    P2,XC1   {XMQ1P XMMRD XMQP XMQP XMMR XMQP XMQP XMMRD XMMRD}
    P2,XC2   {XMIP XMIP XMIP XMIP XMIP XMRP XMRP}
    P1,XC1   {XMRP XMQ2P XMRPD1 XMRPD1 XMQ2P XMRP XMRP XMQ2P XMRPD1 XMRPD1 XMQ2P XMRP}
    P1,XC2   {}
}
set rows {N1 N2 P2 P1}

array set channels {
    N1   {*.GN *.DN1 *.DN2 *.RN *.MR B VMID A VSS}
    N2   {IBN? *.GP *.DP1 *.DP2 *.RP *.NR B A IO? ZR VSS}
    P2   {IBP? *.GN *.DN1 *.DN2 *.RN *.MR B A IO? ZR VDD}
    P1   {*.GP *.DP1 *.DP2 *.RP *.NR B VMID A VDD}
}

# Metal4 trunks join a net's tracks across channels. Trunks of ports run up
# to the top edge, where the port is labelled.
set trunks(west)  {XC1.GN XC1.GP XC1.DN1 XC1.DP1 XC1.DN2 XC1.DP2
                   XC1.RN XC1.MR XC1.RP XC1.NR IOQ IBN1 IBP1}
set trunks(east)  {XC2.GN XC2.GP XC2.DN1 XC2.DP1 XC2.DN2 XC2.DP2
                   IOI ZR IBN2 IBP2}
set toplabels     {VMID A B IOQ IBN1 IBP1 IOI ZR IBN2 IBP2 VDD}

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Unit cap_cmim of w = l = unit, as drawn from the top. A marks a unit of C1,
# B one of C2 and D a dummy with both plates on VSS. The active sites are point-symmetric
# about the centre, so C1 and C2 share one centroid.
set unit 23.1
set pattern {
    {D D D D D D D D}
    {D B A A B A A D}
    {D A A B A A B D}
    {D A B A A B A D}
    {D B A A B A A D}
    {D A A B A A B D}
    {D D D D D D D D}
}

# ---------------------------------------------------------------------------
# Pitches
# ---------------------------------------------------------------------------
set axis       1.0
set fingergap  0.6
set trackpitch 0.65
set trunkpitch 0.8
set capchannel 6.2

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------
foreach {name type w l fingers drain gate source} $devices {
    dict set table $name [dict create type $type w $w l $l fingers $fingers \
        drain $drain gate $gate source $source]
}

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# The kit's via procedures measure the box in internal units.
proc via {kind x y {size 0.2}} {
    set x1 [snap [expr {$x - $size / 2.0}]]
    set y1 [snap [expr {$y - $size / 2.0}]]
    box values ${x1}um ${y1}um [snap [expr {$x1 + $size}]]um [snap [expr {$y1 + $size}]]um
    units internal
    sg13g2::${kind}_draw
    units microns
}

# Metal1 to metal4, with pads that meet the minimum metal area
proc stack {x y} {
    foreach level {1 2 3} {
        via via$level $x $y
    }
    foreach level {2 3} {
        rect m$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

proc net {cell local} {
    array set map $::ports($cell)
    if {[info exists map($local)]} {return $map($local)}
    return $cell.$local
}

proc slot {row net} {
    set index 0
    foreach pattern $::channels($row) {
        if {[string match $pattern $net]} {return $index}
        incr index
    }
    error "no track for $net in channel $row"
}

# Metal2 from a terminal down to its track. The track itself is drawn once
# every stub on it is known.
proc stub {row net x ytop} {
    set y [lindex $::tracky($row) [slot $row $net]]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] $ytop
    via via2 $x $y
    lappend ::stubs($row,$net) $x
}

# One finger with its gate contact centred on (x, y). The generator puts
# the contact 0.15 um above the poly's lower edge, which is the NMOS cell's
# lower edge. A PMOS cell ends 0.4 um below it, at its NWell.
proc finger {name type w l x y} {
    global cells
    set key "$type $w $l"
    if {![info exists cells($key)]} {
        set cells($key) [magic::gencell_makecell sg13g2::sg13_hv_$type \
            w $w l $l nf 1 m 1 guard 0 topc 0 botc 1 viagate 0 doports 0]
    }
    set well [expr {$type eq "pmos" ? 0.62 : 0}]
    set left [snap [expr {$x - ($l + 0.68) / 2.0 - $well}]]
    set bottom [snap [expr {$y - ($type eq "pmos" ? 0.4 : 0.15)}]]
    box values ${left}um ${bottom}um ${left}um ${bottom}um
    set instance [getcell $cells($key)]
    lassign [instance list abutment $instance] x1 y1 x2 y2
    if {abs($y2 - ($y + 0.22 + $w + ($type eq "pmos" ? 0.62 : 0.18))) > 0.003} {
        error "$name: the generator's gate contact is not where expected"
    }
    select cell $instance
    identify $name
    select clear
}

# Fingers running away from the axis, side 1 for XC2 and -1 for XC1. The
# generator's cell is symmetric, so the mirror image only swaps drain and
# source. Returns the outer end of the row.
proc row {name cell side y sequence} {
    global table placed fingergap
    set x [expr {$side * $::axis}]
    foreach device $sequence {
        if {![dict exists $table $cell.$device]} {error "$cell.$device is not in the device table"}
        dict with table $cell.$device {}
        set count [dict incr placed $cell.$device]
        set width [expr {$l + 0.68}]
        set xc [expr {$x + $side * $width / 2.0}]
        finger ${cell}_${device}_$count $type [format %.2f [expr {$w / double($fingers)}]] $l $xc $y
        set contact [expr {$l / 2.0 + 0.19}]
        stub $name [net $cell $drain]  [expr {$xc - $side * $contact}] [expr {$y + 0.5}]
        stub $name [net $cell $source] [expr {$xc + $side * $contact}] [expr {$y + 0.5}]
        via via1 $xc $y
        stub $name [net $cell $gate] $xc $y
        set x [expr {$x + $side * ($width + $fingergap)}]
    }
    return $x
}

proc height {cell sequence} {
    set top 0
    foreach device $sequence {
        dict with ::table $cell.$device {}
        set top [expr {max($top, $w / double($fingers))}]
    }
    return $top
}

proc label_port {name layer x y} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Transistor rows
# ---------------------------------------------------------------------------
# Rows from the bottom are the NMOS translinear loop, NMOS mirrors, PMOS
# mirrors and the PMOS translinear loop. Each row and its channel sit in one
# guard ring, and rows of the same kind share the ring side between them.
# Returns the top edge.
proc transistors {} {
    global rows shared outer channels tracky ring rowtop edge trackpitch table placed
    set base 0.7
    set edge(XC1) 0
    set edge(XC2) 0
    foreach name $rows {
        set tracks {}
        foreach pattern $channels($name) {
            lappend tracks [expr {$base + 1.3 + [llength $tracks] * $trackpitch}]
        }
        set tracky($name) $tracks
        set rowy [expr {[lindex $tracks end] + 0.9}]
        set list1 [concat $shared($name) $outer($name,XC1)]
        set list2 [concat $shared($name) $outer($name,XC2)]
        set edge(XC1) [expr {min($edge(XC1), [row $name XC1 -1 $rowy $list1])}]
        set edge(XC2) [expr {max($edge(XC2), [row $name XC2  1 $rowy $list2])}]
        set rowtop($name) [expr {$rowy + 0.22 + max([height XC1 $list1], [height XC2 $list2])}]
        set top [snap [expr {$rowtop($name) + 1.3}]]
        set ring($name) [list [snap $base] $top]
        set base $top
        # NWell clear of the last substrate ring
        if {$name eq "N2"} {set base [expr {$base + 3.5}]}
    }
    dict for {device values} $table {
        set count [expr {[dict exists $placed $device] ? [dict get $placed $device] : 0}]
        if {$count != [dict get $values fingers]} {error "$device: $count fingers placed"}
    }
    return [expr {$base + 1.0}]
}

# ---------------------------------------------------------------------------
# Block edges
# ---------------------------------------------------------------------------
# The block is as wide as the wider of the rows with their trunks and the
# capacitor array. Supply trunks run on both edges, A and B outside them.
proc edges {} {
    global edge trunks trunkpitch trunkx unit pattern west east
    set west [expr {$edge(XC1) - 2.0 - [llength $trunks(west)] * $trunkpitch}]
    set east [expr {$edge(XC2) + 2.0 + [llength $trunks(east)] * $trunkpitch}]
    set width [expr {[llength [lindex $pattern 0]] * ($unit + 1.8) + 3.0}]
    if {$east - $west < $width} {
        set grow [expr {($width - ($east - $west)) / 2.0}]
        set west [expr {$west - $grow}]
        set east [expr {$east + $grow}]
    }
    set west [snap $west]
    set east [snap $east]
    foreach side {west east} cell {XC1 XC2} sign {-1 1} {
        set i 0
        foreach net $trunks($side) {
            set trunkx($net) [expr {$edge($cell) + $sign * (1.0 + $i * $trunkpitch)}]
            incr i
        }
    }
    set trunkx(VMID) 0
    set trunkx(A) [expr {$west - 2.5}]
    set trunkx(B) [expr {$east + 2.5}]
}

# ---------------------------------------------------------------------------
# Tracks and trunks
# ---------------------------------------------------------------------------
proc wiring {blocktop} {
    global stubs tracky trunkx toplabels west east trunkspan
    foreach key [array names stubs] {
        lassign [split $key ,] name net
        set y [lindex $tracky($name) [slot $name $net]]
        set xs $stubs($key)
        if {[info exists trunkx($net)]} {lappend xs $trunkx($net)}
        set supply [expr {$net eq "VDD" || $net eq "VSS"}]
        if {$supply} {lappend xs $west $east}
        set xs [lsort -real $xs]
        rect m3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
        if {[info exists trunkx($net)]} {
            via via3 $trunkx($net) $y
            lappend span($net) $y
        }
        if {$supply} {
            stack $west $y
            stack $east $y
        }
    }
    foreach net [array names span] {
        set ys [lsort -real $span($net)]
        set low [lindex $ys 0]
        set high [lindex $ys end]
        if {[lsearch $toplabels $net] >= 0} {set high $blocktop}
        set trunkspan($net) [list $low $high]
        rect m4 [expr {$trunkx($net) - 0.15}] [expr {$low - 0.25}] [expr {$trunkx($net) + 0.15}] [expr {$high + 0.25}]
    }
}

# ---------------------------------------------------------------------------
# Guard rings and wells
# ---------------------------------------------------------------------------
# Substrate ties for NMOS rows, well ties for PMOS rows. The kit draws the
# rings on 0.3 um of diffusion, whose thick-oxide border alone is narrower
# than TGO.f allows, so the diffusion and metal1 under them are widened first.
proc rings {} {
    global rows ring west east
    foreach name $rows {
        lassign $ring($name) bottom top
        set diffusion [expr {[string index $name 0] eq "N" ? "hvpsd" : "hvnsd"}]
        foreach layer [list $diffusion m1] {
            rect $layer [expr {$west - 0.25}] [expr {$bottom - 0.25}] [expr {$east + 0.25}] [expr {$bottom + 0.25}]
            rect $layer [expr {$west - 0.25}] [expr {$top - 0.25}] [expr {$east + 0.25}] [expr {$top + 0.25}]
            rect $layer [expr {$west - 0.25}] [expr {$bottom - 0.25}] [expr {$west + 0.25}] [expr {$top + 0.25}]
            rect $layer [expr {$east - 0.25}] [expr {$bottom - 0.25}] [expr {$east + 0.25}] [expr {$top + 0.25}]
        }
        box values ${west}um ${bottom}um ${east}um ${top}um
        units internal
        if {$diffusion eq "hvpsd"} {
            sg13g2::hvsubconn_guard_draw
        } else {
            sg13g2::hvnwell_draw
        }
        units microns
    }
    rect nwell [expr {$west - 1.0}] [expr {[lindex $ring(P2) 0] - 1.0}] \
        [expr {$east + 1.0}] [expr {[lindex $ring(P1) 1] + 1.0}]
}

# ---------------------------------------------------------------------------
# Capacitor array
# ---------------------------------------------------------------------------
# Every unit has the same topmetal1 stub up into the channel above it, where
# one topvia1 lands it on the metal5 track of its node (VSS, A or B). The
# bottom plates of a row are one metal5 strip. Returns the array's bottom.
proc capacitors {} {
    global unit pattern west east trunkx trunkspan capchannel
    set plate [expr {$unit + 1.2}]
    set pitchx [expr {$unit + 1.8}]
    set pitchy [expr {$plate + $capchannel}]
    set columns [llength [lindex $pattern 0]]
    set xcentre [expr {($west + $east) / 2.0}]
    set tracks {D 0 A 1 B 2}
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit doports 0]
    set r 0
    foreach sites $pattern {
        set yc [expr {-2.0 - $capchannel - $plate / 2.0 - $r * $pitchy}]
        set platetop [expr {$yc + $plate / 2.0}]
        set used [dict create]
        set c 0
        foreach node $sites {
            set xc [expr {$xcentre + ($c - ($columns - 1) / 2.0) * $pitchx}]
            set x1 [snap [expr {$xc - $plate / 2.0}]]
            set y1 [snap [expr {$yc - $plate / 2.0}]]
            box values ${x1}um ${y1}um ${x1}um ${y1}um
            select cell [getcell $cell]
            identify C_${r}_${c}
            select clear
            rect m6 [expr {$xc - 1.0}] [expr {$yc + $unit / 2.0 - 1.5}] [expr {$xc + 1.0}] [expr {$platetop + 5.3}]
            via via5 $xc [expr {$platetop + 1.3 + 1.6 * [dict get $tracks $node]}] 0.64
            dict lappend used $node $xc
            incr c
        }

        # bottom plates and VSS track
        rect m5 [expr {$west - 0.4}] [expr {$yc - $plate / 2.0}] [expr {$east + 0.4}] $platetop
        set y [expr {$platetop + 1.3}]
        rect m5 [expr {$west - 0.4}] [expr {$y - 0.5}] [expr {$east + 0.4}] [expr {$y + 0.5}]
        foreach side [list $west $east] {
            via via4 $side [expr {$yc - 1.0}]
            via via4 $side [expr {$yc + 1.0}]
            via via4 $side $y
        }

        # A leaves to the west, B to the east
        if {[dict exists $used A]} {
            set y [expr {$platetop + 2.9}]
            set far [expr {[tcl::mathfunc::max {*}[dict get $used A]] + 1.0}]
            rect m5 [expr {$trunkx(A) - 0.5}] [expr {$y - 0.5}] $far [expr {$y + 0.5}]
            via via4 $trunkx(A) $y
            lappend reach(A) $y
        }
        if {[dict exists $used B]} {
            set y [expr {$platetop + 4.5}]
            set far [expr {[tcl::mathfunc::min {*}[dict get $used B]] - 1.0}]
            rect m5 $far [expr {$y - 0.5}] [expr {$trunkx(B) + 0.5}] [expr {$y + 0.5}]
            via via4 $trunkx(B) $y
            lappend reach(B) $y
        }
        incr r
    }
    foreach node {A B} {
        set low [tcl::mathfunc::min {*}$reach($node)]
        rect m4 [expr {$trunkx($node) - 0.3}] [expr {$low - 0.3}] \
            [expr {$trunkx($node) + 0.3}] [lindex $trunkspan($node) 0]
    }
    return [expr {-2.0 - $capchannel - ($r - 1) * $pitchy - $plate}]
}

# ---------------------------------------------------------------------------
# Supplies and ports
# ---------------------------------------------------------------------------
# VSS runs on both edges from the array to the top of the NMOS rings, VDD
# from the bottom of the PMOS rings to the top edge.
proc supplies {bottom blocktop} {
    global west east ring trunkx toplabels
    foreach side [list $west $east] {
        rect m4 [expr {$side - 0.3}] [expr {$bottom - 0.3}] [expr {$side + 0.3}] [lindex $ring(N2) 1]
        stack $side [lindex $ring(N1) 0]
        rect m4 [expr {$side - 0.3}] [lindex $ring(P2) 0] [expr {$side + 0.3}] $blocktop
    }
    foreach name $toplabels {
        if {$name eq "VDD"} {
            label_port VDD m4 $west $blocktop
        } else {
            label_port $name m4 $trunkx($name) $blocktop
        }
    }
    label_port VSS m4 $west $bottom
}

# ---------------------------------------------------------------------------
# Core
# ---------------------------------------------------------------------------
load core
box values 0 0 0 0
set blocktop [transistors]
edges
wiring $blocktop
rings
set bottom [capacitors]
supplies $bottom $blocktop

select top cell
puts "core: [box values] um"
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
