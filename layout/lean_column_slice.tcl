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
row n [concat [centroid [fingers cancel_so n $cancel_w $cancel_l csa_en_n VBN csa_en_n $cancel_fingers] \
    [fingers cancel_sob n $cancel_w $cancel_l csa_en_n VBN csa_en_n $cancel_fingers] $cancel_fingers] \
    [list [fet trim_wait_n n 0.42 1.5 trim_wait CSA_EN VSS] [fet trim_go_n n 0.42 0.15 trim_go trim_wait VSS]]]

# OFFSET TRIM DRIVERS AND SWITCHES
# The drivers sit right above the steering switches, so that their outputs meet the switch gates
# in one channel. The drain switches sit under them. The hold delay shares the cancellation row.
set upper {}
set lower {}
set ndevices [list [fet trim_foot n 1.68 0.15 trim_foot trim_go VSS]]
for {set b 0} {$b < $trim_bits} {incr b} {
    lappend upper [fet trim_inv${b}_p p 0.84 0.15 trim_n$b OFFSET_TRIM$b VDDG] [fet trim_hold_n$b p 0.42 0.15 trim_n$b trim_go VDDG]
    lappend lower [fet trim_buf${b}_p p 0.84 0.15 trim_p$b trim_n$b VDDG] [fet trim_hold_p$b p 0.42 0.15 trim_p$b trim_go VDDG]
    lappend ndevices [fet trim_inv${b}_n n 0.42 0.15 trim_n$b OFFSET_TRIM$b trim_foot] [fet trim_buf${b}_n n 0.42 0.15 trim_p$b trim_n$b trim_foot]
}
lappend upper [fet trim_wait_p p 0.42 0.15 trim_wait CSA_EN VDDG]
lappend lower [fet trim_go_p p 0.84 0.15 trim_go trim_wait VDDG]
row p $upper
row p $lower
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
# point mirror of their dummies, and each row ends in dummies. The units sit right under their
# drain switches. Their drains rest at ground while the CSA is off and take charge from so or sob
# when CSA_EN rises, so a long drain wire gives an offset that depends on the code.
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
    [list [fet sae_p p $sae_p_w 0.15 sae_n SAE VDDG] \
        [fet latch_px p $latch_p_w 0.15 x y tail_l] [fet latch_py p $latch_p_w 0.15 y x tail_l]]]
set inputs_x [fingers in_x p $input_w 0.15 x so tail $input_units]
set inputs_y [fingers in_y p $input_w 0.15 y sob tail $input_units]
set half [expr {$input_units / 2}]
pair_row p $input_w 0.15 [lrange $inputs_x 0 $half-1] [lrange $inputs_y 0 $half-1] $half
pair_row p $input_w 0.15 [lrange $inputs_y $half end] [lrange $inputs_x $half end] $half
lassign [inverter done_inv DONE done_n VDDG] done_inv_p done_inv_n
row p [list [fet tail_gate_pa p $tail_gate_p_w 0.15 tail_n SAE VDDG] [fet tail_gate_pb p $tail_gate_p_w 0.15 tail_n done_n VDDG] $done_inv_p \
    [fet tail_latch p $tail_latch_w 0.15 tail_k sae_n VDDG] [fet tail_keep p $tail_latch_w 0.15 tail_l done_n tail_k]]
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

# RISERS
# The riser order, trunk positions and track orders below were first taken from a greedy channel
# assignment run outside this project on an earlier placement, and have been edited in the script since.
# Nets that join only neighbouring channels climb on met1 past the right end of the rows between
# them, in this order from the left, so the trunks are left to the long nets.
set risers {Q PDI trim_e0 trim_e1 trim_e2 trim_e3 trim_eh trim_ehd load_n0 DI PRE_N hold low_x
    high_x low_y high_n_x high_n_y done_n tail tail_l trim_go trim_n0 trim_n1 trim_n2 trim_n3 load_n2}

# TRUNKS
# Net, position on the trunk grid (0.4 um from the left edge, then every 0.64 um) and layer.
# Bitline trunks lie under their own columns. Two trunks lie between so and sob, and between x
# and y, to cut their coupling. The drains of the trim units and of the CSA sources take met4 to
# leave met3 to the nets that pass them.
set trunks {
    cal_io         0 metal3
    VSS            1 metal3
    SAE            2 metal3
    iob            2 metal3
    pdi_n          2 metal3
    src_d_so       2 metal4
    trim_d0        2 metal4
    trim_p0        2 metal3
    cal_iob        3 metal3
    set_n          3 metal3
    tail_n         3 metal3
    LOAD_TRIM0     4 metal3
    OFFSET_TRIM0   4 metal3
    high_y         4 metal3
    hold_n         4 metal3
    src_d_sob      4 metal4
    trim_d1        4 metal4
    cal_n          5 metal3
    trim_p1        5 metal3
    trim_wait      5 metal3
    x              5 metal3
    VBN            6 metal3
    io             6 metal3
    LOAD_TRIM1     7 metal3
    OFFSET_TRIM1   7 metal3
    reset_n        7 metal3
    trim_d2        7 metal4
    csa_en_n       8 metal3
    trim_d3        8 metal4
    trim_p2        8 metal3
    y              8 metal3
    CAL            9 metal3
    sae_n          9 metal3
    LOAD_TRIM2    10 metal3
    csa_return    10 metal3
    trim_dfd      10 metal4
    trim_p3       10 metal3
    CSA_EN        11 metal3
    DONE          11 metal3
    trim_dhd      11 metal4
    VDD           12 metal3
    load_n1       13 metal3
    so            13 metal3
    OFFSET_TRIM2  14 metal3
    VDDG          15 metal3
    di_n          16 metal3
    sob           16 metal3
    OFFSET_TRIM3  17 metal3
}

# TRACKS
# Met2 tracks of each channel from the bottom up. Channel c lies under row c, counted from the
# bottom as the build log prints them. A braced group shares one track side by side.
# A strap from below that lies within 0.4 um of a strap from above must end on a lower track.
# Where that order would loop, a net is split: net/below takes the gates of the row under the
# channel, net/above the sources and drains of the row over it, and its trunk joins the two.
set tracks {
    0  {hold_n hold_ns VSS {Q hold_s} hold}
    1  {{set_n reset_n} hold_n/below Q VDD hold hold_n/above}
    2  {{hold_n DONE} {reset_n done_s1 set_n} {hold set_s1 pdi_n} {set_s2 reset_s1} reset_s2 VSS}
    3  {PDI {high_y high_x} low_x low_y pdi_n VDD set_n reset_n DONE VDDG}
    4  {PDI pdi_n set_n {high_y/below reset_n} high_n_x low_x high_n_y high_x low_y VSS high_y/above}
    5  {VDD {x y} low_x low_y high_n_x high_x high_n_y VDDG high_y}
    6  {{high_n_x done_n} {high_n_y y} tail_n {tail_s x} VSS sae_n}
    7  {VDD {SAE DONE} y {x sae_n tail_n} VDDG done_n tail_k tail_l}
    8  {{SAE done_n} DONE sae_n tail_l VDD y tail x}
    9  {VDD sob so x tail y tail_l}
    10 {VDD so sob tail VDDG x y {sae_n tail_l}}
    11 {{cal_io SAE} {tail_n sae_n} x so y}
    12 {{cal_iob sob} VSS}
    13 {{trim_d3 trim_dhd} VBN {trim_d2 trim_dfd} VSS}
    14 {trim_d1 trim_d3 VBN trim_d2 VSS}
    15 {trim_d0 {trim_d1 trim_d3} VBN trim_d2 VSS}
    16 {VSS {trim_d0 VBN} trim_d3 {trim_df trim_eh} {trim_d1 trim_dh trim_ehd} {trim_d2 trim_dhd} trim_dfd trim_e0 trim_e1 trim_e2 trim_e3 so sob}
    17 {VSS CSA_EN trim_e0 trim_e1 trim_e2 trim_e3 sob so trim_eh trim_ehd}
    18 {VSS/below trim_n0 {trim_n1 trim_p0/below} {trim_n2 VSS/above trim_p1/below} {CAL trim_p0/above trim_p2/below} {trim_n3 trim_p3/below trim_p1/above} trim_p3/above trim_p2/above trim_foot}
    19 {{VDD trim_n3} {OFFSET_TRIM2 OFFSET_TRIM0 OFFSET_TRIM1} OFFSET_TRIM3 trim_n2 trim_n1 trim_n0 trim_go {trim_p3/above trim_p2/above trim_p0/above trim_p1/above} VDDG/above}
    20 {VDD trim_go trim_n0 trim_n1 trim_n2 trim_wait/below trim_wait/above trim_n3 VDDG/above}
    21 {trim_go VSS {trim_wait OFFSET_TRIM0} OFFSET_TRIM2 {OFFSET_TRIM3 OFFSET_TRIM1} CSA_EN csa_en_n}
    22 {trim_wait src_d_so VBN {src_d_sob CSA_EN} VSS}
    23 {so {src_d_sob VBN} csa_return VSS src_d_so sob}
    24 {CSA_EN csa_en_n VDD sob so VDDG}
    25 {VDD so sob iob io}
    26 {VDD sob io so VDDG iob csa_return}
    27 {VDD CSA_EN load_n2 io VDDG iob}
    28 {csa_en_n {load_n1/below load_gate0_s1} load_n0 {load_n2 load_gate1_s1} load_gate2_s1 VSS load_n1/above}
    29 {VDD {CSA_EN load_n1} {LOAD_TRIM0 LOAD_TRIM1 LOAD_TRIM2} {load_n2 cal_io csa_en_n} di_n VDDG {iob load_n0} cal_n cal_iob io}
    30 {{CAL LOAD_TRIM2} LOAD_TRIM0 LOAD_TRIM1 CSA_EN cal_io DI cal_iob {cal_n write_io} {di_n write_iob} csa_en_n VSS io iob}
    31 {{VSS di_n} {WR_EN CAL} {DI BL0 BLB0} {CSA_EN BL1 BL2} io iob {BLB1 BL3} BLB2 BLB3}
    32 {VDD {SEL0 SEL1 SEL2 SEL3} {BL0 iob} io {BLB0 BL1 BL2 BLB3} {BLB1 BL3} BLB2}
    33 {VDD {SEL_N0 SEL_N1 SEL_N2 SEL_N3} {BL0 iob} {BLB0 BL2} {BL1 io} BLB1 BLB2 BL3 BLB3 VDDG}
    34 {VDD PRE_N {BLB3 BL0 BLB0 BL1 BL2} VDDG {BLB1 BL3} BLB2}
    35 {PRE_N}
}

# RISER PINS
# A riser crosses each row between its lowest and highest channel at the free right end.
proc pin_channels {} {
    global placed row_count
    set channels [dict create]
    for {set r 0} {$r < $row_count} {incr r} {
        foreach pin [lindex $placed $r 3] { dict lappend channels [lindex $pin 0] [expr {$r + 1}] }
        foreach pin [lindex $placed $r 4] { dict lappend channels [lindex $pin 0] $r }
    }
    return $channels
}
set channels [pin_channels]
foreach net $risers {
    set low [tcl::mathfunc::min {*}[dict get $channels $net]]
    set high [tcl::mathfunc::max {*}[dict get $channels $net]]
    for {set r $low} {$r < $high} {incr r} {
        set x [lindex $placed $r 7]
        if {$x + 130 > $width - 150} { error "no room for riser $net in row $r" }
        lset placed $r 3 [concat [lindex $placed $r 3] [list [list $net $x 200]]]
        lset placed $r 4 [concat [lindex $placed $r 4] [list [list $net $x 200]]]
        lset placed $r 7 [expr {$x + 400}]
    }
}

# CHANNEL CONTENTS
# Channel c lies under row c: it takes the gates of row c-1 from below and the sources and
# drains of row c from above.
proc span {xs margin} {
    return [list [expr {[tcl::mathfunc::min {*}$xs] - $margin}] [expr {[tcl::mathfunc::max {*}$xs] + $margin}]]
}
for {set c 0} {$c <= $row_count} {incr c} {
    set gates [dict create]
    set sds [dict create]
    if {$c > 0} { foreach pin [lindex $placed [expr {$c - 1}] 3] { dict lappend gates [lindex $pin 0] [lindex $pin 1] } }
    if {$c < $row_count} { foreach pin [lindex $placed $c 4] { dict lappend sds [lindex $pin 0] [lindex $pin 1] } }
    set channel_gates($c) $gates
    set channel_sds($c) $sds
    foreach net [lsort -unique [concat [dict keys $gates] [dict keys $sds]]] { lappend net_channels($net) $c }
}

# TRUNK CHECK
for {set k 0} {$k < 4} {incr k} {
    foreach {net offset} [list BL$k 0.6 BLB$k 2.4] {
        set position [expr {int(round(([nm [expr {$k * $column_pitch + $offset}]] - $trunk_first) / double($trunk_pitch)))}]
        lappend trunks $net [expr {min($position, $trunk_count - 1)}] metal3
    }
}
set used {}
foreach {net position layer} $trunks {
    set trunk_x($net) [expr {$trunk_first + $position * $trunk_pitch}]
    set trunk_layer($net) $layer
    set low [lindex $net_channels($net) 0]
    set high [expr {[string match BL* $net] ? $row_count + 1 : [lindex $net_channels($net) end]}]
    foreach other $used {
        lassign $other other_net other_position other_layer other_low other_high
        if {$other_position != $position} continue
        if {$other_layer eq $layer && $low <= $other_high && $other_low <= $high} {
            error "trunks of $net and $other_net overlap at position $position"
        }
        # a met4 trunk lands on a met3 pad in each of its channels
        if {$other_layer ne $layer} {
            set over [expr {$layer eq "metal3" ? $other_net : $net}]
            set under [expr {$layer eq "metal3" ? $net : $other_net}]
            set under_low [expr {$layer eq "metal3" ? $low : $other_low}]
            set under_high [expr {$layer eq "metal3" ? $high : $other_high}]
            foreach c $net_channels($over) {
                if {$c >= $under_low && $c <= $under_high} { error "via of $over lands on the trunk of $under in channel $c" }
            }
        }
    }
    lappend used [list $net $position $layer $low $high]
}
foreach net [array names net_channels] {
    if {[llength $net_channels($net)] > 1 && $net ni $risers && ![info exists trunk_x($net)]} {
        error "$net joins channels $net_channels($net) but has no trunk"
    }
}

# TRACK CHECK
foreach {c order} $tracks {
    set channel_tracks($c) [llength $order]
    set spans {}
    for {set t 0} {$t < [llength $order]} {incr t} {
        foreach key [lindex $order $t] {
            lassign [split $key /] net part
            set xs {}
            if {$part ne "above" && [dict exists $channel_gates($c) $net]} {
                set gate_track($c,$net) $t
                lappend xs {*}[dict get $channel_gates($c) $net]
            }
            if {$part ne "below" && [dict exists $channel_sds($c) $net]} {
                set sd_track($c,$net) $t
                lappend xs {*}[dict get $channel_sds($c) $net]
            }
            if {![llength $xs]} continue
            if {$part ne "" && ![info exists trunk_x($net)]} { error "$net is split in channel $c and has no trunk" }
            if {[info exists trunk_x($net)]} { lappend xs $trunk_x($net); set margin 190 } else { set margin 160 }
            lassign [span $xs $margin] lo hi
            foreach other $spans {
                lassign $other other_key other_t other_lo other_hi
                if {$other_t == $t && $lo < $other_hi + 200 && $other_lo < $hi + 200} {
                    error "$key and $other_key overlap on track $t of channel $c"
                }
            }
            lappend spans [list $key $t $lo $hi]
        }
    }
    dict for {net xs} $channel_gates($c) {
        if {![info exists gate_track($c,$net)]} { error "gates of $net have no track in channel $c" }
    }
    dict for {net xs} $channel_sds($c) {
        if {![info exists sd_track($c,$net)]} { error "sources and drains of $net have no track in channel $c" }
        dict for {low_net low_xs} $channel_gates($c) {
            if {$low_net eq $net || $gate_track($c,$low_net) < $sd_track($c,$net)} continue
            foreach xa $low_xs { foreach xb $xs {
                if {abs($xa - $xb) < 400} { error "gate strap of $low_net crosses $net in channel $c" }
            } }
        }
    }
}
for {set c 0} {$c <= $row_count} {incr c} {
    if {![info exists channel_tracks($c)]} { error "channel $c has no track list" }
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
                rect metal3 [expr {$trunk_x($net) - 170}] [expr {$ty - 360}] [expr {$trunk_x($net) + 170}] [expr {$ty + 360}]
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
