# CELL PITCH
# A 6T cell drawn with logic rules sets the column pitch. Across the thin cell lie two pull-down
# diffusions 0.42 um wide, two contacted pull-up diffusions 0.25 um wide and 0.27 um apart, an
# ndiff-to-nwell space of 0.34 um and an nwell enclosure of 0.18 um on each side, and half a
# diffusion space of 0.27 um at each edge: 2.92 um, rounded up to 3.0 um for the four met2
# tracks (BL, BLB, VDD, VSS) of the column. The slice spans four columns.
set column_pitch 3.0

# CELL
# The slice is drawn as two cells: the column cell at the pitch of its four columns under the array,
# and the sense cell at twice that width, two of them side by side under the four column cells and
# two such tiers. LAYOUT_CELL names the cell to draw.
set layout_cell $::env(LAYOUT_CELL)
set cell_columns [dict create lean_column_col 4 lean_column_slice 8]
if {![dict exists $cell_columns $layout_cell]} { error "this script draws no cell $layout_cell" }
set slice_width [expr {[dict get $cell_columns $layout_cell] * $column_pitch}]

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
set diff_res_l 5.5;      set cal_res_l 15

# OFFSET TRIM SIZES
set trim_bits 4
set trim_unit_w 0.42;   set trim_unit_l 8.0 ;# current-source units, drawn upright
set trim_switch_w 0.42

# LATCH SIZES
set input_w 1.0;        set input_units 8   ;# a side
set tail_w 3.6;         set tail_fingers 5
set tail_gate_n_w 2.0;  set tail_gate_p_w 1.0
set tail_latch_w 2.0
set latch_p_w 0.42;     set latch_n_w 1.5
set reset_w 0.42
set sae_p_w 2.0;        set sae_n_w 2.0

# PORTS
# Names and order come from the subcircuit line of the cell's netlist.
set netlist [open [file join [file dirname [info script]] .. spice $layout_cell.sp]]
set header ""
set reading 0
while {[gets $netlist line] >= 0} {
    if {[string match ".subckt $layout_cell *" $line]} { set reading 1 } elseif {$reading && ![string match "+*" $line]} break
    if {$reading} { append header " " [string trimleft $line "+"] }
}
close $netlist
set ports [lrange $header 2 end]

# DEVICE LIST HELPERS
# A device is {name model w l d g s}: model n, nlvt or p, or r for a res_high_po (d at the bottom
# head, g at the top). Rows of kind p and n hold horizontal devices, r upright resistors, h the two
# halves of the difference resistor drawn lengthwise, u the upright trim units with their gates
# joined by poly, and cp over cn the complementary pairs of the latch logic. Rows are listed from
# the top of the slice down.
set rows {}
proc row {kind devices {tap 1}} {
    global rows group
    lappend rows [list $kind [expr {$tap && $kind ni {r h}}] $devices $group]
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

# BITLINE PRECHARGE AND EQUALIZE
set group precharge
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
set group mux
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

# WRITE DRIVER AND CAL SWITCH
# cal_res sits in the row under its CAL switches.
set group write
row n [concat \
    [list [fet write_io_en n 2.0 0.15 io WR_EN write_io] [fet write_io_data n 2.0 0.15 write_io di_n VSS] \
        [fet write_iob_data n 2.0 0.15 write_iob DI VSS] [fet write_iob_en n 2.0 0.15 iob WR_EN write_iob] \
        [fet data_inv_n n 0.42 0.15 di_n DI VSS] [fet cal_inv_n n 0.42 0.15 cal_n CAL VSS] \
        [fet cal_n_io n 0.42 0.15 io CAL cal_io] [fet cal_n_iob n 0.42 0.15 iob CAL cal_iob]]]
row p [list [fet data_inv_p p 0.84 0.15 di_n DI VDDG] [fet cal_inv_p p 0.84 0.15 cal_n CAL VDDG] \
    [fet cal_p_io p 2.0 0.15 io cal_n cal_io] [fet cal_p_iob p 2.0 0.15 iob cal_n cal_iob]]
set group cal_res
row r [list [fet cal_res r 0.35 $cal_res_l cal_io cal_iob VSS]]

# CSA ENABLE AND LOAD CODE
set group gates
set devices [list [fet csa_inv_p p 0.84 0.15 csa_en_n CSA_EN VDDG]]
for {set b 0} {$b < 3} {incr b} {
    lappend devices [fet load_gate${b}_p_a p 0.84 0.15 load_n$b CSA_EN VDDG] \
        [fet load_gate${b}_p_b p 0.84 0.15 load_n$b LOAD_TRIM$b VDDG]
}
row p $devices
set devices [list [fet csa_inv_n n 0.42 0.15 csa_en_n CSA_EN VSS]]
for {set b 0} {$b < 3} {incr b} {
    lappend devices [fet load_gate${b}_n_a n 0.84 0.15 load_n$b CSA_EN load_gate${b}_s1] \
        [fet load_gate${b}_n_b n 0.84 0.15 load_gate${b}_s1 LOAD_TRIM$b VSS]
}
row n $devices

# CSA LOADS
# Each code finger of io sits beside its iob twin. The row runs from the widest bit, so only its
# gates lie under the load-code gates.
set group loads
set devices [list [fet load_io p $base_load_w 0.15 io csa_en_n VDDG] [fet load_iob p $base_load_w 0.15 iob csa_en_n VDDG]]
foreach {b i} {0 0 1 0 1 1} {
    lappend devices [fet load_io_${b}_$i p $load_unit_w 0.15 io load_n$b VDDG] \
        [fet load_iob_${b}_$i p $load_unit_w 0.15 iob load_n$b VDDG]
}
for {set i 0} {$i < 4} {incr i} {
    lappend devices [fet load_io_2_$i p $load_unit_w 0.15 io load_n2 VDDG] \
        [fet load_iob_2_$i p $load_unit_w 0.15 iob load_n2 VDDG]
}
row p [lreverse $devices]

# LONG VBN DEVICES
# The CSA sources, their cancelling devices and the trim units carry VBN on the IO side, where the
# wire of their switched drains costs little, away from so and sob.
proc centroid {a b count} {
    set out {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} { lappend out [lindex $a $i] [lindex $b $i] } else { lappend out [lindex $b $i] [lindex $a $i] }
    }
    return $out
}
proc pair_devices {model w l a b count} {
    return [concat [list [dummy [lindex $a 0 0]_dummy_left $model $w $l]] [centroid $a $b $count] \
        [list [dummy [lindex $a 0 0]_dummy_right $model $w $l]]]
}
set group sources
row n [concat [centroid [fingers cancel_so n $cancel_w $cancel_l csa_en_n VBN csa_en_n $cancel_fingers] \
    [fingers cancel_sob n $cancel_w $cancel_l csa_en_n VBN csa_en_n $cancel_fingers] $cancel_fingers] \
    [pair_devices n $source_w $source_l [fingers source_so n $source_w $source_l src_d_so VBN VSS $source_fingers] \
    [fingers source_sob n $source_w $source_l src_d_sob VBN VSS $source_fingers] $source_fingers]]

# OFFSET TRIM DRIVERS
# The drivers sit on the IO side of the units: their outputs move when the hold ends during a read,
# so they stay out of the sense core and reach the steering switches past the two unit rows.
set group drivers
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
row p [concat $upper $lower]
row n [concat $ndevices [list [fet trim_wait_n n 0.42 1.5 trim_wait CSA_EN VSS] [fet trim_go_n n 0.42 0.15 trim_go trim_wait VSS]]]

# OFFSET TRIM UNITS
# One row of eighteen biased units, drawn upright with their gates joined by poly between them, so
# the pitch is a diffusion space. The last unit carries the gate contact, and a dummy off to ground
# ends the row at each side. The second half mirrors the first (ruler order 3 2 3 1 3 2 3 0, then
# the CAL unit opposite its dummy and bit 0 opposite the fixed unit), so every bit shares one
# centroid. The drains are strapped in the channel under the row, and the drain switches follow in
# the next row.
proc trim_unit {name drain gate} {
    global trim_unit_w trim_unit_l
    return [fet $name nlvt $trim_unit_w $trim_unit_l $drain $gate VSS]
}
set group units
set next [lrepeat $trim_bits 0]
proc unit_of {key} {
    global next trim_bits
    switch $key {
        F { return [trim_unit trim_fixed trim_df VBN] }
        H { return [trim_unit trim_half trim_dh VBN] }
        D { return [trim_unit trim_half_dummy trim_dhd VBN] }
    }
    set k [lindex $next $key]
    lset next $key [expr {$k + 1}]
    return [trim_unit trim_src${key}_$k trim_d$key VBN]
}
set first {3 2 3 1 3 2 3 0 H}
set second {}
foreach key [lreverse $first] { lappend second [dict get {H D 0 F 3 3 2 2 1 1} $key] }
set units {}
foreach key [concat $first $second] { lappend units [unit_of $key] }
row u [concat [list [dummy trim_row_left n $trim_unit_w $trim_unit_l]] $units \
    [list [trim_unit trim_fixed_dummy trim_dfd VSS]]]
set group enables
set devices {}
for {set b 0} {$b < $trim_bits} {incr b} {
    lappend devices [fet trim_en$b n $trim_switch_w 0.15 trim_e$b CSA_EN trim_d$b]
}
lappend devices [fet trim_en_half n $trim_switch_w 0.15 trim_eh CSA_EN trim_dh] [fet trim_en_half_dummy n $trim_switch_w 0.15 trim_ehd CSA_EN trim_dhd]
row n $devices

# SENSE CORE
# Every device on so and sob sits in the next four rows, down to the latch inputs, each so device
# beside its sob twin: the steering switches between the source switches and NMOS diodes with the
# fixed unit's switch, the difference resistor folded in two, the cross pair beside the PMOS loads,
# and the latch input units.
set group steering
set devices {}
for {set b 0} {$b < $trim_bits} {incr b} {
    lappend devices [fet trim_sw_sob$b n $trim_switch_w 0.15 sob trim_p$b trim_e$b] \
        [fet trim_sw_so$b n $trim_switch_w 0.15 so trim_n$b trim_e$b]
}
lappend devices [fet trim_sw_half n $trim_switch_w 0.15 so CAL trim_eh] [fet trim_sw_half_dummy n $trim_switch_w 0.15 sob VSS trim_ehd]
row n [concat [list [fet diode_so n $diode_w $diode_l so so csa_return] [fet source_sw_so n $source_switch_w 0.15 so CSA_EN src_d_so] \
    [fet trim_en_fixed n $trim_switch_w 0.15 so CSA_EN trim_df]] $devices \
    [list [fet eq_so_n n $eq_so_w 0.15 so csa_en_n sob] [fet csa_return n $return_w 0.15 csa_return CSA_EN VSS] \
    [fet trim_en_fixed_dummy n $trim_switch_w 0.15 sob VSS trim_dfd] [fet source_sw_sob n $source_switch_w 0.15 sob CSA_EN src_d_sob] \
    [fet diode_sob n $diode_w $diode_l sob sob csa_return]]]
set group diff_res
row h [list [fet diff_res_so r 0.35 $diff_res_l so diff_mid VSS] [fet diff_res_sob r 0.35 $diff_res_l sob diff_mid VSS]]
set group pairs
row p [concat [pair_devices p $cross_w $cross_l [fingers cross_so p $cross_w $cross_l so sob io $cross_fingers] \
    [fingers cross_sob p $cross_w $cross_l sob so iob $cross_fingers] $cross_fingers] \
    [pair_devices p $up_w $up_l [fingers up_so p $up_w $up_l so so VDDG $up_fingers] \
    [fingers up_sob p $up_w $up_l sob sob VDDG $up_fingers] $up_fingers]]

# LATCH INPUTS
# The input units alternate in pairs (ABBA), with a dummy at each end. The two neutralisers, each
# the size of an input unit, sit side by side at the middle of the units, so they share the
# units' centroid and their pins fall inside the spans of the so, sob, x and y tracks.
set group inputs
set units [pair_devices p $input_w 0.15 [fingers in_x p $input_w 0.15 x so tail $input_units] \
    [fingers in_y p $input_w 0.15 y sob tail $input_units] $input_units]
set middle [expr {[llength $units] / 2}]
row p [concat [lrange $units 0 [expr {$middle - 1}]] \
    [list [fet neut_sob p $input_w 0.15 x sob x] [fet neut_so p $input_w 0.15 y so y]] [lrange $units $middle end] \
    [list [fet eq_so_p p $eq_so_w 0.15 so CSA_EN sob] [fet return_up p $return_up_w 0.15 csa_return CSA_EN VDDG]]]

# COMPLEMENTARY PAIRS
# The latch's logic is drawn as PMOS over NMOS with one gate: each column holds a PMOS that carries
# the gate contact and an NMOS under it, and a poly strap crosses the channel between the two rows
# from one gate to the other. The PMOS sources and drains strap down and the NMOS ones up into that
# channel, so an output joins its two devices there and needs no trunk. A device alone in its
# column keeps its own gate contact.
proc pair_rows {columns} {
    set x 900
    set prow {}
    set nrow {}
    foreach column $columns {
        lassign $column p n
        if {[llength $p] && [llength $n] && [lindex $p 5] ne [lindex $n 5]} {
            error "[lindex $p 0] and [lindex $n 0] share a column but not a gate"
        }
        set l 0
        set short 1e9
        foreach device [list $p $n] {
            if {[llength $device]} {
                set l [expr {max($l, [lindex $device 3])}]
                set short [expr {min($short, [lindex $device 3])}]
            }
        }
        if {[llength $p]} { lappend prow [concat $p $x 0 0] }
        if {[llength $n]} { lappend nrow [concat $n $x [expr {[llength $p] > 0}] $short] }
        set x [expr {$x + int(round($l * 1000)) + 850}]
    }
    row cp $prow
    row cn $nrow
}
proc pair {p n} { return [list $p $n] }

# LATCH
set group latch
set done_inv_p [fet done_inv_p p 1.68 0.15 done_n DONE VDDG]
set done_inv_n [fet done_inv_n n 0.84 0.15 done_n DONE VSS]
set columns {}
foreach device [fingers tail p $tail_w 0.15 tail tail_n VDDG $tail_fingers] { lappend columns [pair $device {}] }
lappend columns [pair [fet sae_p p $sae_p_w 0.15 sae_n SAE VDDG] [fet sae_n n $sae_n_w 0.15 sae_n SAE VSS]] \
    [pair [fet latch_px p $latch_p_w 0.15 x y tail_l] [fet latch_nx n $latch_n_w 0.15 x y VSS]] \
    [pair [fet latch_py p $latch_p_w 0.15 y x tail_l] [fet latch_ny n $latch_n_w 0.15 y x VSS]] \
    [pair {} [fet reset_x n $reset_w 0.15 x sae_n VSS]] [pair {} [fet reset_y n $reset_w 0.15 y sae_n VSS]] \
    [pair [fet tail_gate_pa p $tail_gate_p_w 0.15 tail_n SAE VDDG] [fet tail_gate_a n $tail_gate_n_w 0.15 tail_n SAE tail_s]] \
    [pair [fet tail_gate_pb p $tail_gate_p_w 0.15 tail_n done_n VDDG] [fet tail_gate_b n $tail_gate_n_w 0.15 tail_s done_n VSS]] \
    [pair $done_inv_p $done_inv_n] \
    [pair [fet tail_latch p $tail_latch_w 0.15 tail_k sae_n VDDG] {}] [pair [fet tail_keep p $tail_latch_w 0.15 tail_l done_n tail_k] {}]
pair_rows $columns

# DECISION DETECT, OUTPUT HOLD LATCH AND DONE
set group logic
set columns {}
foreach side {x y} {
    lappend columns [pair [fet high_p_$side p 2.0 0.15 high_n_$side $side VDDG] [fet high_n_$side n 2.0 0.15 high_n_$side $side VSS]] \
        [pair [fet low_p_$side p 0.84 0.15 low_$side $side VDDG] [fet low_n_$side n 2.0 0.15 low_$side $side VSS]] \
        [pair [fet high_inv_p_$side p 1.68 0.15 high_$side high_n_$side VDDG] [fet high_inv_n_$side n 0.84 0.15 high_$side high_n_$side VSS]]
}
lappend columns [pair [fet pdi_p p 0.42 0.22 pdi_n PDI VDD] [fet pdi_n n 0.42 0.15 pdi_n PDI VSS]]
foreach {stack high low} {set y x reset x y} {
    lappend columns [pair [fet ${stack}_p_high_$high p 0.42 0.15 ${stack}_n high_$high VDD] \
            [fet ${stack}_n_high_$high n 2.52 0.15 ${stack}_n high_$high ${stack}_s1]] \
        [pair [fet ${stack}_p_low_$low p 0.42 0.15 ${stack}_n low_$low VDD] \
            [fet ${stack}_n_low_$low n 2.52 0.15 ${stack}_s1 low_$low ${stack}_s2]] \
        [pair [fet ${stack}_p_pdi_n p 0.42 0.15 ${stack}_n pdi_n VDD] [fet ${stack}_n_pdi n 2.52 0.15 ${stack}_s2 pdi_n VSS]]
}
lappend columns [pair [fet done_p_a p 2.0 0.15 DONE set_n VDDG] [fet done_n_a n 2.0 0.15 DONE set_n done_s1]] \
    [pair [fet done_p_b p 2.0 0.15 DONE reset_n VDDG] [fet done_n_b n 2.0 0.15 done_s1 reset_n VSS]] \
    [pair [fet hold_p_set p 3.0 0.22 hold set_n VDD] [fet hold_n_set n 2.52 0.15 hold set_n hold_s]] \
    [pair [fet hold_p_fb p 0.42 0.22 hold hold_n VDD] [fet hold_n_fb n 2.52 0.15 hold_s hold_n VSS]] \
    [pair [fet hold_p_reset p 3.0 0.22 hold_n reset_n VDD] [fet hold_n_reset n 2.52 0.15 hold_n reset_n hold_ns]] \
    [pair [fet hold_p_fbn p 0.42 0.22 hold_n hold VDD] [fet hold_n_fbn n 2.52 0.15 hold_ns hold VSS]] \
    [pair [fet q_p p 4.0 0.22 Q hold_n VDD] [fet q_n n 2.0 0.15 Q hold_n VSS]]
pair_rows $columns

# FLOORPLAN
# The groups of each cell from the array down, as the architecture's Slice floorplan orders them.
set floorplans [dict create lean_column_col {precharge mux write cal_res} \
    lean_column_slice {gates loads sources drivers units enables steering diff_res pairs inputs latch logic}]
foreach spec $rows {
    if {[lindex $spec 3] ni [concat {*}[dict values $floorplans]]} { error "row of [lindex $spec 2 0 0] belongs to no cell" }
}
set ordered {}
foreach name [dict get $floorplans $layout_cell] {
    foreach spec $rows { if {[lindex $spec 3] eq $name} { lappend ordered $spec } }
}
set rows $ordered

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

# A tap reaches 15 um of diffusion, so the rows of the wider cell end in a second tap.
set end_tap [expr {$width > 15000}]
set tap_edges [expr {$end_tap ? [list 0 [expr {$width - 820}]] : 0}]
set row_end [expr {$width - ($end_tap ? 820 : 0)}]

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
    set bottom [expr {$kind in {p cp} ? -310 : ($kind eq "r" ? -200 : ($kind eq "cn" ? -460 : -130))}]
    set top 0
    set devs {}
    set paints {}
    if {$tap} {
        foreach x0 $tap_edges {
            set rail [list [expr {$kind in {p cp} ? "VDD" : "VSS"}] [expr {$x0 + 410}] 150]
            if {$kind eq "cn"} { lappend gate_pins $rail } else { lappend sd_pins $rail }
        }
    }
    if {$kind eq "h"} {
        # Two resistors drawn lengthwise, one over the other: the upper one's outer head (so) straps
        # down past the lower one, which sits 0.6 um to the right, and a met1 strap joins the two
        # inner heads (diff_mid) inside the row.
        lassign $devices upper lower
        # The heads sit at the middle of the cell, under the so and sob trunks.
        set l [nm [lindex $upper 3]]
        set xa [expr {$width / 2 - 880}]
        set xb [expr {$xa + 600}]
        if {$xb + $l + 4360 > $row_end} { error "resistor [lindex $upper 0] is longer than the slice" }
        lappend devs [list [lindex $lower 0] r 350 $l $xb 460] [list [lindex $upper 0] r 350 $l $xa 2630]
        lappend sd_pins [list [lindex $upper 4] [expr {$xa + 160}] 2930] [list [lindex $lower 4] [expr {$xb + 160}] 760]
        lappend paints [list metal1 [expr {$xb + $l + 2025}] 510 [expr {$xb + $l + 2285}] 2930]
        set bottom 0
        set top 3440
        set x [expr {$xb + $l + 4360}]
        set devices {}
    }
    if {$kind eq "u"} {
        # Units on VBN lie one diffusion space apart, 0.69 um, and poly fills the space between
        # their gates; the last of them carries the gate contact on its right. The dummies at the
        # ends have their own gate contact on the right and sit 1.2 um from their neighbour.
        set biased [lsearch -all -index 5 $devices VBN]
        set last [lindex $biased end]
        set joined 0
        for {set i 0} {$i < [llength $devices]} {incr i} {
            lassign [lindex $devices $i] name model w l d g s
            set w [nm $w]
            set l [nm $l]
            if {$i > 0} { incr x [expr {$joined ? 690 : 1200}] }
            set joined [expr {$i in $biased && $i != $last}]
            if {$joined} {
                set shorter [expr {min($l, [nm [lindex $devices [expr {$i + 1}] 3]])}]
                lappend paints [list poly [expr {$x + 130 + $w}] 290 [expr {$x + 820}] [expr {$shorter + 290}]]
            }
            lappend sd_pins [list $d [expr {$x + 130 + $w / 2}] 150]
            lappend gate_pins [list $s [expr {$x + 130 + $w / 2}] [expr {$l + 400}]]
            if {!$joined} { lappend gate_pins [list $g [expr {$x + $w + 405}] [expr {max(400, $l)}]] }
            set top [expr {max($top, $l + 705)}]
            lappend devs [list $name $model $w $l $x [expr {!$joined}]]
            if {$i == [lindex $biased 0]} { set group_left $x }
            if {$i == $last} { set group_right $x }
        }
        if {$x + 1010 > $row_end - 100} { error "row of [lindex $devices 0 0] is wider than the slice" }
        lappend paints [list nsdm [expr {$group_left + 5}] -125 [expr {$group_right + 675}] [expr {$l + 705}]] \
            [list lvtn [expr {$group_left - 50}] 110 [expr {$group_right + 730}] [expr {$l + 470}]]
        set x [expr {$x + 1320}]
        set devices {}
    }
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
        if {$kind in {cp cn}} { set x [lindex $device 7] }
        if {$x + $l + 580 > $row_end - 180} { error "row of $name is wider than the slice" }
        set pins [list [list $d [expr {$x + 145}] 150] [list $s [expr {$x + $l + 435}] 150]]
        set contact top
        if {$kind eq "cn"} {
            # sources and drains strap up to meet the PMOS row; a lone NMOS has its gate contact below
            lappend gate_pins {*}$pins
            if {[lindex $device 8]} {
                set contact none
                lappend paints [list polybar [expr {$x + 290}] $w [expr {$x + 290 + [nm [lindex $device 9]]}] -50]
            } else {
                set contact bottom
                lappend sd_pins [list $g [expr {$x + ($l + 580) / 2}] -200]
            }
        } else {
            lappend sd_pins {*}$pins
            lappend gate_pins [list $g [expr {$x + ($l + 580) / 2}] [expr {$w + 200}]]
        }
        set top [expr {max($top, $w + ($model eq "p" ? 500 : 460))}]
        lappend devs [list $name $model $w $l $x $contact]
        incr x [expr {$l + 850}]
    }
    lappend placed [list $kind $tap $devs $gate_pins $sd_pins $bottom $top $x $paints [lindex $spec 3]]
}
set row_count [llength $placed]

# RISERS
# The riser order, trunk positions and track orders below were taken from a greedy channel
# assignment with doglegs, run once outside this project on this placement; it is not part of
# the project. Nets that join only neighbouring channels climb on met1 past the right end of the
# rows between them, in this order from the left, so the trunks are left to the long nets.

# TRUNKS
# {net position layer}, or {net position layer low high} for a segment from channel low to
# channel high; the grid starts 0.4 um from the left edge and steps 0.64 um. Bitline trunks lie
# under their own columns. so and sob, x and y, and io and iob sit at mirrored positions about the
# middle of the cell.

# TRACKS
# Met2 tracks of each channel from the bottom up. Channel c lies under row c, counted from the
# bottom as the build log prints them. A braced group shares one track side by side.
# A strap from below that lies within 0.4 um of a strap from above must end on a lower track.
# Where that order would loop, a net is split: net/below takes the gates of the row under the
# channel, net/above the sources and drains of the row over it, and its trunk joins the two.

# TABLES OF THE COLUMN CELL
set table(lean_column_col,risers) {
    CAL DI PRE_N VSS cal_iob cal_n
}
set table(lean_column_col,trunks) {
    {VDD 1 metal4}
    {io 2 metal4}
    {di_n 4 metal3}
    {cal_io 6 metal3}
    {VDDG 7 metal4}
    {iob 15 metal4}
}
set table(lean_column_col,tracks) {
    0  {cal_io}
    1  {{VDD io iob} cal_iob di_n VDDG cal_n cal_io}
    2  {DI io CAL {write_io cal_n} VSS write_iob iob cal_io cal_iob di_n}
    3  {VSS {WR_EN CAL} {BL0 di_n BLB1 BL3} {BLB0 DI} io iob {BL1 BL2 BLB3} BLB2}
    4  {{VDD SEL1 SEL2 SEL3} {SEL0 BL1 BL2 BLB3} {BL0 BLB0 BLB1 BL3} io iob BLB2}
    5  {{VDD SEL_N1 SEL_N2 SEL_N3} {SEL_N0 BL2} {BL0 io} {BLB0 BLB2} {BL1 BLB3} {BLB1 iob} BL3 VDDG}
    6  {{VDD BLB3} PRE_N {BL0 BLB0 BL1 BL2} VDDG {BLB1 BL3} BLB2}
    7  {PRE_N}
}

# TABLES OF THE SENSE CELL
set table(lean_column_slice,risers) {

}
set table(lean_column_slice,trunks) {
    {trim_df 0 metal3}
    {OFFSET_TRIM1 0 metal3}
    {trim_d0 1 metal3}
    {VSS 1 metal3 10 12}
    {high_n_x 2 metal3}
    {trim_e0 2 metal3}
    {VBN 2 metal3}
    {trim_e2 3 metal3}
    {VSS 3 metal3 10 12}
    {trim_dh 4 metal3}
    {OFFSET_TRIM0 4 metal3}
    {LOAD_TRIM0 4 metal3}
    {low_x 5 metal3}
    {OFFSET_TRIM2 5 metal3}
    {LOAD_TRIM1 5 metal3}
    {high_x 6 metal3}
    {load_n2 6 metal3}
    {trim_n0 6 metal4}
    {high_n_y 7 metal3}
    {CSA_EN 7 metal4}
    {sae_n 8 metal3}
    {csa_en_n 8 metal4}
    {high_y 9 metal3}
    {tail_n 9 metal3}
    {trim_p0 9 metal3}
    {load_n0 9 metal3}
    {LOAD_TRIM2 10 metal3}
    {VSS 10 metal4}
    {trim_e1 11 metal3}
    {VDDG 11 metal4}
    {low_y 12 metal3}
    {tail 12 metal3}
    {load_n1 12 metal3}
    {VSS 12 metal4 7 12}
    {pdi_n 13 metal3}
    {trim_dhd 13 metal3}
    {OFFSET_TRIM3 13 metal3}
    {io 13 metal4}
    {trim_e3 14 metal3}
    {x 15 metal3}
    {trim_d3 15 metal3}
    {src_d_so 15 metal4}
    {VSS 16 metal3 1 8}
    {set_n 17 metal3}
    {so 17 metal3}
    {trim_go 17 metal3}
    {VSS 18 metal3 1 8}
    {reset_n 19 metal3}
    {sob 19 metal3}
    {trim_wait 19 metal3}
    {VSS 20 metal3 1 8}
    {y 21 metal3}
    {trim_ehd 21 metal3}
    {trim_d1 22 metal3}
    {src_d_sob 22 metal4}
    {DONE 23 metal3}
    {trim_eh 23 metal3}
    {iob 23 metal4}
    {done_n 24 metal3}
    {VSS 24 metal4 7 12}
    {trim_dfd 25 metal3}
    {VDD 25 metal4}
    {hold 26 metal3}
    {csa_return 26 metal3}
    {trim_n3 27 metal4}
    {trim_p1 28 metal3}
    {hold_n 29 metal3}
    {trim_p2 29 metal3}
    {trim_n2 30 metal4}
    {trim_d2 32 metal3}
    {trim_n1 34 metal4}
    {trim_p3 35 metal3}
}
set table(lean_column_slice,tracks) {
    0  {}
    1  {VSS {high_n_x high_x low_y set_s2 reset_s1 done_s1 hold_s hold_ns Q} {VDDG hold_n} {low_x high_y pdi_n reset_s2 DONE hold} {high_n_y set_s1 reset_n} VDD set_n}
    2  {{x set_n hold} {high_n_x high_x reset_n} {low_x hold_n} y {high_n_y PDI low_y} high_y pdi_n sae_n}
    3  {VSS VDD {tail tail_s done_n} VDDG {sae_n x tail_k} tail_n tail_l y}
    4  {{tail_n VDDG} VDD {sae_n csa_return} {SAE done_n} so sob DONE x y tail}
    5  {VDD/below so/below sob CSA_EN VDD/above so/above io iob VDDG}
    6  {VDD sob so}
    7  {{trim_df trim_e1 trim_e3 trim_eh trim_dfd} VSS so {trim_e0 trim_ehd} {trim_e2 src_d_sob} csa_return src_d_so sob}
    8  {VSS {trim_e0 trim_d1} {so trim_n3} {trim_d0 CSA_EN} {trim_e1 trim_n1} {trim_e2 trim_e3 trim_n2} trim_d2 {trim_n0 trim_p1} {trim_d3 trim_p3} {trim_p0 trim_p2} {trim_dh trim_dhd sob} trim_eh csa_en_n trim_ehd CAL}
    9  {{trim_df trim_dfd} {trim_d0 trim_dhd} CSA_EN VSS trim_d3 trim_dh trim_d2 trim_d1}
    10 {VSS {trim_foot trim_wait} VBN {trim_n0 trim_p1} {trim_p0 trim_p2} trim_n1 trim_n2 trim_n3 trim_p3 trim_go}
    11 {{OFFSET_TRIM1 CSA_EN trim_p1} VDD trim_go {OFFSET_TRIM0 OFFSET_TRIM2 OFFSET_TRIM3 trim_p2} {trim_n0 trim_p0 trim_p3} trim_n1 trim_n2 trim_n3 trim_wait VDDG}
    12 {{OFFSET_TRIM1 trim_n0 trim_n1} {OFFSET_TRIM0 OFFSET_TRIM2 OFFSET_TRIM3 src_d_so} trim_go VSS {csa_en_n trim_wait} {CSA_EN trim_n2} {src_d_sob trim_n3}}
    13 {VDD VBN io VSS iob VDDG}
    14 {load_n2 VSS csa_en_n load_n0 {load_gate0_s1 load_n1} {load_gate1_s1 load_gate2_s1}}
    15 {VDD CSA_EN {csa_en_n LOAD_TRIM2} {LOAD_TRIM0 load_n2} load_n0 LOAD_TRIM1 VDDG load_n1}
    16 {CSA_EN {LOAD_TRIM0 LOAD_TRIM2} LOAD_TRIM1}
}
lassign [list $table($layout_cell,risers) $table($layout_cell,trunks) $table($layout_cell,tracks)] risers trunks tracks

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
        if {$x + 130 > $row_end - 150} { error "no room for riser $net in row $r" }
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
# A trunk entry is {net position layer} for a trunk over all the net's channels, or {net position
# layer low high} for a segment between two of its channels; segments of one net meet on its met2
# track in a shared channel.
for {set k 0} {$k < 4 && [info exists net_channels(BL0)]} {incr k} {
    foreach {net offset} [list BL$k 0.6 BLB$k 2.4] {
        set position [expr {int(round(([nm [expr {$k * $column_pitch + $offset}]] - $trunk_first) / double($trunk_pitch)))}]
        lappend trunks [list $net [expr {min($position, $trunk_count - 1)}] metal3]
    }
}
set used {}
set segment_count 0
foreach entry $trunks {
    lassign $entry net position layer low high
    if {![info exists net_channels($net)]} { error "trunk of $net, which has no pins" }
    if {$low eq ""} {
        set low [lindex $net_channels($net) 0]
        set high [expr {[string match BL* $net] ? $row_count + 1 : [lindex $net_channels($net) end]}]
    }
    set pads {}
    foreach c $net_channels($net) { if {$c >= $low && $c <= $high} { lappend pads $c } }
    if {[lindex $pads 0] != $low || ([lindex $pads end] != $high && ![string match BL* $net])} {
        error "segment of $net at position $position does not end on its channels"
    }
    foreach other $used {
        lassign $other other_net other_position other_layer other_low other_high other_pads
        if {$other_position != $position} continue
        if {$other_layer eq $layer && $low <= $other_high && $other_low <= $high} {
            error "trunks of $net and $other_net overlap at position $position"
        }
        # a met4 trunk lands on a met3 pad in each of its channels
        if {$other_layer ne $layer} {
            set over [expr {$layer eq "metal3" ? $other_net : $net}]
            set over_pads [expr {$layer eq "metal3" ? $other_pads : $pads}]
            set under [expr {$layer eq "metal3" ? $net : $other_net}]
            set under_low [expr {$layer eq "metal3" ? $low : $other_low}]
            set under_high [expr {$layer eq "metal3" ? $high : $other_high}]
            foreach c $over_pads {
                if {$c >= $under_low && $c <= $under_high} { error "via of $over lands on the trunk of $under in channel $c" }
            }
        }
    }
    lappend used [list $net $position $layer $low $high $pads]
    set x [expr {$trunk_first + $position * $trunk_pitch}]
    lappend segments($net) [list $x $layer $low $high $segment_count]
    foreach c $pads { lappend trunk_points($net,$c) $x }
    incr segment_count
}
proc points {net c} {
    global trunk_points
    return [expr {[info exists trunk_points($net,$c)] ? $trunk_points($net,$c) : {}}]
}
foreach net [array names net_channels] {
    if {[llength $net_channels($net)] < 2 || $net in $risers} continue
    if {![info exists segments($net)]} { error "$net joins channels $net_channels($net) but has no trunk" }
    # every channel on a segment, and the segments joined through shared channels
    set joined [list [lindex $segments($net) 0 4]]
    set grew 1
    while {$grew} {
        set grew 0
        foreach segment $segments($net) {
            lassign $segment x layer low high id
            if {$id in $joined} continue
            foreach other $segments($net) {
                lassign $other ox ol olow ohigh oid
                if {$oid ni $joined} continue
                set shared 0
                foreach c $net_channels($net) { if {$c >= max($low, $olow) && $c <= min($high, $ohigh)} { set shared 1 } }
                if {$shared} { lappend joined $id; set grew 1; break }
            }
        }
    }
    if {[llength $joined] != [llength $segments($net)]} { error "the trunk segments of $net do not meet" }
    foreach c $net_channels($net) {
        if {![llength [points $net $c]]} { error "channel $c of $net lies on none of its trunk segments" }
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
            if {$part ne "" && ![llength [points $net $c]]} { error "$net is split in channel $c and has no trunk" }
            if {[llength [points $net $c]]} { lappend xs {*}[points $net $c]; set margin 190 } else { set margin 160 }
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
    puts [format "row %2d %s y %8.3f to %8.3f  channel below %8.3f with %2d tracks  %-10s %s" $r [lindex $placed $r 0] \
        [expr {$row_y($r) / 1000.0}] [expr {($row_y($r) + [lindex $placed $r 6]) / 1000.0}] \
        [expr {$channel_bottom($r) / 1000.0}] $channel_tracks($r) [lindex $placed $r 9] [lindex $placed $r 2 0 0]]
}
proc track_y {c t} {
    global channel_bottom track_pitch
    return [expr {$channel_bottom($c) + 320 + $t * $track_pitch}]
}

# DRAWING
drc off
load $layout_cell -silent
box 0 0 0 0

# devices and taps
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lindex $placed $r] kind tap devs
    set yd $row_y($r)
    foreach dev $devs {
        lassign $dev name model w l x
        set cell [dict get {n nfet_01v8 nlvt nfet_01v8_lvt p pfet_01v8 r res_high_po_0p35} $model]
        if {$model eq "r" && $kind eq "h"} {
            box [um $x] [um [expr {$yd + [lindex $dev 5]}]] [um $x] [um [expr {$yd + [lindex $dev 5]}]]
            magic::gencell sky130::sky130_fd_pr__$cell $name l [expr {$l / 1000.0}] guard 0
            select cell $name
            rotate 90
            select clear
        } elseif {$model eq "r"} {
            box [um $x] [um $yd] [um $x] [um $yd]
            magic::gencell sky130::sky130_fd_pr__$cell $name l [expr {$l / 1000.0}] guard 0
        } elseif {$kind eq "u"} {
            set contact [lindex $dev 5]
            box [um $x] [um $yd] [um $x] [um $yd]
            magic::gencell sky130::sky130_fd_pr__$cell $name w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf 1 guard 0 topc $contact botc 0
            select cell $name
            rotate 90
            select clear
        } else {
            set contact [expr {[llength $dev] > 5 ? [lindex $dev 5] : "top"}]
            set corner [expr {$model eq "p" ? [list [expr {$x - 180}] [expr {$yd - 310}]] : [list $x [expr {$yd - ($contact eq "bottom" ? 440 : 130)}]]}]
            box [um [lindex $corner 0]] [um [lindex $corner 1]] [um [lindex $corner 0]] [um [lindex $corner 1]]
            magic::gencell sky130::sky130_fd_pr__$cell $name w [expr {$w / 1000.0}] l [expr {$l / 1000.0}] nf 1 guard 0 \
                topc [expr {$contact eq "top"}] botc [expr {$contact eq "bottom"}]
        }
    }
    foreach paint [lindex $placed $r 8] {
        lassign $paint layer x0 y0 x1 y1
        if {$layer eq "polybar"} {
            # from the gate of this row's NMOS up to the gate of the PMOS in the row above
            rect poly $x0 [expr {$yd + $y0}] $x1 [expr {$row_y([expr {$r + 1}]) + $y1}]
        } else {
            rect $layer $x0 [expr {$yd + $y0}] $x1 [expr {$yd + $y1}]
        }
    }
    if {$tap} {
        set tap_layer [expr {$kind in {p cp} ? "nsd" : "psd"}]
        set contact_layer [expr {$kind in {p cp} ? "nsc" : "psc"}]
        foreach x0 $tap_edges {
            rect $tap_layer [expr {$x0 + 200}] $yd [expr {$x0 + 620}] [expr {$yd + 420}]
            rect $contact_layer [expr {$x0 + 325}] [expr {$yd + 125}] [expr {$x0 + 495}] [expr {$yd + 295}]
            rect locali [expr {$x0 + 285}] [expr {$yd + 45}] [expr {$x0 + 535}] [expr {$yd + 375}]
            rect mcon [expr {$x0 + 325}] [expr {$yd + 125}] [expr {$x0 + 495}] [expr {$yd + 295}]
            rect metal1 [expr {$x0 + 265}] [expr {$yd + 60}] [expr {$x0 + 555}] [expr {$yd + 360}]
        }
    }
    if {$kind in {p cp}} {
        set well_top [expr {$yd + [lindex $placed $r 6]}]
        if {$r + 1 < $row_count && [lindex $placed [expr {$r + 1}] 0] in {p cp}} {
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
        foreach x [points $net $c] {
            lappend xs $x
            rect via2 [expr {$x - 170}] [expr {$ty - 140}] [expr {$x + 170}] [expr {$ty + 140}]
            lappend trunk_ys($net,$x) $ty
        }
        foreach segment [expr {[info exists segments($net)] ? $segments($net) : {}}] {
            lassign $segment x layer low high
            if {$layer eq "metal4" && $c >= $low && $c <= $high} {
                rect metal3 [expr {$x - 170}] [expr {$ty - 360}] [expr {$x + 170}] [expr {$ty + 360}]
                rect via3 [expr {$x - 160}] [expr {$ty - 160}] [expr {$x + 160}] [expr {$ty + 160}]
            }
        }
        lassign [span $xs 160] lo hi
        if {[llength [points $net $c]]} { lassign [span [points $net $c] 190] tlo thi; set lo [expr {min($lo, $tlo)}]; set hi [expr {max($hi, $thi)}] }
        rect metal2 $lo [expr {$ty - 140}] $hi [expr {$ty + 140}]
        set track_at($net) [list $lo $ty]
    }
}
foreach net [array names segments] {
    foreach segment $segments($net) {
        lassign $segment x layer low high
        set ys $trunk_ys($net,$x)
        set low_y [tcl::mathfunc::min {*}$ys]
        set high_y [tcl::mathfunc::max {*}$ys]
        if {[string match BL* $net]} { set high_y [expr {$height - 190}] }
        rect $layer [expr {$x - 170}] [expr {$low_y - 190}] [expr {$x + 170}] [expr {$high_y + 190}]
        if {![info exists trunk_top($net)] || $high_y > [lindex $trunk_top($net) 1]} { set trunk_top($net) [list $x $high_y $layer] }
    }
}

# ports
set index 1
foreach net $ports {
    if {[info exists trunk_top($net)]} {
        lassign $trunk_top($net) x y layer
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
puts "$layout_cell: [expr {$width / 1000.0}] x [expr {$height / 1000.0}] um, $row_count rows"
save $layout_cell
writeall force
gds write $layout_cell.gds
quit -noprompt
