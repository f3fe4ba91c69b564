# Column slice of bowlatch, drawn by magic -dnull -noconsole -rcfile <kit magicrc> layout/column_slice.tcl

set out_dir build/slice/layout
file delete -force $out_dir
file mkdir $out_dir
cd $out_dir
drc off
snap internal
load column_slice -silent

# Geometry in um
set width 4.8
set center 2.4
set pitch 0.42
set row_space 0.3
set well_margin 0.35
set well_enclosure 0.31
set sense_well_half 0.715

proc um {value} { return [format %.3fum $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc column_x {col} {
    global pitch
    return [expr {0.3 + $pitch * $col}]
}

# Tracks: one Metal3 segment each, on a fixed column. The amplifier's nets sit in mirror
# pairs about column 5 (DL/DLB, OUT/OUTB, X2/X1, VSS), like its devices, so that both sides
# see the same wiring.
set tracks {
    # precharge and read gates
    vdd_top      VDD     0
    blb0         BLB0    1
    blb1         BLB1    2
    dl           DL      3
    rsel0        RSEL_N0 4
    pre          PRE_N   5
    rsel1        RSEL_N1 6
    dlb          DLB     7
    bl1          BL1     8
    bl0          BL0     9
    vdd_a        VDD     10
    rsel0_mirror RSEL_N0 6
    rsel1_mirror RSEL_N1 4

    # write gates
    wd           WD      0
    wsel0        WSEL0   4
    wsel1        WSEL1   4
    wdb          WDB     10

    # sense amplifier
    x2           X2      1
    out          OUT     2
    vss_left     VSS     4
    sae          SAE_N   5
    vss_right    VSS     6
    outb         OUTB    8
    x1           X1      9

    # write driver
    vdd_left     VDD     1
    foot_left    FOOT    2
    db           DB      3
    wen          WEN     5
    foot_right   FOOT    7
    data         D       8
    vdd_right    VDD     9
}
set tracks [regsub -all -line {#.*$} $tracks {}]
foreach {id net col} $tracks {
    set track_col($id) $col
    set track_ys($id) {}
}

proc attach {id y} {
    global track_ys
    lappend track_ys($id) $y
}

# Metal2 stub from a terminal to its track, with the vias at both ends
proc stub {id x y} {
    global track_col
    set xt [column_x $track_col($id)]
    set x1 [expr {min($x, $xt) - 0.15}]
    set x2 [expr {max($x, $xt) + 0.15}]

    # Short stubs grow away from the device to meet the Metal2 minimum area
    set short [expr {0.75 - ($x2 - $x1)}]
    if {$short > 0} {
        if {$xt < $x} {
            set x1 [expr {$x1 - $short}]
        } elseif {$xt > $x} {
            set x2 [expr {$x2 + $short}]
        } else {
            set x1 [expr {$x1 - $short / 2.0}]
            set x2 [expr {$x2 + $short / 2.0}]
        }
    }
    rect metal2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    rect via2 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
    attach $id $y
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Device from the kit's generator; returns its top and bottom
proc device {name type w l left right gate ytop} {
    global center
    set generator [expr {$type eq "p" ? "sg13g2::sg13_lv_pmos" : "sg13g2::sg13_lv_nmos"}]
    box [um 0] [um 0] [um 0] [um 0]
    magic::gencell $generator $name w $w l $l nf 1 botc 0 viasrc 0 viadrn 0 viagate 100
    select cell $name
    set child [instance list celldef]
    lassign [box values] bx1 by1 bx2 by2
    load $child -silent
    select top cell
    lassign [box values] cx1 cy1 cx2 cy2
    foreach label {D S G} {
        findlabel $label
        lassign [box values] lx ly
        set local($label) [list $lx $ly]
    }
    load column_slice -silent

    # Centre the device on the slice and hang it from ytop
    set dx [expr {$center - ($cx1 + $cx2) / 2.0}]
    set dy [expr {$ytop - $cy2}]
    select cell $name
    move [um [expr {$dx - $bx1 + $cx1}]] [um [expr {$dy - $by1 + $cy1}]]
    select clear

    lassign $local(D) x y
    set xl [expr {$x + $dx}]
    set ysd [expr {$y + $dy}]
    lassign $local(S) x y
    set xr [expr {$x + $dx}]
    lassign $local(G) x y
    set xg [expr {$x + $dx}]
    set yg [expr {$y + $dy}]

    # Source and drain vias sit low enough to clear the gate stub
    set yvia [expr {min($ysd, $yg - 0.47)}]
    foreach x [list $xl $xr] {
        if {$yvia < $ysd} {
            rect metal1 [expr {$x - 0.13}] [expr {$yvia - 0.18}] [expr {$x + 0.13}] $ysd
        }
        via1_at $x $yvia
    }
    stub $left $xl $yvia
    stub $right $xr $yvia
    stub $gate $xg $yg
    global diffusion_spans
    lappend diffusion_spans [list [expr {$ysd - $w / 2.0}] [expr {$ysd + $w / 2.0}]]
    return [list $ytop [expr {min($cy1 + $dy, $yvia - 0.18)}]]
}

# Substrate or well tie on the slice centre
proc tie {type id ytop} {
    global center
    set y [expr {$ytop - 0.18}]
    set diffusion [expr {$type eq "p" ? "psd" : "nsd"}]
    set contact [expr {$type eq "p" ? "psc" : "nsc"}]
    rect $diffusion [expr {$center - 0.3}] [expr {$y - 0.18}] [expr {$center + 0.3}] [expr {$y + 0.18}]
    rect $contact [expr {$center - 0.08}] [expr {$y - 0.08}] [expr {$center + 0.08}] [expr {$y + 0.08}]
    via1_at $center $y
    stub $id $center $y
    global diffusion_spans
    lappend diffusion_spans [list [expr {$y - 0.18}] [expr {$y + 0.18}]]
    return [list $ytop [expr {$y - 0.18}]]
}

# Rows from the bitline edge down, device rows as name type w l left right gate.
# The precharge, read gates and data-line precharge share one VDD well. Each
# amplifier PMOS has a well of its own on the opposite data line.
set rows {
    well_begin vdd_upper VDD full
    tie n vdd_top
    dev pre0_m1 p 0.8 0.13 vdd_top bl0 pre
    dev pre0_m2 p 0.8 0.13 blb0 vdd_a pre
    dev pre0_m3 p 0.4 0.13 blb0 bl0 pre
    dev pre1_m1 p 0.8 0.13 vdd_top bl1 pre
    dev pre1_m2 p 0.8 0.13 blb1 vdd_a pre
    dev pre1_m3 p 0.4 0.13 blb1 bl1 pre
    dev mux_m1 p 1.5 0.13 dl bl0 rsel0
    dev mux_m2 p 1.5 0.13 blb0 dlb rsel0
    dev mux_m3 p 1.5 0.13 dl bl1 rsel1
    dev mux_m4 p 1.5 0.13 blb1 dlb rsel1
    dev mux_m9 p 1.0 0.13 dl vdd_a pre
    dev mux_m10 p 1.0 0.13 vdd_top dlb pre
    dev mux_m11 p 0.5 0.13 dl dlb pre
    tie n vdd_a
    well_end
    gap 0.7
    dev mux_m5 n 1.0 0.13 wd bl0 wsel0
    dev mux_m6 n 1.0 0.13 blb0 wdb wsel0
    dev mux_m7 n 1.0 0.13 wd bl1 wsel1
    dev mux_m8 n 1.0 0.13 blb1 wdb wsel1
    gap 0.7
    well_begin sa_p3 DLB sense
    dev sa_p3 p 1.0 0.2 out x1 sae
    tie n dlb
    well_end
    gap 0.6
    well_begin sa_p1 DLB sense
    dev sa_p1 p 1.5 0.13 dl x1 outb
    tie n dlb
    well_end
    dev sa_n1 n 0.6 0.13 out vss_right outb
    tie p vss_left
    strap_vss
    dev sa_n2 n 0.6 0.13 vss_left outb out
    well_begin sa_p2 DL sense
    dev sa_p2 p 1.5 0.13 x2 dlb out
    tie n dl
    well_end
    gap 0.6
    well_begin sa_p4 DL sense
    dev sa_p4 p 1.0 0.2 x2 outb sae
    tie n dl
    well_end
    gap 0.1
    dev sa_n3 n 0.3 0.13 out vss_right sae
    dev sa_n4 n 0.3 0.13 vss_left outb sae
    dev sa_n5 n 0.3 0.13 out outb sae
    tie p vss_right
    gap 1.2
    tie p vss_right
    dev drv_m2 n 0.3 0.13 db vss_right data
    dev drv_m6 n 2.0 0.13 foot_left vss_right wen
    strap_foot
    dev drv_m5 n 2.0 0.13 wd foot_right db
    dev drv_m9 n 2.0 0.13 foot_left wdb data
    gap 0.7
    well_begin vdd_lower VDD full
    dev drv_m1 p 0.3 0.25 db vdd_right data
    dev drv_m3 p 0.5 0.13 wd vdd_right wen
    dev drv_m4 p 0.5 0.13 wd vdd_right db
    dev drv_m7 p 0.5 0.13 vdd_left wdb wen
    dev drv_m8 p 0.5 0.13 vdd_left wdb data
    strap_vdd
    tie n vdd_right
    well_end
}

# Horizontal Metal4 strap between two tracks, flush with its end vias
proc strap {a b y} {
    global track_col
    set xa [column_x $track_col($a)]
    set xb [column_x $track_col($b)]
    rect metal4 [expr {min($xa, $xb) - 0.1}] [expr {$y - 0.15}] [expr {max($xa, $xb) + 0.1}] [expr {$y + 0.15}]
    foreach x [list $xa $xb] {
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    attach $a $y
    attach $b $y
}

# Place the rows
set y 0.0
set well_top {}
set straps {}
for {set i 0} {$i < [llength $rows]} {} {
    set kind [lindex $rows $i]
    switch $kind {
        dev {
            lassign [lrange $rows [expr {$i + 1}] [expr {$i + 7}]] name type w l left right gate
            lassign [device $name $type $w $l $left $right $gate $y] top bottom
            set y [expr {$bottom - $row_space}]
            incr i 8
        }
        tie {
            lassign [lrange $rows [expr {$i + 1}] [expr {$i + 2}]] type id
            lassign [tie $type $id $y] top bottom
            set y [expr {$bottom - $row_space}]
            incr i 3
        }
        gap {
            set y [expr {$y - [lindex $rows [expr {$i + 1}]]}]
            incr i 2
        }
        well_begin {
            lassign [lrange $rows [expr {$i + 1}] [expr {$i + 3}]] well_name well_net well_span
            set well_top [expr {$y + $well_margin}]
            set diffusion_spans {}
            incr i 4
        }
        well_end {
            set well_bottom [expr {$y + $row_space - $well_margin}]
            if {$well_span eq "full"} {
                rect nwell 0 $well_bottom $width $well_top
            } else {
                # Amplifier wells hug their diffusion, because each um of edge adds 0.47 fF to a data line
                set well_bottom [expr {[tcl::mathfunc::min {*}[lmap span $diffusion_spans {lindex $span 0}]] - $well_enclosure}]
                set well_top [expr {[tcl::mathfunc::max {*}[lmap span $diffusion_spans {lindex $span 1}]] + $well_enclosure}]
                rect nwell [expr {$center - $sense_well_half}] $well_bottom [expr {$center + $sense_well_half}] $well_top
            }
            lappend wells [list $well_name $well_net $well_bottom $well_top]
            incr i
        }
        strap_vss - strap_foot - strap_vdd {
            set strap_y [expr {$y - 0.15}]
            switch $kind {
                strap_vss { strap vss_left vss_right $strap_y; set vss_strap_y $strap_y }
                strap_foot { strap foot_left foot_right $strap_y }
                strap_vdd { strap vdd_left vdd_right $strap_y; set vdd_strap_y $strap_y }
            }
            lappend straps $strap_y
            set y [expr {$strap_y - 0.15 - $row_space}]
            incr i
        }
        default { error "unknown row $kind" }
    }
}
set slice_bottom [expr {$y + $row_space - 0.3}]

# Mirror pairs cover the same rows, so that DL and DLB see the same neighbours. Each read
# select also gets a copy in the mirror column, joined by a strap, because the gate that
# closes just before sensing would otherwise kick only one data line.
foreach {id mirror} {dl dlb out outb bl0 blb0 bl1 blb1} {
    set ys [concat $track_ys($id) $track_ys($mirror)]
    set span [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    lappend track_ys($id) {*}$span
    lappend track_ys($mirror) {*}$span
}
foreach {id mirror} {rsel0 rsel0_mirror rsel1 rsel1_mirror} {
    set strap_y [tcl::mathfunc::max {*}$track_ys($id)]
    lappend track_ys($mirror) [tcl::mathfunc::min {*}$track_ys($id)]
    strap $id $mirror $strap_y
    lappend straps $strap_y
}

# VDD strap across the top, and the VDD bridge down column 10 to the driver
set top_strap_y 0.5
strap vdd_top vdd_a $top_strap_y
lappend straps $top_strap_y
foreach id {bl0 blb0 bl1 blb1} { attach $id $top_strap_y }

# Data-line capacitors over the devices: Metal5 bottom plates on VSS, each
# top plate brought down in TopMetal1 to a via stack on its data-line track.
set cap_w 3.6
set cap_l 14.55
set plate [expr {$cap_l + 1.2}]
set cap_top [expr {$vss_strap_y - 1.0 + 2 * $plate + 3.2}]

proc capacitor {name top} {
    global cap_w cap_l center
    box [um 0] [um 0] [um 0] [um 0]
    magic::gencell sg13g2::cap_cmim $name w $cap_w l $cap_l
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    move [um [expr {$center - ($bx1 + $bx2) / 2.0}]] [um [expr {$top - $by2}]]
    select clear
    set mim_top [expr {$top - 0.6}]
    rect metal6 [expr {$center - $cap_w / 2.0}] [expr {$mim_top - $cap_l}] [expr {$center + $cap_w / 2.0}] $mim_top
    return [list [expr {$mim_top - $cap_l}] $mim_top]
}

proc plate_tap {id x y top_from} {
    global track_col
    set xt [column_x $track_col($id)]
    rect metal6 [expr {$xt - 0.82}] [expr {$y - 0.82}] [expr {$xt + 0.82}] $top_from
    rect metal5 [expr {$xt - 0.31}] [expr {$y - 0.31}] [expr {$xt + 0.31}] [expr {$y + 0.31}]
    rect via5 [expr {$xt - 0.31}] [expr {$y - 0.31}] [expr {$xt + 0.31}] [expr {$y + 0.31}]
    rect metal4 [expr {$xt - 0.2}] [expr {$y - 0.2}] [expr {$xt + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
    rect via3 [expr {$xt - 0.1}] [expr {$y - 0.1}] [expr {$xt + 0.1}] [expr {$y + 0.1}]
    attach $id $y
}

lassign [capacitor c1 $cap_top] mim1_bottom mim1_top
set dl_pad_y [expr {$cap_top - $plate - 1.2}]
plate_tap dl 0 $dl_pad_y $mim1_bottom
set cap2_top [expr {$cap_top - $plate - 3.2}]
lassign [capacitor c2 $cap2_top] mim2_bottom mim2_top
set dlb_pad_y [expr {$cap2_top - $plate - 1.2}]
plate_tap dlb 0 $dlb_pad_y $mim2_bottom
rect metal5 2.6 [expr {$cap2_top - 0.1}] $width [expr {$cap_top - $plate + 0.1}]

foreach pad [list $dl_pad_y $dlb_pad_y] {
    foreach strap_y $straps {
        if {abs($pad - $strap_y) < 1.0} { error "plate tap at $pad meets the strap at $strap_y" }
    }
}

# Bottom plates reach VSS through the VSS strap
if {$vss_strap_y > $cap2_top || $vss_strap_y < $cap2_top - $plate} {
    error "VSS strap at $vss_strap_y is not under the lower plate ($cap2_top)"
}
set x [column_x 5]
rect via4 [expr {$x - 0.1}] [expr {$vss_strap_y - 0.1}] [expr {$x + 0.1}] [expr {$vss_strap_y + 0.1}]

# Metal3 tracks, with a check that tracks sharing a column keep apart. The data lines run in
# Metal4 over their column instead, with a Metal3 pad under each via, because as Metal3 tracks
# they ran 22 um beside BLB1 and BL1, and the unselected column's bitline swings fully in every read.
set metal4_tracks {dl dlb}
foreach {id net col} $tracks {
    if {[llength $track_ys($id)] == 0} { error "track $id is never used" }
    set low [expr {[tcl::mathfunc::min {*}$track_ys($id)] - 0.15}]
    set high [expr {[tcl::mathfunc::max {*}$track_ys($id)] + 0.15}]
    set track_span($id) [list $low $high]
    set x [column_x $col]
    if {$id ni $metal4_tracks} {
        rect metal3 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high
        lappend column_spans($col) [list $low $high $id]
        continue
    }
    rect metal4 [expr {$x - 0.1}] $low [expr {$x + 0.1}] $high

    # Pads closer than the Metal3 spacing merge into one
    set pads {}
    foreach y [lsort -real -unique $track_ys($id)] {
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        set pad_low [expr {$y - 0.38}]
        set pad_high [expr {$y + 0.38}]
        if {[llength $pads] && $pad_low < [lindex $pads end 1] + 0.21} {
            lset pads end 1 $pad_high
        } else {
            lappend pads [list $pad_low $pad_high]
        }
    }
    foreach pad $pads {
        lassign $pad pad_low pad_high
        rect metal3 [expr {$x - 0.1}] $pad_low [expr {$x + 0.1}] $pad_high
        lappend column_spans($col) [list $pad_low $pad_high $id]
    }
    # label off the via, or Magic moves it onto the via layer
    set label_y($id) [expr {[lindex $pads 0 0] + 0.63}]
}
foreach col [array names column_spans] {
    set spans [lsort -real -index 0 $column_spans($col)]
    for {set k 1} {$k < [llength $spans]} {incr k} {
        lassign [lindex $spans [expr {$k - 1}]] low high id
        lassign [lindex $spans $k] next_low next_high next_id
        if {$next_low < $high + 0.21} { error "tracks $id and $next_id overlap in column $col" }
    }
}

# VDD bridge in Metal4 over column 10, from the upper VDD track down onto the driver's VDD strap
set x [column_x 10]
set bridge_top [expr {[lindex $track_span(vdd_a) 0] + 0.15}]
rect metal4 [expr {$x - 0.1}] [expr {$vdd_strap_y - 0.15}] [expr {$x + 0.1}] [expr {$bridge_top + 0.15}]
rect via3 [expr {$x - 0.1}] [expr {$bridge_top - 0.1}] [expr {$x + 0.1}] [expr {$bridge_top + 0.1}]
rect metal4 [column_x 9] [expr {$vdd_strap_y - 0.15}] [expr {$x + 0.1}] [expr {$vdd_strap_y + 0.15}]

# Port labels on the tracks
set ports {
    bl0 BL0 blb0 BLB0 bl1 BL1 blb1 BLB1 rsel0 RSEL_N0 rsel1 RSEL_N1 wsel0 WSEL0 wsel1 WSEL1
    pre PRE_N sae SAE_N data D wen WEN out OUT outb OUTB vdd_a VDD vss_left VSS
}
foreach {id name} $ports {
    lassign $track_span($id) low high
    set x [column_x $track_col($id)]
    set yl [expr {$id in {bl0 blb0 bl1 blb1} ? $high - 0.15 : ($low + $high) / 2.0}]
    box [um [expr {$x - 0.1}]] [um [expr {$yl - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$yl + 0.1}]]
    label $name c metal3
    port make
}

# Names for the inner nets, so that the well report can tell the wells apart
foreach {id name} {dl DL dlb DLB x1 X1 x2 X2 wd WD wdb WDB db DB foot_left FOOT} {
    lassign $track_span($id) low high
    set x [column_x $track_col($id)]
    set yl [expr {$id in $metal4_tracks ? $label_y($id) : ($low + $high) / 2.0 + 0.5}]
    box [um [expr {$x - 0.1}]] [um [expr {$yl - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$yl + 0.1}]]
    label $name c metal3
}

# Outputs
select top cell
puts "slice bounding box (um): [box values]"
save column_slice
gds write column_slice
quit -noprompt
