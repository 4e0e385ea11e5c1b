# ==============================================================================
#  generate.tcl   Writes the synthetic lookup tables of grid, peaks, corners
# ==============================================================================
# Run with tclsh from anywhere; the tables land beside this script.

set cases [file dirname [file normalize [info script]]]
set columns {vgs vds vsb id_w gm_id gm_gds ft gmb_gm cgg_w cgd_w cdb_w}
set corners {tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125 sf_m40 sf_27 sf_125 fs_m40 fs_27 fs_125}

proc write_table {path device length corner gates drains bodies body} {
    global columns
    file mkdir [file dirname $path]
    set lines [list [join $columns \t]]
    lappend lines "# device $device length $length width 5 corner $corner process [lindex [split $corner _] 0] temperature [string map {m -} [lindex [split $corner _] 1]] ngspice ngspice-45"
    foreach vsb $bodies {
        foreach vds $drains {
            set k 0
            foreach vgs $gates {
                set values [apply [list {vgs vds vsb k} $body] $vgs $vds $vsb $k]
                lappend lines [join [concat [list $vgs $vds $vsb] [lmap v $values {format %.6g $v}]] \t]
                incr k
            }
        }
    }
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
}

# grid: nonlinear smooth columns, two lengths
foreach {length scale} {0.15 1.0 0.18 0.8} {
    write_table $cases/grid/nfet_01v8/tt_27/L$length.tsv nfet_01v8 $length tt_27 {0 0.5 1.0} {0.5 1.0} {0 0.2} [string map [list SCALE $scale] {
        set id [expr {SCALE * 1e-6 * (1 + 40*$vgs*$vgs) * (1 + 0.1*$vds) * (1 - $vsb)}]
        set gm [expr {(28 - 20*$vgs*$vgs + 2*$vds - 5*$vsb) / SCALE}]
        list $id $gm [expr {20 + 30*$vds*$vds - 10*$vsb + $vgs}] [expr {SCALE * 1e9 * (1 + 5*$vgs*$vgs)}] \
            [expr {0.2 + 0.1*$vsb*$vsb + 0.01*$vgs}] [expr {SCALE * 1e-15 * (1 + $vgs)}] \
            [expr {SCALE * 3e-16 * (1 + $vds)}] [expr {SCALE * 5e-16 * (1 + $vsb + $vds*$vds)}]
    }]
}

# peaks: two local maxima (tt_27) and a curve that rises as VGS falls (ss_125)
set gates {0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1}
set two_peaks {20 24 22 18 16 17 15 12 10 8 6}
set two_current {2e-7 5e-7 1e-6 2e-6 5e-6 1e-5 2e-5 4e-5 7e-5 1e-4 1.4e-4}
set rising {25 24.5 24 23 21 18 14 10 8 6 5}
set rising_current {1e-9 5e-9 2e-8 8e-8 3e-7 1e-6 3e-6 8e-6 2e-5 4e-5 7e-5}
foreach {corner gm_list id_list} [list tt_27 $two_peaks $two_current ss_125 $rising $rising_current] {
    write_table $cases/peaks/pfet_01v8/$corner/L0.15.tsv pfet_01v8 0.15 $corner $gates {0.5 1.0} {0 0.2} [string map [list GM $gm_list ID $id_list] {
        set gm [lindex {GM} $k]
        set id [expr {[lindex {ID} $k] * (1 + 0.1*($vds - 0.5)) * (1 - 0.5*$vsb)}]
        list $id $gm [expr {30 + 10*$vds}] [expr {1e9 * (1 + 20*$vgs)}] 0.25 \
            [expr {1e-15 * (1 + $vgs)}] 3e-16 5e-16
    }]
}

# corners: gm/ID at VGS 0.5 ordered differently at three points
set index 0
foreach corner $corners {
    set first  [expr {15 + 0.1*$index}]
    set last   [expr {15 + 0.1*(14 - $index)}]
    set middle [expr {15 + 0.1*abs($index - 7) + 0.01*$index}]
    write_table $cases/corners/nfet_01v8/$corner/L0.15.tsv nfet_01v8 0.15 $corner {0 0.5 1.0} {0.5 1.0} {0 0.2} [string map [list FIRST $first LAST $last MIDDLE $middle] {
        set id [lindex {1e-6 1e-5 1e-4} $k]
        if {$k == 0} {
            set gm 25
        } elseif {$k == 2} {
            set gm 5
        } elseif {$vsb == 0} {
            set gm [expr {$vds == 0.5 ? FIRST : LAST}]
        } else {
            set gm [expr {$vds == 0.5 ? MIDDLE : FIRST}]
        }
        list $id $gm 30 1e9 0.25 1e-15 3e-16 5e-16
    }]
    incr index
}
