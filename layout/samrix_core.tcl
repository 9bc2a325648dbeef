# Samrix mixer core, drawn with the kit's device generators

# sizes, as in the schematic (W is the total width)
set mn1_W 200
set mn1_l 0.4
set mn1_nf 40
set mn1_rows 2
set mp1_W 300
set mp1_l 0.4
set mp1_nf 60
set mp1_rows 3
set sw_W 40
set sw_nf 8
set rl_type sky130_fd_pr__res_high_po_5p73
set rl_l 1.86
set rbn_l 23
set rbp_l 5.5
set cin_w 22.5
set cin_l 22.5
set cc_w 24.75
set cc_l 24.75
set cl_w 22
set cl_l 22
set cpad_w 10
set cpad_l 10

# bleed_off logic: name, device, W, net at left stripe, right stripe, gate, body
set logic {
    xmtn nfet_01v8 1   pb       vbp      bleed_on  vss
    xmtp pfet_01v8 1   pb       vbp      bleed_off vdd
    xmpu pfet_01v8 2   vdd      pb       bleed_on  vdd
    xmi2 pfet_01v8 1   vdd      bleed_on bleed_off vdd
    xmi1 nfet_01v8 0.5 vss      bleed_on bleed_off vss
}

set out build/layout/samrix_core.gds
file mkdir [file dirname $out]

# drawing helpers, all in um
snap internal
proc i {v} { expr {int(round($v * 200.0))} }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
        [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}] }
proc vbar {layer x y1 y2 w} { rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# via1 with a metal1 pad long in y (on a device stripe) or in x (on a gate pad)
proc via1 {x y {pad y}} {
    if {$pad eq "y"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Via array: both metals over the whole area, the cut layer inset by its
# enclosure. Magic fills the cut area with as many cuts as fit on its grid.
proc cuts {cut x1 y1 x2 y2} {
    lassign [dict get {via1 {m1 m2 0.04} via2 {m2 m3 0.05} via3 {m3 m4 0.06}} $cut] lower upper inset
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $cut [expr {min($x1, $x2) + $inset}] [expr {min($y1, $y2) + $inset}] \
        [expr {max($x1, $x2) - $inset}] [expr {max($y1, $y2) - $inset}]
}

# one via array on each layer change, from m1 up to the given metal
proc stack {top x1 y1 x2 y2} {
    foreach cut {via1 via2 via3} metal {m2 m3 m4} {
        cuts $cut $x1 $y1 $x2 $y2
        if {$metal eq $top} { break }
    }
}

# Switch finger tap: mcon and via1 columns from the stripe's li to a metal2
# post, and a via2 column into the bus above, kept inside the bus (b1, b2)
proc tap {x y1 y2 b1 b2} {
    rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
    rect m2 [expr {$x - 0.16}] $y1 [expr {$x + 0.16}] $y2
    rect via1 [expr {$x - 0.13}] [expr {$y1 + 0.03}] [expr {$x + 0.13}] [expr {$y2 - 0.03}]
    rect via2 [expr {$x - 0.14}] [expr {max($y1 + 0.05, $b1 + 0.03)}] \
        [expr {$x + 0.14}] [expr {min($y2 - 0.05, $b2 - 0.03)}]
}

proc port {name layer x y} {
    rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}

# Place a generated device with its centre at (cx, cy) and return the half
# size of Magic's bounding box. Every generated cell is symmetric about its
# origin, so the box centre is the device centre.
proc put {name gen cx cy rot args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    if {$rot ne ""} { eval $rot; select cell $name }
    lassign [box values] x1 y1 x2 y2
    if {($x1 + $x2) % 2 || ($y1 + $y2) % 2} { error "$name is not centred on the grid" }
    move to [expr {[i $cx] - ($x2 - $x1) / 2}] [expr {[i $cy] - ($y2 - $y1) / 2}]
    select clear
    list [expr {($x2 - $x1) / 400.0}] [expr {($y2 - $y1) / 400.0}]
}

load samrix_core -silent
box 0 0 0 0

# Offsets of the generators' own geometry: the guard ring centre sits 0.265 um
# inside Magic's bounding box, and a stripe pitch is L + 0.29 um. The MIM
# offsets below (plates, the bottom-plate strip on each column's right side,
# the top-plate stubs at the array edges) are read off the generated cells.
set ring_inset 0.265
set sd_pitch_add 0.29

# --- MIM band ---

# Cin, four units in two columns; the generator joins each column
set cin_hx [expr {$cin_w + 2.46}]
set cin_hy [expr {$cin_l + 1.6}]
set cin_x $cin_hx
set cin_y [expr {1.5 + $cin_hy}]
put xcin sky130_fd_pr__cap_mim_m3_1 $cin_x $cin_y "" w $cin_w l $cin_l nx 2 ny 2
set cin_col [expr {$cin_w / 2.0 + 1.53}]
set cin_strip_l [expr {$cin_x - 0.86}]
set cin_strip_r [expr {$cin_x + $cin_w + 2.2}]
set cin_top [expr {$cin_y + $cin_hy}]

# Cc, two units in one column
set cc_hx [expr {$cc_w / 2.0 + 0.93}]
set cc_hy [expr {$cc_l + 1.6}]
set cc_x [expr {2 * $cin_hx + 1.5 + $cc_hx}]
set cc_y [expr {1.5 + $cc_hy}]
put xcc sky130_fd_pr__cap_mim_m3_1 $cc_x $cc_y "" w $cc_w l $cc_l nx 1 ny 2
set cc_strip [expr {$cc_x + $cc_w / 2.0 + 0.67}]
set cc_top [expr {$cc_y + $cc_hy}]
set cc_right [expr {$cc_x + $cc_hx}]

# rf: bar under Cin and Cc, joined to the top plates' lower stubs
hbar m4 0 [expr {$cc_x - 0.47}] 0.5 1.0
foreach sx [list [expr {$cin_x - $cin_col - 0.73}] [expr {$cin_x + $cin_col - 0.73}] [expr {$cc_x - 0.73}]] \
        sy [list $cin_y $cin_y $cc_y] sh [list $cin_hy $cin_hy $cc_hy] {
    vbar m4 $sx 0.5 [expr {$sy - $sh + 0.5}] 0.52
}
port rf m4 0.4 0.5

# gn: bar over Cin joining the two bottom-plate strips
foreach sx [list $cin_strip_l $cin_strip_r] { vbar m4 $sx [expr {$cin_top - 0.3}] [expr {$cin_top + 1.5}] 0.52 }
hbar m4 [expr {$cin_strip_l - 0.26}] [expr {$cin_strip_r + 0.26}] [expr {$cin_top + 1.0}] 1.0

# load capacitors: ifn_i and ifp_i lines run down the gap beside Cc
set x_gap [expr {$cc_right + 0.6}]
set ifn_x [expr {$x_gap + 0.25}]
set ifp_x [expr {$x_gap + 1.25}]
set cl_hx [expr {$cl_w / 2.0 + 0.93}]
set cl_hy [expr {$cl_l / 2.0 + 0.2}]
set cl_x [expr {$x_gap + 3.1 + $cl_hx}]
set cln_y [expr {1.5 + $cl_hy}]
set clp_y [expr {$cln_y + 2 * $cl_hy + 1.6}]
put xcln sky130_fd_pr__cap_mim_m3_1 $cl_x $cln_y "" w $cl_w l $cl_l
put xclp sky130_fd_pr__cap_mim_m3_1 $cl_x $clp_y "" w $cl_w l $cl_l
set cl_strip [expr {$cl_x + $cl_w / 2.0 + 0.67}]
set cl_plate_l [expr {$cl_x - $cl_w / 2.0 - 0.535}]
set clp_capm_top [expr {$clp_y + $cl_l / 2.0}]

hbar m4 [expr {$ifn_x - 0.25}] [expr {$cl_plate_l + 1.0}] $cln_y 2.0
hbar m4 [expr {$ifp_x - 0.25}] [expr {$cl_plate_l + 1.0}] $clp_y 2.0
foreach {x y} [list $ifn_x $cln_y $ifp_x $clp_y] {
    foreach dy {-0.6 0 0.6} { via3 $x [expr {$y + $dy}] }
}

# --- switching pair: dummy, (A B B A) x nf/2, dummy ---

set sw_w [expr {double($sw_W) / $sw_nf}]
set y_sw [expr {$clp_capm_top + 5.5}]
set units [list d]
for {set k 0} {$k < $sw_nf / 2} {incr k} { lappend units a b b a }
lappend units d
set sw_x0 [expr {$cl_x - $cl_hx + 1.0}]
set k 0
set sw_pitch 0
foreach u $units {
    set x [expr {$sw_x0 + $k * $sw_pitch}]
    if {$u eq "b"} { set contacts {topc 0 botc 1} } else { set contacts {topc 1 botc 0} }
    # no stripe metal1 from the generator: the taps below draw it only under
    # their own bus, so cs does not run beside the drains
    set half [put xsw$k sky130_fd_pr__nfet_01v8_lvt $x $y_sw "" w $sw_w l 0.15 nf 1 {*}$contacts \
        viadrn 0 viasrc 0]
    if {$k == 0} {
        set sw_pitch [expr {2 * ([lindex $half 0] - $ring_inset)}]
    }
    lappend sw_xs $x
    if {$u ne "d"} { set sw_active $x }
    incr k
}
set sw_last [lindex $sw_xs end]
set sw_right [expr {$sw_last + $sw_pitch / 2.0}]

# buses mirrored about cs: ifn_i and lop_g above, ifp_i and lon_g below
set y_gate [expr {$sw_w / 2.0 + 0.12}]
set y_lop [expr {$y_sw + $y_gate}]
set y_lon [expr {$y_sw - $y_gate}]
set y_lop_bus [expr {$y_sw + 2.75}]
set y_lon_bus [expr {$y_sw - 2.75}]
set y_ring_b [expr {$y_sw - $sw_w / 2.0 - 0.63}]
set sw_left [expr {[lindex $sw_xs 0] - $sw_pitch / 2.0}]
set band(cs) [list [expr {$y_sw - 0.8}] [expr {$y_sw + 0.8}]]
set band(ifn) [list [expr {$y_sw + 1.5}] [expr {$y_sw + 2.4}]]
set band(ifp) [list [expr {$y_sw - 2.4}] [expr {$y_sw - 1.5}]]

# tap spans on the stripes, then the bus each one lands in
set post(cs) [list [expr {$y_sw - 0.55}] [expr {$y_sw + 0.55}] {*}$band(cs)]
set post(ifn) [list [expr {$y_sw + 0.7}] [expr {$y_sw + 2.35}] {*}$band(ifn)]
set post(ifp) [list [expr {$y_sw - 2.35}] [expr {$y_sw - 0.7}] {*}$band(ifp)]

foreach u $units x $sw_xs {
    switch $u {
        a {
            tap [expr {$x - 0.22}] {*}$post(cs)
            tap [expr {$x + 0.22}] {*}$post(ifp)
            via1 $x $y_lop x
        }
        b {
            tap [expr {$x - 0.22}] {*}$post(cs)
            tap [expr {$x + 0.22}] {*}$post(ifn)
            via1 $x $y_lon x
        }
        d {
            # Dummy: gate, source and drain go to the ring in li. Its lone
            # gate pad gets more metal1 to meet the minimum area.
            hbar m1 [expr {$x - 0.2}] [expr {$x + 0.2}] $y_lop 0.23
            rect li [expr {$x - 0.085}] [expr {$y_sw + $y_gate}] [expr {$x + 0.085}] [expr {$y_sw + $y_gate + 0.51}]
            foreach sx {-0.22 0.22} {
                rect li [expr {$x + $sx - 0.085}] [expr {$y_sw - $sw_w / 2.0}] \
                        [expr {$x + $sx + 0.085}] $y_ring_b
            }
        }
    }
}

# The loads feed the IF buses beyond the last finger (ifn_i in metal4, ifp_i
# in metal3), so the metal4 strap on cs stays over cs and off the IF buses.
set x_cs_end [expr {$sw_active - 0.22 + 0.5}]
set x_fn0 [expr {$x_cs_end + 0.95}]
set x_fn1 [expr {$x_fn0 + 1.8}]
set x_fp0 [expr {$x_fn1 + 0.4}]
set x_fp1 [expr {$x_fp0 + 1.6}]
set x_strap0 [expr {$cc_strip + 0.26 + 0.45}]

set bus_l [expr {$x_gap - 2.0}]
hbar m2 $bus_l $sw_last $y_lop_bus 0.4
hbar m2 $bus_l $sw_last $y_lon_bus 0.4
lassign $band(cs) cs0 cs1
lassign $band(ifn) ifn0 ifn1
lassign $band(ifp) ifp0 ifp1
set x_cs0 [expr {$ifn_x + 0.6}]
rect m3 $x_cs0 $cs0 $x_cs_end $cs1
rect m3 [expr {$ifn_x - 0.25}] $ifn0 $x_fn1 $ifn1
rect m3 [expr {$ifp_x - 0.25}] $ifp0 $x_fp1 $ifp1
vbar m3 $ifn_x [expr {$cln_y - 1.0}] $ifn1 0.5
vbar m3 $ifp_x [expr {$clp_y - 1.0}] $ifp1 0.5
rect m4 $x_strap0 $cs0 [expr {$x_fn0 - 0.45}] $cs1
cuts via3 $x_cs0 $cs0 $x_cs_end $cs1
cuts via3 $x_fn0 [expr {$y_sw + 0.6}] $x_fn1 [expr {$ifn1 + 0.2}]
port cs m4 [expr {$x_strap0 + 0.4}] $y_sw
port lop_g m2 [expr {$bus_l + 0.2}] $y_lop_bus
port lon_g m2 [expr {$bus_l + 0.2}] $y_lon_bus
port ifp_i m3 $ifp_x [expr {$y_sw - 3.5}]
port ifn_i m3 $ifn_x [expr {$y_sw - 6.0}]

# ring to vss: metal1 over the lower ring side, down to the load capacitors' strip
rect mcon $sw_left [expr {$y_ring_b - 0.085}] $sw_right [expr {$y_ring_b + 0.085}]
rect m1 $sw_left [expr {$y_ring_b - 0.115}] [expr {max($sw_right, $cl_strip + 0.25)}] [expr {$y_ring_b + 0.115}]
set y_swvss [expr {$y_ring_b - 0.7}]
vbar m1 $cl_strip $y_swvss $y_ring_b 0.5
via1 $cl_strip $y_swvss
via2 $cl_strip $y_swvss
via3 $cl_strip $y_swvss
rect m3 [expr {$cl_strip - 0.25}] [expr {$y_swvss - 0.3}] [expr {$cl_strip + 0.25}] [expr {$y_swvss + 0.3}]
vbar m4 $cl_strip [expr {$cln_y - $cl_hy}] [expr {$y_swvss + 0.2}] 0.48

# --- loads: P N N P between dummies, two series segments each ---

# top and bottom net of each resistor in the row
set load_order {d p n n p d}
set load_ends {{} {vdd mid_p} {vdd mid_n} {ifn mid_n} {ifp mid_p} {}}

set y_load [expr {$y_sw + $sw_w / 2.0 + 0.9 + 1.2 + $rl_l / 2.0 + 2.73}]
set load_mid [expr {($sw_x0 + $sw_last) / 2.0}]
set half [put xrl0 $rl_type 0 $y_load "" l $rl_l]
set load_pitch [expr {2 * ([lindex $half 0] - $ring_inset)}]
select cell xrl0
delete
set nloads [llength $load_order]
for {set k 0} {$k < $nloads} {incr k} {
    set x [expr {$load_mid + ($k - ($nloads - 1) / 2.0) * $load_pitch}]
    put xrl$k $rl_type $x $y_load "" l $rl_l
    lappend load_xs $x
}
set load_pad [expr {$rl_l / 2.0 + 1.0}]
set load_ring [expr {$rl_l / 2.0 + 2.645}]
set load_top [expr {$y_load + $load_ring + 0.085}]
set yt [expr {$y_load + $load_pad}]
set yb [expr {$y_load - $load_pad}]
# half width of an end contact's metal1, read off the generated cell
set head 2.845

foreach r $load_order ends $load_ends x $load_xs {
    if {$r eq "d"} {
        # dummy: both ends to the ring
        foreach s {1 -1} {
            rect m1 [expr {$x - 1.0}] [expr {$y_load + $s * ($load_pad + 0.5)}] \
                    [expr {$x + 1.0}] [expr {$y_load + $s * ($load_ring + 0.115)}]
            rect mcon [expr {$x - 0.6}] [expr {$y_load + $s * ($load_ring - 0.085)}] \
                      [expr {$x + 0.6}] [expr {$y_load + $s * ($load_ring + 0.085)}]
        }
        continue
    }
    lassign $ends top bottom
    set x1 [expr {$x - $head}]
    set x2 [expr {$x + $head}]
    stack [dict get {vdd m4 ifn m4 ifp m3} $top] $x1 [expr {$yt - 1.0}] $x2 [expr {$yt + 1.0}]
    stack [dict get {mid_n m2 mid_p m3} $bottom] $x1 [expr {$yb - 1.0}] $x2 [expr {$yb + 1.0}]
    lappend end_x($top) $x
    lappend end_x($bottom) $x
}

# series joints: mid_n in metal2, mid_p in metal3 over it
foreach net {mid_n mid_p} layer {m2 m3} {
    rect $layer [expr {[tcl::mathfunc::min {*}$end_x($net)] - $head}] [expr {$yb - 1.0}] \
        [expr {[tcl::mathfunc::max {*}$end_x($net)] + $head}] [expr {$yb + 1.0}]
}

# ifp_i: metal3 to the right, down beyond the pair onto its bus
rect m3 [expr {$end_x(ifp) - $head}] [expr {$yt - 1.0}] $x_fp1 [expr {$yt + 1.0}]
rect m3 $x_fp0 $ifp0 $x_fp1 [expr {$yt + 1.0}]

# ifn_i: metal4 over the loads' ring, down onto its bus
set y_fn0 [expr {$load_top + 0.3}]
set y_fn1 [expr {$load_top + 1.9}]
rect m4 [expr {$end_x(ifn) - $head}] [expr {$yt - 1.0}] [expr {$end_x(ifn) + $head}] $y_fn1
rect m4 [expr {$end_x(ifn) - $head}] $y_fn0 $x_fn1 $y_fn1
rect m4 $x_fn0 $ifn0 $x_fn1 $y_fn1

# --- Mn1 and Mp1, each a stack of rows sharing their guard ring sides ---

set w_n [expr {double($mn1_W) / $mn1_nf}]
set w_p [expr {double($mp1_W) / $mp1_nf}]
set pitch_n [expr {$mn1_l + $sd_pitch_add}]
set pitch_p [expr {$mp1_l + $sd_pitch_add}]
set fingers_n [expr {$mn1_nf / $mn1_rows}]
set fingers_p [expr {$mp1_nf / $mp1_rows}]
if {$fingers_n * $mn1_rows != $mn1_nf || $fingers_n % 2 || $fingers_p * $mp1_rows != $mp1_nf || $fingers_p % 2} {
    error "each row of Mn1 and Mp1 needs an even number of fingers"
}
set half_n [expr {$fingers_n / 2.0 * $pitch_n + 0.655}]
set half_p [expr {$fingers_p / 2.0 * $pitch_p + 0.655}]
# ring centre above the stripe end: 0.785 um (nfet), 0.83 um (pfet)
set row_n [expr {$w_n + 1.57}]
set row_p [expr {$w_p + 1.66}]

# Rbn along the top of Cin
set y_rbn [expr {$cin_top + 1.5 + 1.0}]
set half [put xrbn sky130_fd_pr__res_high_po_0p35 0 $y_rbn "rotate 90" l $rbn_l guard 0]
select cell xrbn
delete
set rbn_x [expr {0.5 + [lindex $half 0]}]
put xrbn sky130_fd_pr__res_high_po_0p35 $rbn_x $y_rbn "rotate 90" l $rbn_l guard 0
set x_gn [expr {$rbn_x + $rbn_l / 2.0 + 1.0}]
set x_vbn [expr {$rbn_x - $rbn_l / 2.0 - 1.0}]
via1 $x_gn $y_rbn x
via2 $x_gn $y_rbn
via1 $x_vbn $y_rbn x
hbar m2 0.3 $x_vbn $y_rbn 0.4
port vbn m2 0.5 $y_rbn

set y_dev [expr {max($y_rbn + 1.0, $cc_top) + 2.5 + max($w_n, $w_p) / 2.0 + 0.9}]
set x_loop_n [expr {$x_gn + 1.0}]
set mn1_x [expr {$x_loop_n + 0.5 + $half_n}]
set x_gmd [expr {$mn1_x + $half_n + 2.5}]
set mp1_x [expr {$x_gmd + 2.5 + $half_p}]
set x_loop_p [expr {$mp1_x + $half_p + 0.5}]
set x_bar0 [expr {$mn1_x + $fingers_n / 2.0 * $pitch_n + 0.65}]
set x_bar1 [expr {$mp1_x - $fingers_p / 2.0 * $pitch_p - 0.65}]

# One row: stripes alternate source (even) and drain (odd), with a via1
# column on each into the source bus (lower half) or the drain bus (upper
# half), and a metal3 strap on a via2 array over the source bus. The drain
# bus stays in metal2 and the generator's metal1 is kept to the half that
# carries the via, so little metal at gmd runs beside or under the supplies.
# The generator calls the even stripes drains. The outer sources join the
# ring in li, because the ring is the body and sits at the source net.
proc row {name gen cx cy w l nf pitch h g0} {
    put $name $gen $cx $cy "" w $w l $l nf $nf viadrn +45 viasrc -45
    set ys1 [expr {$cy - $w / 2.0 + 0.25}]
    set ys2 [expr {$cy - 0.35}]
    set yd1 [expr {$cy + 0.35}]
    set yd2 [expr {$cy + $w / 2.0 - 0.25}]
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2} { set y1 $yd1; set y2 $yd2 } else { set y1 $ys1; set y2 $ys2 }
        rect m1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
    set xa [expr {$cx - $nf / 2.0 * $pitch - 0.2}]
    set xb [expr {$cx + $nf / 2.0 * $pitch + 0.2}]
    cuts via2 $xa [expr {$ys1 - 0.05}] $xb [expr {$ys2 + 0.05}]
    hbar m2 $xa $xb [expr {($yd1 + $yd2) / 2.0}] [expr {$yd2 - $yd1 + 0.1}]
    foreach s {-1 1} {
        rect li [expr {$cx + $s * $nf / 2.0 * $pitch}] [expr {$cy - 0.5}] \
                [expr {$cx + $s * ($h - 0.085)}] [expr {$cy + 0.5}]
    }
    # gate pads, one row above and one below the stripes
    set gx1 [expr {$cx - $nf / 2.0 * $pitch + $pitch / 2.0 - $l / 2.0 + 0.02}]
    set gx2 [expr {$cx + $nf / 2.0 * $pitch - $pitch / 2.0 + $l / 2.0 - 0.02}]
    set gt [expr {$cy + $w / 2.0 + $g0 + 0.115}]
    set gb [expr {$cy - $w / 2.0 - $g0 - 0.115}]
    list [expr {($ys1 + $ys2) / 2.0}] [expr {($yd1 + $yd2) / 2.0}] [expr {($ys2 - $ys1) / 2.0 + 0.05}] \
        $gx1 $gx2 $gt $gb $xa $xb
}

# Mn1: sources up to the vss plane, drains to gmd on the right, gate loop on the left
for {set r 0} {$r < $mn1_rows} {incr r} {
    set y [expr {$y_dev + $r * $row_n}]
    lassign [row xmn1_$r sky130_fd_pr__nfet_01v8 $mn1_x $y $w_n $mn1_l $fingers_n $pitch_n $half_n 0.16] \
        ys yd hs gx1 gx2 gt gb xa xb
    hbar m1 [expr {$x_loop_n - 0.15}] $gx2 $gt 0.23
    hbar m1 [expr {$x_loop_n - 0.15}] $gx2 $gb 0.23
    cuts via3 $xa [expr {$ys - $hs}] $xb [expr {$ys + $hs}]
    rect m2 $xb [expr {$yd - $hs}] $x_bar0 [expr {$yd + $hs}]
    lappend mn1_yd $yd
    if {$r == 0} { set mn1_gb $gb; set mn1_y0 [expr {$ys - $hs}] }
    set mn1_gt $gt
}
vbar m1 $x_loop_n $mn1_gb $mn1_gt 0.3

# Mp1: drains to gmd on the left, sources up to the vdd plane, gate loop on the right
for {set r 0} {$r < $mp1_rows} {incr r} {
    set y [expr {$y_dev + $r * $row_p}]
    lassign [row xmp1_$r sky130_fd_pr__pfet_01v8 $mp1_x $y $w_p $mp1_l $fingers_p $pitch_p $half_p 0.205] \
        ys yd hs gx1 gx2 gt gb xa xb
    hbar m1 $gx1 [expr {$x_loop_p + 0.15}] $gt 0.23
    hbar m1 $gx1 [expr {$x_loop_p + 0.15}] $gb 0.23
    cuts via3 $xa [expr {$ys - $hs}] $xb [expr {$ys + $hs}]
    rect m2 $x_bar1 [expr {$yd - $hs}] $xa [expr {$yd + $hs}]
    lappend mp1_yd $yd
    if {$r == 0} { set mp1_gb $gb; set mp1_y0 [expr {$ys - $hs}] }
    set mp1_gt $gt
}
vbar m1 $x_loop_p $mp1_gb $mp1_gt 0.3
set mn1_top [expr {$y_dev + ($mn1_rows - 1) * $row_n + $w_n / 2.0 + 0.87}]
set mp1_top [expr {$y_dev + ($mp1_rows - 1) * $row_p + $w_p / 2.0 + 0.915 + 0.18}]

# gn from the bar over Cin to Rbn and Mn1's gate
hbar m4 [expr {min($x_gn, $cin_strip_l) - 0.3}] $cin_strip_l [expr {$cin_top + 1.0}] 1.0
via3 $x_gn [expr {$cin_top + 1.0}]
vbar m3 $x_gn [expr {$cin_top + 0.8}] [expr {$mn1_gb + 0.2}] 0.5
via2 $x_gn $mn1_gb
hbar m2 $x_gn $x_loop_n $mn1_gb 0.4
via1 $x_loop_n $mn1_gb

# gmd junction between the two stacks: every drain bus lands on it through
# a via2 array
set y_drains [concat $mn1_yd $mp1_yd]
set y_gmd0 [expr {[tcl::mathfunc::min {*}$y_drains] - $hs}]
set y_gmd1 [expr {[tcl::mathfunc::max {*}$y_drains] + $hs}]
rect m3 $x_bar0 $y_gmd0 $x_bar1 $y_gmd1
foreach y $y_drains { cuts via2 $x_bar0 [expr {$y - $hs}] $x_bar1 [expr {$y + $hs}] }
port gmd m3 $x_gmd [expr {([lindex $mn1_yd 0] + [lindex $mn1_yd end]) / 2.0}]

# gp from Cc's bottom-plate strip to Mp1's gate
set y_gp [expr {$cc_top + 2.0}]
vbar m4 $cc_strip [expr {$cc_top - 0.3}] [expr {$y_gp + 0.2}] 0.52
via3 $cc_strip $y_gp
set x_gp [expr {$x_loop_p + 1.0}]
hbar m3 $x_gp $cc_strip $y_gp 0.5
vbar m3 $x_gp $y_gp $mp1_gb 0.5
via2 $x_gp $mp1_gb
hbar m2 $x_loop_p $x_gp $mp1_gb 0.4
via1 $x_loop_p $mp1_gb

# --- Rbp and the bleed_off logic above Mp1 ---

set y_rbp [expr {$mp1_top + 1.4}]
set rbp_x [expr {$x_loop_p - $rbp_l / 2.0 - 1.0}]
put xrbp sky130_fd_pr__res_high_po_0p35 $rbp_x $y_rbp "rotate 90" l $rbp_l guard 0
set x_pb [expr {$rbp_x - $rbp_l / 2.0 - 1.0}]
vbar m1 $x_loop_p $mp1_gt $y_rbp 0.3
via1 $x_pb $y_rbp x

set logic_pitch 3.5
set nlogic [expr {[llength $logic] / 7}]
set logic_x0 [expr {$x_pb - 2.5 - ($nlogic - 1) * $logic_pitch}]
set below(pb) $y_rbp
set below(vbp) [expr {$y_rbp + 0.6}]
set below(bleed_on) [expr {$y_rbp + 1.2}]
set below(vdd) [expr {$y_rbp + 1.8}]
set below(vss) [expr {$y_rbp + 2.4}]
set y_logic [expr {$below(vss) + 0.4 + 2.2}]
set above(bleed_off) [expr {$y_logic + 2.5}]
set above(bleed_on) [expr {$y_logic + 3.1}]

set k 0
foreach {name dev w left right gate body} $logic {
    set x [expr {$logic_x0 + $k * $logic_pitch}]
    put $name sky130_fd_pr__$dev $x $y_logic "" w $w l 0.15 nf 1 topc 1 botc 0 viagr 100
    set ys [expr {$y_logic - 0.17}]
    foreach net [list $left $right $body] dx {-0.22 0.22 0.79} {
        set xl [expr {$x + $dx}]
        vbar m1 $xl $below($net) $ys 0.23
        via1 $xl $below($net)
    }
    vbar m1 $x [expr {$y_logic + $w / 2.0 + 0.05}] $above($gate) 0.29
    via1 $x $above($gate) x
    incr k
}
set logic_x1 [expr {$logic_x0 + ($nlogic - 1) * $logic_pitch + 0.79}]
set logic_xl [expr {$logic_x0 - 1.5}]
foreach net {pb vbp bleed_on vdd vss} {
    hbar m2 $logic_xl [expr {$logic_x1 + 2.2}] $below($net) 0.32
}
hbar m2 $logic_xl $x_pb $below(pb) 0.32
foreach net {bleed_off bleed_on} {
    hbar m2 $logic_xl [expr {$logic_x1}] $above($net) 0.32
}
vbar m1 $logic_xl $below(bleed_on) $above(bleed_on) 0.26
via1 $logic_xl $below(bleed_on)
via1 $logic_xl $above(bleed_on)
port bleed_off m2 [expr {$logic_xl + 0.3}] $above(bleed_off)
port vbp m2 [expr {$logic_xl + 0.3}] $below(vbp)

# --- Cpad left of Mn1, its top plate to gmd in metal2 over Mn1 ---

set cpad_hx [expr {$cpad_w / 2.0 + 0.93}]
set cpad_hy [expr {$cpad_l / 2.0 + 0.2}]
set cpad_x [expr {1.5 + $cpad_hx}]
set cpad_y [expr {$mn1_top + 0.5}]
put xcpad sky130_fd_pr__cap_mim_m3_1 $cpad_x $cpad_y sideways w $cpad_w l $cpad_l
set cpad_strip [expr {$cpad_x - $cpad_w / 2.0 - 0.67}]
# The via down to metal3 sits 1.5 um right of the capm edge, because metal3
# must keep 1.34 um from it.
set x_cpad_via [expr {$cpad_x + $cpad_w / 2.0 + 0.73 + 1.5}]
hbar m4 $cpad_x [expr {$x_cpad_via + 1.4}] $cpad_y 2.0
cuts via3 $x_cpad_via [expr {$cpad_y - 0.5}] [expr {$x_cpad_via + 1.4}] [expr {$cpad_y + 0.5}]
cuts via2 $x_cpad_via [expr {$cpad_y - 0.5}] [expr {$x_cpad_via + 1.4}] [expr {$cpad_y + 0.5}]
hbar m2 $x_cpad_via [expr {$x_bar0 + 1.0}] $cpad_y 0.6
cuts via2 $x_bar0 [expr {$cpad_y - 0.3}] [expr {$x_bar0 + 1.0}] [expr {$cpad_y + 0.3}]

# --- supply rails along the top ---

# Stacked rails, vss in metal3 and vdd in metal4 over it. Mn1's metal4 plane
# lands on a vss tab below the vdd rail, and the vdd planes run over the vss
# rail into theirs.
set y_top [expr {max($load_top, $above(bleed_on) + 0.5, $cpad_y + $cpad_hy)}]
set y_vss0 [expr {$y_top - 2.0}]
set y_vdd0 [expr {$y_top + 0.5}]
set y_rail1 [expr {$y_top + 4.0}]
set x_end [expr {max($x_fp1, [lindex $load_xs end] + $load_pitch / 2.0, $cl_x + $cl_hx)}]
rect m3 0 $y_top $x_end $y_rail1
rect m4 0 $y_vdd0 $x_end $y_rail1
port vss m3 $mn1_x [expr {$y_top + 2.25}]
port vdd m4 $mp1_x [expr {$y_top + 2.25}]

# vss: Mn1's plane, Cpad's bottom plate, the logic and the loads' ring
set mn1_x0 [expr {$mn1_x - $half_n}]
set mn1_x1 [expr {$mn1_x + $fingers_n / 2.0 * $pitch_n + 0.2}]
rect m4 $mn1_x0 $mn1_y0 $mn1_x1 [expr {$y_top + 0.1}]
rect m3 $mn1_x0 $y_vss0 $mn1_x1 $y_top
cuts via3 $mn1_x0 $y_vss0 $mn1_x1 [expr {$y_top + 0.1}]
vbar m4 $cpad_strip $cpad_y [expr {$y_top + 0.1}] 0.48
cuts via3 [expr {$cpad_strip - 0.35}] $y_vss0 [expr {$cpad_strip + 0.35}] [expr {$y_top + 0.1}]
via2 [expr {$logic_x1 + 1.9}] $below(vss)
vbar m3 [expr {$logic_x1 + 1.9}] $below(vss) $y_top 0.5
set x_dummy [lindex $load_xs 0]
via1 $x_dummy $yt
via2 $x_dummy $yt
vbar m3 $x_dummy $yt $y_top 0.5

# vdd: Mp1's plane, the loads' plane and the metal4 between them, the logic
set vdd_x0 [expr {[tcl::mathfunc::min {*}$end_x(vdd)] - $head}]
set vdd_x1 [expr {[tcl::mathfunc::max {*}$end_x(vdd)] + $head}]
rect m4 [expr {$mp1_x - $fingers_p / 2.0 * $pitch_p - 0.2}] $mp1_y0 [expr {$mp1_x + $half_p}] $y_vdd0
rect m4 $vdd_x0 [expr {$yt - 1.0}] $vdd_x1 $y_vdd0
rect m4 [expr {$mp1_x + $half_p}] [expr {$load_top + 0.5}] $vdd_x1 $y_vdd0
set x_logic_vdd [expr {$logic_x1 + 0.9}]
via2 $x_logic_vdd $below(vdd)
via3 $x_logic_vdd $below(vdd)
hbar m3 [expr {$x_logic_vdd - 0.35}] [expr {$x_logic_vdd + 0.35}] $below(vdd) 0.4

# --- write ---

select top cell
gds write $out
quit -noprompt
