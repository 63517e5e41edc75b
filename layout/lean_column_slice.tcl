# CELL PITCH
# A 6T cell drawn with logic rules sets the column pitch. Across the thin cell lie two pull-down
# diffusions 0.42 um wide, two contacted pull-up diffusions 0.25 um wide and 0.27 um apart, an
# ndiff-to-nwell space of 0.34 um and an nwell enclosure of 0.18 um on each side, and half a
# diffusion space of 0.27 um at each edge: 2.92 um, rounded up to 3.0 um for the four met2
# tracks (BL, BLB, VDD, VSS) of the column. The slice spans four columns.
set column_pitch 3.0
set slice_width [expr {4 * $column_pitch}]

# CSA SIZES
set cross_w 4.0;        set cross_l 0.25;   set cross_fingers 4    ;# a side
set up_w 4.0;           set up_l 0.25;      set up_fingers 4
set source_w 4.0;       set source_l 1.0;   set source_fingers 2
set source_switch_w 2.0
set diode_w 0.42;       set diode_l 1.0
set cancel_w 4.25;      set cancel_l 1.0;   set cancel_fingers 2
set return_w 1.0;       set return_up_w 1.0
set base_load_w 2.0;    set load_unit_w 0.84
set eq_so_w 0.42
set diff_res_l 12;      set cal_res_l 15

# OFFSET TRIM SIZES
set trim_bits 4
set trim_unit_w 0.42;   set trim_unit_l 8.0 ;# current-source units, drawn upright
set trim_switch_w 0.42
set trim_units_per_row 5                    ;# between the dummies of a row

# LATCH SIZES
set input_w 1.0;        set input_units 8   ;# a side
set tail_w 2.0;         set tail_fingers 5
set tail_gate_n_w 2.0;  set tail_gate_p_w 1.0
set tail_latch_w 2.0
set latch_p_w 0.42;     set latch_n_w 1.5
set reset_w 0.42
set sae_p_w 2.0;        set sae_n_w 2.0

# PORTS
# Names and order come from the subcircuit line of the slice netlist.
set netlist [open [file join [file dirname [info script]] .. spice lean_column_slice.sp]]
set header ""
set reading 0
while {[gets $netlist line] >= 0} {
    if {[string match ".subckt lean_column_slice *" $line]} { set reading 1 } elseif {$reading && ![string match "+*" $line]} break
    if {$reading} { append header " " [string trimleft $line "+"] }
}
close $netlist
set ports [lrange $header 2 end]

# DEVICE LIST HELPERS
# A device is {name model w l d g s}: model n, nlvt or p, or r for a res_high_po (d at the bottom
# head, g at the top). Rows of kind v hold NMOS drawn upright. Rows are listed from the top of
# the slice down.
set rows {}
proc row {kind devices} {
    global rows
    lappend rows [list $kind [expr {$kind ne "r"}] $devices]
}
proc fet {name model w l d g s} {
    return [list $name $model $w $l $d $g $s]
}
proc fingers {name model w l d g s count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        lappend out [fet ${name}_f$i $model $w $l $d $g $s]
    }
    return $out
}
proc dummy {name model w l} {
    set rail [expr {$model eq "p" ? "VDD" : "VSS"}]
    return [fet $name $model $w $l $rail $rail $rail]
}
proc inverter {name a y supply} {
    return [list [fet ${name}_p p 0.84 0.15 $y $a $supply] [fet ${name}_n n 0.42 0.15 $y $a VSS]]
}

# BITLINE PRECHARGE AND EQUALIZE
set devices {}
for {set k 0} {$k < 4} {incr k} {
    lappend devices [fet pre_bl$k p 0.84 0.15 BL$k PRE_N VDDG] [fet pre_blb$k p 0.84 0.15 BLB$k PRE_N VDDG]
}
row p $devices
set devices {}
for {set k 0} {$k < 4} {incr k} {
    lappend devices [fet eq_bl$k p 0.42 0.15 BL$k PRE_N BLB$k]
}
lappend devices [fet pre_io p 1.5 0.15 io PRE_N VDDG] [fet eq_io p 0.84 0.15 io PRE_N iob] \
    [fet pre_iob p 1.5 0.15 iob PRE_N VDDG]
row p $devices

# COLUMN MUX
set devices {}
for {set k 0} {$k < 4} {incr k} {
    lappend devices [fet mux_p_bl$k p 1.0 0.15 BL$k SEL_N$k io] [fet mux_p_blb$k p 1.0 0.15 BLB$k SEL_N$k iob]
}
row p $devices
set devices {}
for {set k 0} {$k < 4} {incr k} {
    lappend devices [fet mux_n_bl$k n 1.0 0.15 BL$k SEL$k io]
    lappend devices [fet mux_n_blb$k n 1.0 0.15 BLB$k SEL$k iob]
}
row n $devices

# WRITE DRIVER, CAL SWITCH AND ENABLES
row n [concat \
    [list [fet write_io_en n 2.0 0.15 io WR_EN write_io] [fet write_io_data n 2.0 0.15 write_io di_n VSS] \
        [fet write_iob_data n 2.0 0.15 write_iob DI VSS] [fet write_iob_en n 2.0 0.15 iob WR_EN write_iob] \
        [fet data_inv_n n 0.42 0.15 di_n DI VSS] [fet cal_inv_n n 0.42 0.15 cal_n CAL VSS] \
        [fet cal_n_io n 0.42 0.15 io CAL cal_io] [fet cal_n_iob n 0.42 0.15 iob CAL cal_iob] \
        [fet csa_inv_n n 0.42 0.15 csa_en_n CSA_EN VSS]]]
set devices [list [fet data_inv_p p 0.84 0.15 di_n DI VDDG] [fet cal_inv_p p 0.84 0.15 cal_n CAL VDDG] \
    [fet cal_p_io p 2.0 0.15 io cal_n cal_io] [fet cal_p_iob p 2.0 0.15 iob cal_n cal_iob] \
    [fet csa_inv_p p 0.84 0.15 csa_en_n CSA_EN VDDG]]
for {set b 0} {$b < 3} {incr b} {
    lappend devices [fet load_gate${b}_p_a p 0.84 0.15 load_n$b CSA_EN VDDG] \
        [fet load_gate${b}_p_b p 0.84 0.15 load_n$b LOAD_TRIM$b VDDG]
}
row p $devices
set devices {}
for {set b 0} {$b < 3} {incr b} {
    lappend devices [fet load_gate${b}_n_a n 0.84 0.15 load_n$b CSA_EN load_gate${b}_s1] \
        [fet load_gate${b}_n_b n 0.84 0.15 load_gate${b}_s1 LOAD_TRIM$b VSS]
}
row n $devices

# CSA LOADS
# Each code finger of io sits beside its iob twin.
set devices [list [fet load_io p $base_load_w 0.15 io csa_en_n VDDG] [fet load_iob p $base_load_w 0.15 iob csa_en_n VDDG]]
foreach {b i} {0 0 1 0 1 1} {
    lappend devices [fet load_io_${b}_$i p $load_unit_w 0.15 io load_n$b VDDG] \
        [fet load_iob_${b}_$i p $load_unit_w 0.15 iob load_n$b VDDG]
}
row p $devices
set devices {}
for {set i 0} {$i < 4} {incr i} {
    lappend devices [fet load_io_2_$i p $load_unit_w 0.15 io load_n2 VDDG] \
        [fet load_iob_2_$i p $load_unit_w 0.15 iob load_n2 VDDG]
}
lappend devices [fet return_up p $return_up_w 0.15 csa_return CSA_EN VDDG] [fet eq_so_p p $eq_so_w 0.15 so CSA_EN sob]
row p $devices

# CSA PAIRS
# Fingers run ABBA across the row, so both sides share one centroid, with a dummy at each end.
proc centroid {a b count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} { lappend out [lindex $a $i] [lindex $b $i] } else { lappend out [lindex $b $i] [lindex $a $i] }
    }
    return $out
}
proc pair_row {kind w l a b count} {
    row $kind [concat [list [dummy [lindex $a 0 0]_dummy_left $kind $w $l]] \
        [centroid $a $b $count] [list [dummy [lindex $a 0 0]_dummy_right $kind $w $l]]]
}
pair_row p $cross_w $cross_l [fingers cross_so p $cross_w $cross_l so sob io $cross_fingers] \
    [fingers cross_sob p $cross_w $cross_l sob so iob $cross_fingers] $cross_fingers
pair_row p $up_w $up_l [fingers up_so p $up_w $up_l so so VDDG $up_fingers] \
    [fingers up_sob p $up_w $up_l sob sob VDDG $up_fingers] $up_fingers
row n [list [fet source_sw_so n $source_switch_w 0.15 so CSA_EN src_d_so] [fet source_sw_sob n $source_switch_w 0.15 sob CSA_EN src_d_sob] \
    [fet diode_so n $diode_w $diode_l so so csa_return] [fet diode_sob n $diode_w $diode_l sob sob csa_return] \
    [fet csa_return n $return_w 0.15 csa_return CSA_EN VSS] [fet eq_so_n n $eq_so_w 0.15 so csa_en_n sob]]
pair_row n $source_w $source_l [fingers source_so n $source_w $source_l src_d_so VBN VSS $source_fingers] \
    [fingers source_sob n $source_w $source_l src_d_sob VBN VSS $source_fingers] $source_fingers
row n [centroid [fingers cancel_so n $cancel_w $cancel_l csa_en_n VBN csa_en_n $cancel_fingers] \
    [fingers cancel_sob n $cancel_w $cancel_l csa_en_n VBN csa_en_n $cancel_fingers] $cancel_fingers]

# OFFSET TRIM DRIVERS AND SWITCHES
# The drivers sit right above the steering switches, so that their outputs meet the switch gates
# in one channel. The drain switches sit under them, over the tops of the units.
set pdevices {}
set ndevices {}
for {set b 0} {$b < $trim_bits} {incr b} {
    lassign [inverter trim_inv$b OFFSET_TRIM$b trim_n$b VDDG] p n
    lappend pdevices $p; lappend ndevices $n
    lassign [inverter trim_buf$b trim_n$b trim_p$b VDDG] p n
    lappend pdevices $p; lappend ndevices $n
}
row p $pdevices
row n $ndevices
set devices {}
for {set b 0} {$b < $trim_bits} {incr b} {
    lappend devices [fet trim_sw_sob$b n $trim_switch_w 0.15 sob trim_p$b trim_e$b] \
        [fet trim_sw_so$b n $trim_switch_w 0.15 so trim_n$b trim_e$b]
}
lappend devices [fet trim_sw_half n $trim_switch_w 0.15 so CAL trim_eh] [fet trim_sw_half_dummy n $trim_switch_w 0.15 sob VSS trim_ehd]
row n $devices
set devices {}
for {set b 0} {$b < $trim_bits} {incr b} {
    lappend devices [fet trim_en$b n $trim_switch_w 0.15 trim_e$b CSA_EN trim_d$b]
}
lappend devices [fet trim_en_fixed n $trim_switch_w 0.15 so CSA_EN trim_df] [fet trim_en_fixed_dummy n $trim_switch_w 0.15 sob VSS trim_dfd] \
    [fet trim_en_half n $trim_switch_w 0.15 trim_eh CSA_EN trim_dh] [fet trim_en_half_dummy n $trim_switch_w 0.15 trim_ehd CSA_EN trim_dhd]
row n $devices

# OFFSET TRIM UNITS
# The units run in ruler order (3 2 3 1 3 2 3 0 3 2 3 1 3 2 3), which reads the same both ways, so
# every bit is point-symmetric about the centre of the block. The fixed and CAL units sit at the
# point mirror of their dummies, and each row ends in dummies.
proc trim_unit {name drain gate} {
    global trim_unit_w trim_unit_l
    return [fet $name nlvt $trim_unit_w $trim_unit_l VSS $gate $drain]
}
set ruler {}
set next [lrepeat $trim_bits 0]
for {set i 1} {$i < (1 << $trim_bits)} {incr i} {
    set b [expr {$trim_bits - 1}]
    while {!($i & (1 << ($trim_bits - 1 - $b)))} { incr b -1 }
    set k [lindex $next $b]
    lset next $b [expr {$k + 1}]
    lappend ruler [trim_unit trim_src${b}_$k trim_d$b VBN]
}
set count [expr {[llength $ruler] + 4}]
set fillers {}
for {set i 0} {($count + $i) % $trim_units_per_row} {incr i} {
    lappend fillers [dummy trim_fill$i n $trim_unit_w $trim_unit_l]
}
set middle [expr {[llength $ruler] / 2}]
set units [concat [list [trim_unit trim_fixed trim_df VBN] [trim_unit trim_half trim_dh VBN]] \
    [lrange $ruler 0 $middle] $fillers [lrange $ruler $middle+1 end] \
    [list [trim_unit trim_half_dummy trim_dhd VBN] [trim_unit trim_fixed_dummy trim_dfd VSS]]]
for {set i 0} {$i < [llength $units]} {incr i $trim_units_per_row} {
    row v [concat [list [dummy trim_row${i}_left n $trim_unit_w $trim_unit_l]] \
        [lrange $units $i [expr {$i + $trim_units_per_row - 1}]] [list [dummy trim_row${i}_right n $trim_unit_w $trim_unit_l]]]
}

# RESISTORS
row r [list [fet cal_res r 0.35 $cal_res_l cal_io cal_iob VSS] [fet diff_res r 0.35 $diff_res_l so sob VSS]]

# LATCH
# The input units run ABBA over two rows, with a dummy at each end.
row p [concat [fingers tail p $tail_w 0.15 tail tail_n VDDG $tail_fingers] \
    [list [fet sae_p p $sae_p_w 0.15 sae_n SAE VDDG] [fet tail_latch p $tail_latch_w 0.15 tail_l sae_n VDDG] \
        [fet latch_px p $latch_p_w 0.15 x y tail_l] [fet latch_py p $latch_p_w 0.15 y x tail_l]]]
set inputs_x [fingers in_x p $input_w 0.15 x so tail $input_units]
set inputs_y [fingers in_y p $input_w 0.15 y sob tail $input_units]
set half [expr {$input_units / 2}]
pair_row p $input_w 0.15 [lrange $inputs_x 0 $half-1] [lrange $inputs_y 0 $half-1] $half
pair_row p $input_w 0.15 [lrange $inputs_y $half end] [lrange $inputs_x $half end] $half
lassign [inverter done_inv DONE done_n VDDG] done_inv_p done_inv_n
row p [list [fet tail_gate_pa p $tail_gate_p_w 0.15 tail_n SAE VDDG] [fet tail_gate_pb p $tail_gate_p_w 0.15 tail_n done_n VDDG] $done_inv_p]
row n [list [fet sae_n n $sae_n_w 0.15 sae_n SAE VSS] [fet latch_nx n $latch_n_w 0.15 x y VSS] \
    [fet latch_ny n $latch_n_w 0.15 y x VSS] [fet reset_x n $reset_w 0.15 x sae_n VSS] \
    [fet reset_y n $reset_w 0.15 y sae_n VSS] [fet tail_gate_a n $tail_gate_n_w 0.15 tail_n SAE tail_s] \
    [fet tail_gate_b n $tail_gate_n_w 0.15 tail_s done_n VSS] $done_inv_n]

# DECISION DETECT
set pdevices {}
set ndevices {}
foreach side {x y} {
    lappend pdevices [fet high_p_$side p 1.0 0.15 high_n_$side $side VDDG] [fet low_p_$side p 0.42 0.15 low_$side $side VDDG]
    lappend ndevices [fet high_n_$side n 1.0 0.15 high_n_$side $side VSS] [fet low_n_$side n 1.0 0.15 low_$side $side VSS]
    lassign [inverter high_inv_$side high_n_$side high_$side VDDG] p n
    lappend pdevices $p; lappend ndevices $n
}
row p $pdevices
row n $ndevices

# OUTPUT HOLD LATCH AND DONE
row p [list [fet pdi_p p 0.42 0.22 pdi_n PDI VDD] [fet set_p_high_y p 0.42 0.15 set_n high_y VDD] \
    [fet set_p_low_x p 0.42 0.15 set_n low_x VDD] [fet set_p_pdi_n p 0.42 0.15 set_n pdi_n VDD] \
    [fet reset_p_high_x p 0.42 0.15 reset_n high_x VDD] [fet reset_p_low_y p 0.42 0.15 reset_n low_y VDD] \
    [fet reset_p_pdi_n p 0.42 0.15 reset_n pdi_n VDD] [fet done_p_a p 0.84 0.15 DONE set_n VDDG] \
    [fet done_p_b p 0.84 0.15 DONE reset_n VDDG]]
row n [list [fet pdi_n n 0.42 0.15 pdi_n PDI VSS] [fet set_n_high_y n 1.26 0.15 set_n high_y set_s1] \
    [fet set_n_low_x n 1.26 0.15 set_s1 low_x set_s2] [fet set_n_pdi n 1.26 0.15 set_s2 pdi_n VSS] \
    [fet reset_n_high_x n 1.26 0.15 reset_n high_x reset_s1] [fet reset_n_low_y n 1.26 0.15 reset_s1 low_y reset_s2] \
    [fet reset_n_pdi n 1.26 0.15 reset_s2 pdi_n VSS] [fet done_n_a n 0.84 0.15 DONE set_n done_s1] \
    [fet done_n_b n 0.84 0.15 done_s1 reset_n VSS]]
row p [list [fet hold_p_set p 1.26 0.22 hold set_n VDD] [fet hold_p_fb p 0.42 0.22 hold hold_n VDD] \
    [fet hold_p_reset p 1.26 0.22 hold_n reset_n VDD] [fet hold_p_fbn p 0.42 0.22 hold_n hold VDD] \
    [fet q_p p 2.0 0.22 Q hold_n VDD]]
row n [list [fet hold_n_set n 1.26 0.15 hold set_n hold_s] [fet hold_n_fb n 1.26 0.15 hold_s hold_n VSS] \
    [fet hold_n_reset n 1.26 0.15 hold_n reset_n hold_ns] [fet hold_n_fbn n 1.26 0.15 hold_ns hold VSS] \
    [fet q_n n 1.0 0.15 Q hold_n VSS]]

# GEOMETRY
# Coordinates below are integer nanometres on the 5 nm grid. Every device is one finger from the
# kit's generator with its gate contact on top. Gates are strapped up into the channel above
# their row and sources and drains down into the channel below, on met1. Each channel holds
# horizontal met2 tracks, and trunks on met3 or met4 on a 0.64 um grid join the channels.
proc nm {value} { return [expr {5 * int(round($value * 200.0))}] }
proc um {value} { return [format %.3fum [expr {$value / 1000.0}]] }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
set width [nm $slice_width]
set track_pitch 460
set trunk_pitch 640
set trunk_first 400
set trunk_count [expr {($width - 2 * $trunk_first) / $trunk_pitch + 1}]

# ROW PLACEMENT
# Pins are {net x y} with y from the bottom of the row's diffusion: sources and drains give the
# top of their down-strap, gates the bottom of their up-strap.
set rows [lreverse $rows]
set placed {}
foreach spec $rows {
    lassign $spec kind tap devices
    set x [expr {$tap ? 900 : 200}]
    set gate_pins {}
    set sd_pins {}
    set bottom [expr {$kind eq "p" ? -310 : ($kind eq "r" ? -200 : -130)}]
    set top 0
    set devs {}
    if {$tap} { lappend sd_pins [list [expr {$kind eq "p" ? "VDD" : "VSS"}] 410 150] }
    foreach device $devices {
        lassign $device name model w l d g s
        set w [nm $w]
        set l [nm $l]
        if {$model eq "r"} {
            set x [expr {max($x, 660)}]
            lappend sd_pins [list $d [expr {$x + 175}] 1000]
            lappend gate_pins [list $g [expr {$x + 175}] [expr {$l + 3000}]]
            set top [expr {max($top, $l + 4360)}]
            lappend devs [list $name $model $w $l $x]
            incr x 3000
            continue
        }
        if {$kind eq "v"} {
            # drawn upright: d at the bottom end, s at the top end, gate contact on the right
            if {$x + $w + 590 > $width - 100} { error "row of $name is wider than the slice" }
            lappend sd_pins [list $d [expr {$x + 130 + $w / 2}] 150]
            lappend gate_pins [list $s [expr {$x + 130 + $w / 2}] [expr {$l + 400}]] \
                [list $g [expr {$x + $w + 405}] [expr {max(400, $l)}]]
            set top [expr {max($top, $l + 705)}]
            lappend devs [list $name $model $w $l $x]
            incr x [expr {$w + 900}]
            continue
        }
        if {$x + $l + 580 > $width - 180} { error "row of $name is wider than the slice" }
        lappend sd_pins [list $d [expr {$x + 145}] 150] [list $s [expr {$x + $l + 435}] 150]
        lappend gate_pins [list $g [expr {$x + ($l + 580) / 2}] [expr {$w + 200}]]
        set top [expr {max($top, $w + ($model eq "p" ? 500 : 460))}]
        lappend devs [list $name $model $w $l $x]
        incr x [expr {$l + 850}]
    }
    lappend placed [list $kind $tap $devs $gate_pins $sd_pins $bottom $top $x]
}
set row_count [llength $placed]
set placed_devices $placed

# CHANNEL CONTENTS
# Channel c lies under row c: it takes the gates of row c-1 from below and the sources and
# drains of row c from above. A net that joins only neighbouring channels climbs on met1 through
# the free end of the rows between them, which leaves the trunks to the long nets.
proc span {xs margin} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $margin}] [expr {[tcl::mathfunc::max {*}$xs] + $margin}]]
}

# Tracks of a channel. A strap from below that lies within 0.4 um of a strap from above must end
# on a lower track, so the tracks are taken in that order. Where two nets would each have to lie
# below the other, one is split into a lower and an upper part, which its trunk joins.
proc assign_tracks {c} {
    global channel_gates channel_sds trunk_x
    set below $channel_gates($c)
    set above $channel_sds($c)
    set split {}
    while 1 {
        set nodes [dict create]
        foreach {side pins} [list below $below above $above] {
            dict for {net xs} $pins {
                set key [expr {$net in $split ? "$net/$side" : $net}]
                dict lappend nodes $key {*}$xs
            }
        }
        set edges [dict create]
        set incoming [dict create]
        foreach key [dict keys $nodes] { dict set incoming $key 0; dict set edges $key {} }
        dict for {low_net low_xs} $below {
            set from [expr {$low_net in $split ? "$low_net/below" : $low_net}]
            dict for {high_net high_xs} $above {
                if {$high_net eq $low_net} continue
                set to [expr {$high_net in $split ? "$high_net/above" : $high_net}]
                set near 0
                foreach xa $low_xs { foreach xb $high_xs { if {abs($xa - $xb) < 400} { set near 1 } } }
                if {$near && $to ni [dict get $edges $from]} {
                    dict lappend edges $from $to
                    dict incr incoming $to
                }
            }
        }
        set spans [dict create]
        dict for {key xs} $nodes {
            set net [lindex [split $key /] 0]
            if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net); set margin 190 } else { set margin 160 }
            dict set spans $key [span $xs $margin]
        }
        set floor [dict create]
        dict for {key xs} $nodes { dict set floor $key 0 }
        set tracks {}
        set assigned [dict create]
        set left [dict keys $nodes]
        while {[llength $left]} {
            set ready {}
            foreach key $left {
                if {[dict get $incoming $key] == 0} { lappend ready [list $key [lindex [dict get $spans $key] 0]] }
            }
            if {![llength $ready]} break
            foreach item [lsort -integer -index 1 $ready] {
                set key [lindex $item 0]
                lassign [dict get $spans $key] lo hi
                set t [dict get $floor $key]
                while {$t < [llength $tracks]} {
                    set free 1
                    foreach used [lindex $tracks $t] {
                        if {$lo < [lindex $used 1] + 200 && [lindex $used 0] < $hi + 200} { set free 0; break }
                    }
                    if {$free} break
                    incr t
                }
                while {$t >= [llength $tracks]} { lappend tracks {} }
                lset tracks $t [concat [lindex $tracks $t] [list [list $lo $hi]]]
                dict set assigned $key $t
                foreach to [dict get $edges $key] {
                    dict incr incoming $to -1
                    dict set floor $to [expr {max([dict get $floor $to], $t + 1)}]
                }
                set left [lsearch -all -inline -not -exact $left $key]
            }
        }
        if {![llength $left]} break
        # split the most entangled whole net that is left
        set best ""
        foreach key $left {
            if {[string first / $key] >= 0 || ![dict exists $below $key] || ![dict exists $above $key]} continue
            set weight [expr {[llength [dict get $edges $key]] + [dict get $incoming $key]}]
            if {$best eq "" || $weight > $best_weight} { set best $key; set best_weight $weight }
        }
        if {$best eq ""} { error "channel $c has a loop of straps that no split clears" }
        lappend split $best
    }
    return [list [llength $tracks] $assigned $split]
}
proc pin_channels {} {
    global placed row_count
    set channels [dict create]
    for {set r 0} {$r < $row_count} {incr r} {
        foreach pin [lindex $placed $r 3] { dict lappend channels [lindex $pin 0] [expr {$r + 1}] }
        foreach pin [lindex $placed $r 4] { dict lappend channels [lindex $pin 0] $r }
    }
    return $channels
}
set trunk_only {}
while 1 {
    set placed $placed_devices
    set risers {}
    set candidates {}
    dict for {net channels} [pin_channels] {
        set low [tcl::mathfunc::min {*}$channels]
        set high [tcl::mathfunc::max {*}$channels]
        lappend candidates [list $net $low $high [expr {$high - $low}]]
    }
    foreach candidate [lsort -integer -index 3 $candidates] {
        lassign $candidate net low high
        if {$high == $low || $high - $low > 2 || $net in $trunk_only || [string match BL* $net]} continue
        set room 1
        for {set r $low} {$r < $high} {incr r} {
            if {[lindex $placed $r 7] + 130 > $width - 150} { set room 0 }
        }
        if {!$room} continue
        for {set r $low} {$r < $high} {incr r} {
            set x [lindex $placed $r 7]
            lset placed $r 3 [concat [lindex $placed $r 3] [list [list $net $x 200]]]
            lset placed $r 4 [concat [lindex $placed $r 4] [list [list $net $x 200]]]
            lset placed $r 7 [expr {$x + 400}]
        }
        lappend risers $net
    }
    array unset channel_gates
    array unset channel_sds
    array unset net_channels
    array unset pin_span
    array unset net_span
    array unset needs_trunk
    for {set c 0} {$c <= $row_count} {incr c} {
        set gates [dict create]
        set sds [dict create]
        if {$c > 0} { foreach pin [lindex $placed [expr {$c - 1}] 3] { dict lappend gates [lindex $pin 0] [lindex $pin 1] } }
        if {$c < $row_count} { foreach pin [lindex $placed $c 4] { dict lappend sds [lindex $pin 0] [lindex $pin 1] } }
        set channel_gates($c) $gates
        set channel_sds($c) $sds
        foreach net [lsort -unique [concat [dict keys $gates] [dict keys $sds]]] {
            lappend net_channels($net) $c
            set xs {}
            if {[dict exists $gates $net]} { lappend xs {*}[dict get $gates $net] }
            if {[dict exists $sds $net]} { lappend xs {*}[dict get $sds $net] }
            set pin_span($c,$net) [span $xs 160]
            set net_span($c,$net) $pin_span($c,$net)
        }
    }
    set retry 0
    for {set c 0} {$c <= $row_count} {incr c} {
        foreach net [lindex [assign_tracks $c] 2] {
            set needs_trunk($net) 1
            if {$net in $risers} { lappend trunk_only $net; set retry 1 }
        }
    }
    if {!$retry} break
}
foreach net [array names net_channels] {
    if {[llength $net_channels($net)] > 1 && $net ni $risers} { set needs_trunk($net) 1 }
}

# TRUNKS
# Trunks run on met3, or on met4 where met3 is taken, with a met3 pad under each via3. Bitline
# trunks sit under their columns and run to the top edge; the others take the free position
# nearest to their pins.
proc take_trunk {net position layer low high} {
    global trunk_x trunk_layer trunk_used trunk_first trunk_pitch net_channels
    set trunk_x($net) [expr {$trunk_first + $position * $trunk_pitch}]
    set trunk_layer($net) $layer
    lappend trunk_used($position) [list $layer $low $high $net_channels($net)]
}
proc trunk_free {position layer low high vias} {
    global trunk_used
    if {![info exists trunk_used($position)]} { return 1 }
    foreach used $trunk_used($position) {
        lassign $used used_layer used_low used_high used_vias
        if {$used_layer eq $layer} {
            if {$low <= $used_high && $used_low <= $high} { return 0 }
        } elseif {$layer eq "metal4"} {
            foreach c $vias { if {$c >= $used_low && $c <= $used_high} { return 0 } }
        } else {
            foreach c $used_vias { if {$c >= $low && $c <= $high} { return 0 } }
        }
    }
    return 1
}
for {set k 0} {$k < 4} {incr k} {
    foreach {net offset} [list BL$k 0.6 BLB$k 2.4] {
        set position [expr {int(round(([nm [expr {$k * $column_pitch + $offset}]] - $trunk_first) / double($trunk_pitch)))}]
        set position [expr {min($position, $trunk_count - 1)}]
        take_trunk $net $position metal3 [lindex $net_channels($net) 0] [expr {$row_count + 1}]
        unset needs_trunk($net)
    }
}
# The two sides of a differential node keep two trunks between them, which cuts their coupling.
set twins [dict create so sob sob so x y y x io iob iob io]
set pending {}
foreach net [array names needs_trunk] {
    lappend pending [list $net [expr {[lindex $net_channels($net) end] - [lindex $net_channels($net) 0]}]]
}
foreach item [lsort -integer -decreasing -index 1 $pending] {
    set net [lindex $item 0]
    set low [lindex $net_channels($net) 0]
    set high [lindex $net_channels($net) end]
    set best -1
    foreach layer {metal3 metal4} {
        for {set position 0} {$position < $trunk_count} {incr position} {
            if {![trunk_free $position $layer $low $high $net_channels($net)]} continue
            set x [expr {$trunk_first + $position * $trunk_pitch}]
            set cost 0
            foreach c $net_channels($net) {
                lassign $pin_span($c,$net) lo hi
                incr cost [expr {max(0, $lo - $x, $x - $hi)}]
            }
            if {[dict exists $twins $net] && [info exists trunk_x([dict get $twins $net])]} {
                if {abs($trunk_x([dict get $twins $net]) - $x) < 3 * $trunk_pitch} { incr cost 100000 }
            }
            if {$best < 0 || $cost < $best_cost} { set best $position; set best_cost $cost }
        }
        if {$best >= 0} break
    }
    if {$best < 0} {
        foreach position [lsort -integer [array names trunk_used]] { puts "$position: $trunk_used($position)" }
        error "no free trunk for $net over channels $low to $high"
    }
    take_trunk $net $best $layer $low $high
}

# TRACKS
for {set c 0} {$c <= $row_count} {incr c} {
    lassign [assign_tracks $c] channel_tracks($c) assigned split
    foreach net $split {
        if {![info exists trunk_x($net)]} { error "$net is split in channel $c and has no trunk" }
    }
    dict for {net xs} $channel_gates($c) {
        set gate_track($c,$net) [dict get $assigned [expr {$net in $split ? "$net/below" : $net}]]
    }
    dict for {net xs} $channel_sds($c) {
        set sd_track($c,$net) [dict get $assigned [expr {$net in $split ? "$net/above" : $net}]]
    }
}

# VERTICAL PLACEMENT
set y 0
for {set c 0} {$c <= $row_count} {incr c} {
    set channel_bottom($c) $y
    set n $channel_tracks($c)
    set y [expr {$y + ($n > 0 ? 640 + ($n - 1) * $track_pitch : 600)}]
    if {$c < $row_count} {
        set row_y($c) [expr {$y - [lindex $placed $c 5]}]
        set y [expr {$row_y($c) + [lindex $placed $c 6]}]
    }
}
set height $y
for {set r 0} {$r < $row_count} {incr r} {
    puts [format "row %2d %s y %8.3f  channel below %8.3f with %d tracks  %s" $r [lindex $placed $r 0] [expr {$row_y($r) / 1000.0}] \
        [expr {$channel_bottom($r) / 1000.0}] $channel_tracks($r) [lindex $placed $r 2 0 0]]
}
proc track_y {c t} {
    global channel_bottom track_pitch
    return [expr {$channel_bottom($c) + 320 + $t * $track_pitch}]
}

# DRAWING
drc off
load lean_column_slice -silent
box 0 0 0 0

# devices and taps
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $placed $r] kind tap devs
    set yd $row_y($r)
    foreach dev $devs {
        lassign $dev name model w l x
        set cell [dict get {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 r res_high_po_0p35} $model]
        if {$model eq "r"} {
            box [um $x] [um $yd] [um $x] [um $yd]
            magic::gencell sky130::sky130_fd_pr__$cell $name l [expr {$l / 1000.0}] guard 0
        } elseif {$kind eq "v"} {
            box [um $x] [um $yd] [um $x] [um $yd]
            magic::gencell sky130::sky130_fd_pr__$cell $name w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf 1 guard 0 topc 1 botc 0
            select cell $name
            rotate 90
            select clear
        } else {
            set corner [expr {$model eq "p" ? [list [expr {$x - 180}] [expr {$yd - 310}]] : [list $x [expr {$yd - 130}]]}]
            box [um [lindex $corner 0]] [um [lindex $corner 1]] [um [lindex $corner 0]] [um [lindex $corner 1]]
            magic::gencell sky130::sky130_fd_pr__$cell $name w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf 1 guard 0 topc 1 botc 0
        }
    }
    if {$tap} {
        set tap_layer [expr {$kind eq "p" ? "nsd" : "psd"}]
        set contact_layer [expr {$kind eq "p" ? "nsc" : "psc"}]
        rect $tap_layer 200 $yd 620 [expr {$yd + 420}]
        rect $contact_layer 325 [expr {$yd + 125}] 495 [expr {$yd + 295}]
        rect locali 285 [expr {$yd + 45}] 535 [expr {$yd + 375}]
        rect mcon 325 [expr {$yd + 125}] 495 [expr {$yd + 295}]
        rect metal1 265 [expr {$yd + 60}] 555 [expr {$yd + 360}]
    }
    if {$kind eq "p"} {
        set well_top [expr {$yd + [lindex $placed $r 6]}]
        if {$r + 1 < $row_count && [lindex $placed [expr {$r + 1}] 0] eq "p"} {
            set well_top [expr {$row_y([expr {$r + 1}]) - 310}]
        }
        rect nwell 0 [expr {$yd - 310}] $width $well_top
    }
}

# straps, tracks and trunks
array set trunk_ys {}
for {set c 0} {$c <= $row_count} {incr c} {
    set extents [dict create]
    if {$c > 0} {
        set yd $row_y([expr {$c - 1}])
        foreach pin [lindex $placed [expr {$c - 1}] 3] {
            lassign $pin net x offset
            set ty [track_y $c $gate_track($c,$net)]
            rect metal1 [expr {$x - 130}] [expr {$yd + $offset}] [expr {$x + 130}] [expr {$ty + 160}]
            dict lappend extents [list $net $gate_track($c,$net)] $x
        }
    }
    if {$c < $row_count} {
        set yd $row_y($c)
        foreach pin [lindex $placed $c 4] {
            lassign $pin net x offset
            set ty [track_y $c $sd_track($c,$net)]
            rect metal1 [expr {$x - 130}] [expr {$ty - 160}] [expr {$x + 130}] [expr {$yd + $offset}]
            dict lappend extents [list $net $sd_track($c,$net)] $x
        }
    }
    dict for {key xs} $extents {
        lassign $key net t
        set ty [track_y $c $t]
        set previous ""
        set last_via ""
        foreach x [lsort -integer $xs] {
            if {$previous ne "" && $x - $previous < 430} {
                rect metal1 [expr {$previous - 130}] [expr {$ty - 160}] [expr {$x + 130}] [expr {$ty + 160}]
            }
            if {$last_via eq "" || $x - $last_via >= 430} {
                rect via1 [expr {$x - 130}] [expr {$ty - 130}] [expr {$x + 130}] [expr {$ty + 130}]
                set last_via $x
            }
            set previous $x
        }
        if {[info exists trunk_x($net)]} {
            lappend xs $trunk_x($net)
            rect via2 [expr {$trunk_x($net) - 170}] [expr {$ty - 140}] [expr {$trunk_x($net) + 170}] [expr {$ty + 140}]
            if {$trunk_layer($net) eq "metal4"} {
                rect metal3 [expr {$trunk_x($net) - 170}] [expr {$ty - 190}] [expr {$trunk_x($net) + 170}] [expr {$ty + 190}]
                rect via3 [expr {$trunk_x($net) - 160}] [expr {$ty - 160}] [expr {$trunk_x($net) + 160}] [expr {$ty + 160}]
            }
            lappend trunk_ys($net) $ty
        }
        lassign [span $xs 160] lo hi
        if {[info exists trunk_x($net)]} { set lo [expr {min($lo, $trunk_x($net) - 190)}]; set hi [expr {max($hi, $trunk_x($net) + 190)}] }
        rect metal2 $lo [expr {$ty - 140}] $hi [expr {$ty + 140}]
        set track_at($net) [list $lo $ty]
    }
}
foreach net [array names trunk_x] {
    set x $trunk_x($net)
    set low [tcl::mathfunc::min {*}$trunk_ys($net)]
    set high [tcl::mathfunc::max {*}$trunk_ys($net)]
    if {[string match BL* $net]} { set high [expr {$height - 190}] }
    rect $trunk_layer($net) [expr {$x - 170}] [expr {$low - 190}] [expr {$x + 170}] [expr {$high + 190}]
    set trunk_top($net) $high
}

# ports
set index 1
foreach net $ports {
    if {[info exists trunk_x($net)]} {
        set x $trunk_x($net)
        set y $trunk_top($net)
        set layer $trunk_layer($net)
    } elseif {[info exists track_at($net)]} {
        lassign $track_at($net) x y
        incr x 100
        set layer metal2
    } else {
        error "port $net is not drawn"
    }
    box [um $x] [um $y] [um $x] [um $y]
    label $net c $layer
    port make $index
    incr index
}

# OUTPUT
box 0 0 [um $width] [um $height]
puts "lean_column_slice: [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um, $row_count rows"
save lean_column_slice
writeall force
gds write lean_column_slice.gds
quit -noprompt
