# ==============================================================================
#  ngspice.tcl   ngspice deck runner and worker pool
# ==============================================================================

namespace eval ::munvik::ngspice {
    variable program  ngspice
    variable deck     deck.cir
    variable log      deck.log

    # Wall-clock guard in seconds against a hung ngspice, and no limit on run
    # time. A run that passes it is killed and fails as hung, so raise it for
    # a deck that is meant to run longer.
    variable guard    1800

    # Start-up note that each init choice must leave in the log. The kit's
    # spinit sets ngbehavior=hsa, under which one device of width W and nf
    # fingers draws the current of nf devices of width W/nf.
    variable notes [dict create \
        kit   {Compatibility modes selected:[^\n]*\mhs\M} \
        none  {No compatibility mode selected}]

    # log lines that void a run
    variable failures {
        {^\s*(error|fatal)\y}
        {simulation interrupted}
        {no simulations run}
        {timestep too small}
        {unable to open}
        {undefined parameter}
        {too (few|many) parameters}
        {could not find a valid modelname}
        {no such command}
        {singular matrix}
        {unknown subckt}
        {iteration limit reached}
        {simulation\(s\) aborted}
        {^\s*\.?meas\S*\s.*\yfailed\y}
        {no such vector}
        {is not a valid}
        {is not available or has zero length}
    }

    # A printed value is a plain decimal number. Tcl's own test would also
    # take nan, inf and hexadecimal forms.
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}

    # Seeds of ngspice's random numbers, the range of its int
    variable seeds    {1 2147483647}

    variable run_keys {name folder text values files init seed}
    variable pools    0
}

# ------------------------------------------------------------------------------
#  Worker count
# ------------------------------------------------------------------------------

proc ::munvik::ngspice::jobs {} {
    global env
    if {[info exists env(MUNVIK_JOBS)]} {
        set count $env(MUNVIK_JOBS)
        if {![regexp {^[1-9][0-9]*$} $count]} {
            error "MUNVIK_JOBS is '$count', not a positive whole number"
        }
        return $count
    }
    if {[catch {exec nproc < /dev/null} count]
        || ![regexp {^[1-9][0-9]*$} $count]} {
        error "MUNVIK_JOBS is not set and nproc gives no worker count: $count"
    }
    return $count
}

# ------------------------------------------------------------------------------
#  Kit init file
# ------------------------------------------------------------------------------

proc ::munvik::ngspice::init_file {} {
    global env
    set tail [file join sky130A libs.tech ngspice spinit]
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's ngspice init file\
               \$PDK_ROOT/$tail cannot be found"
    }
    set path [file join $env(PDK_ROOT) $tail]
    if {![file isfile $path] || ![file readable $path]} {
        error "the kit's ngspice init file $path cannot be read"
    }
    return $path
}

# ------------------------------------------------------------------------------
#  Run descriptions
# ------------------------------------------------------------------------------

# Decks run side by side, so each must hold ngspice to one thread.
proc ::munvik::ngspice::single_thread {text} {
    set inside 0
    foreach line [split $text \n] {
        set line [string tolower [string trim $line]]
        if {[regexp {^\.control\M} $line]} {
            set inside 1
        } elseif {[regexp {^\.endc\M} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^set\s+num_threads\s*=\s*1$} $line]} {
            return 1
        }
    }
    return 0
}

proc ::munvik::ngspice::whole_seed {value} {
    variable seeds
    lassign $seeds lowest highest
    expr {[regexp {^[1-9][0-9]{0,9}$} $value]
          && $value >= $lowest && $value <= $highest}
}

# Fills in the defaults, normalises each folder and returns the runs. Every
# problem found is listed in one error, before any run starts.
proc ::munvik::ngspice::check_runs {runs} {
    variable run_keys
    variable seeds
    set problems {}
    set checked  {}
    set names    [dict create]
    set folders  [dict create]
    set here     [file normalize [pwd]]
    set kit      0

    set position 0
    foreach run $runs {
        incr position
        if {[catch {dict size $run}] || ![dict exists $run name]} {
            lappend problems "run number $position has no name"
            continue
        }
        set name [dict get $run name]
        set what "run $name"
        if {[dict exists $names $name]} {
            lappend problems "$what is named twice"
        }
        dict set names $name 1

        set run [dict merge {values {} files {} init kit} $run]
        dict for {key value} $run {
            if {$key ni $run_keys} {
                lappend problems "$what has the unknown key $key"
            }
        }
        foreach key {folder text} {
            if {![dict exists $run $key] || [dict get $run $key] eq ""} {
                lappend problems "$what has no $key"
            }
        }
        if {[dict get $run init] ni {kit none}} {
            lappend problems "$what asks for init '[dict get $run init]',\
                              not kit or none"
        }
        if {[dict get $run init] eq "kit"} {
            set kit 1
        }
        if {[dict exists $run seed]} {
            set seed [dict get $run seed]
            if {![whole_seed $seed]} {
                lappend problems "$what asks for seed '$seed', not a whole\
                                  number from [join $seeds { to }]"
            }
            if {[dict exists $run text] && [regexp -nocase -line \
                    {^\s*\.options?\M.*\mseed\s*=} [dict get $run text]]} {
                lappend problems "$what sets option seed in its deck as well\
                                  as the seed key"
            }
        }
        foreach path [dict get $run files] {
            if {$path eq "" || [file pathtype $path] ne "relative"} {
                lappend problems "$what lists the file '$path', which is not\
                                  relative to its folder"
            }
        }
        foreach value [dict get $run values] {
            if {[string trim $value] eq ""} {
                lappend problems "$what lists an empty value name"
            }
        }
        if {[dict exists $run text] && ![single_thread [dict get $run text]]} {
            lappend problems "$what has no 'set num_threads=1' in a .control\
                              section, and a deck of the pool must run on one\
                              thread"
        }

        # The folder is emptied first, so it may not hold the working folder.
        if {[dict exists $run folder] && [dict get $run folder] ne ""} {
            set folder [file normalize [dict get $run folder]]
            if {[string first $folder/ $here/] == 0} {
                lappend problems "$what folder $folder holds the working folder"
            }
            if {[dict exists $folders $folder]} {
                lappend problems "$what shares its folder $folder with run\
                                  [dict get $folders $folder]"
            }
            dict set folders $folder $name
            dict set run folder $folder
        }
        lappend checked $run
    }

    if {$kit && [catch {init_file} message]} {
        lappend problems $message
    }
    if {[llength $problems]} {
        error "ngspice runs refused to start: [join $problems {; }]"
    }
    return $checked
}

# ------------------------------------------------------------------------------
#  Child processes
# ------------------------------------------------------------------------------
# A run's state lives in active, keyed by pool and name, while its child runs.
# When the child ends, its name and problems are appended to finished(POOL),
# which the pool waits on.

proc ::munvik::ngspice::start {pool run} {
    variable program
    variable deck
    variable log
    variable guard
    variable active
    global env
    set name   [dict get $run name]
    set folder [dict get $run folder]

    # deck and init file
    file delete -force $folder
    file mkdir $folder
    set text [dict get $run text]
    if {[dict exists $run seed]} {
        set text [seeded_deck $text [dict get $run seed]]
    }
    ::munvik::write_file [file join $folder $deck] $text
    set spiceinit [file join $folder .spiceinit]
    if {[dict get $run init] eq "kit"} {
        set source [init_file]
        if {[catch {file copy -force $source $spiceinit} message]} {
            error "the kit's ngspice init file $source cannot be copied into\
                   $folder: $message"
        }
    } else {
        # A folder without .spiceinit lets ngspice read the one in HOME, so a
        # plain run gets a file that holds a comment only.
        ::munvik::write_file $spiceinit "* plain run without the kit's init\n"
    }
    if {[dict exists $run seed]} {
        set channel [open $spiceinit r]
        set init [read $channel]
        close $channel
        if {$init ne "" && [string index $init end] ne "\n"} {
            append init \n
        }
        ::munvik::write_file $spiceinit "${init}set rndseed=[dict get $run seed]\n"
    }
    set output [open [file join $folder $log] w]
    fconfigure $output -translation binary

    # ngspice takes .spiceinit from SPICE_USERINIT_DIR before the home folder.
    set here  [pwd]
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    try {
        cd $folder
        set channel [open |[list $program -b $deck < /dev/null 2>@1] r]
    } on error {message} {
        close $output
        error "$program cannot start in $folder: $message"
    } finally {
        cd $here
        unset env(SPICE_USERINIT_DIR)
        array set env $saved
    }

    fconfigure $channel -blocking 0 -translation binary
    fileevent $channel readable [list [namespace current]::collect $pool $name]
    set timer [after [expr {int(ceil($guard * 1000.0))}] \
                   [list [namespace current]::hung $pool $name]]
    set active([list $pool $name]) [dict create channel $channel \
        output $output timer $timer]
}

# ngspice 45 draws the agauss and gauss values of the netlist before it
# applies rndseed from the init file, and only option seed reaches those
# draws. The option line is placed right after the title line.
proc ::munvik::ngspice::seeded_deck {text seed} {
    set lines [split $text \n]
    join [linsert $lines 1 ".option seed=$seed"] \n
}

proc ::munvik::ngspice::collect {pool name} {
    variable active
    set entry   $active([list $pool $name])
    set channel [dict get $entry channel]
    if {[catch {puts -nonewline [dict get $entry output] [read $channel]} \
             message]} {
        catch {exec kill -KILL {*}[pid $channel]}
        stop $pool $name [list "its output could not be kept: $message"]
    } elseif {[eof $channel]} {
        stop $pool $name {}
    }
}

proc ::munvik::ngspice::hung {pool name} {
    variable guard
    variable active
    set channel [dict get $active([list $pool $name]) channel]
    catch {exec kill -KILL {*}[pid $channel]}
    stop $pool $name [list "ngspice ran past the guard of $guard s and was\
                            killed as hung"]
}

# Closes a run's channel and log and reports how its child ended. Closing in
# blocking mode waits for the child, which gives its exit status.
proc ::munvik::ngspice::stop {pool name problems} {
    variable active
    variable finished
    set key     [list $pool $name]
    set entry   $active($key)
    set channel [dict get $entry channel]
    set output  [dict get $entry output]
    unset active($key)
    after cancel [dict get $entry timer]

    fileevent $channel readable {}
    catch {puts -nonewline $output [read $channel]}
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind process detail
        switch -- $kind {
            CHILDSTATUS { lappend problems "ngspice exited with status $detail" }
            CHILDKILLED { lappend problems "ngspice was killed by $detail" }
            default     { lappend problems "ngspice ended badly: $message" }
        }
    }
    close $output
    lappend finished($pool) \
        [dict create name $name started 1 problems $problems]
}

# Kills a run left behind when the pool stops early.
proc ::munvik::ngspice::abandon {pool name} {
    variable active
    set key [list $pool $name]
    if {![info exists active($key)]} {
        return
    }
    set entry $active($key)
    unset active($key)
    after cancel [dict get $entry timer]
    set channel [dict get $entry channel]
    catch {exec kill -KILL {*}[pid $channel]}
    fconfigure $channel -blocking 1
    catch {close $channel}
    close [dict get $entry output]
}

# ------------------------------------------------------------------------------
#  Results
# ------------------------------------------------------------------------------

proc ::munvik::ngspice::log_problems {text} {
    variable failures
    set problems {}
    foreach line [split $text \n] {
        foreach pattern $failures {
            if {[regexp -nocase $pattern $line]} {
                lappend problems "log line '[string trim $line]'"
                break
            }
        }
    }
    return $problems
}

proc ::munvik::ngspice::printed {text name} {
    set quoted  [regsub -all {[][()\\.*+?^$|{}]} $name {\\&}]
    set found   [regexp -all -inline -line -nocase \
                     "^\\s*${quoted}\\s*=\\s*(.*?)\\s*\$" $text]
    set values {}
    foreach {line value} $found {
        lappend values $value
    }
    return $values
}

# Judges a finished run and returns its result dict.
proc ::munvik::ngspice::judge {run problems} {
    variable log
    variable notes
    variable number
    set name    [dict get $run name]
    set folder  [dict get $run folder]
    set logfile [file join $folder $log]

    # log
    set text ""
    if {[catch {
        set channel [open $logfile r]
        set text [read $channel]
        close $channel
    } message]} {
        lappend problems "its log cannot be read: $message"
    }
    if {[string trim $text] eq ""} {
        lappend problems "ngspice wrote nothing to its log"
    } else {
        lappend problems {*}[log_problems $text]
        set init [dict get $run init]
        if {![regexp [dict get $notes $init] $text]} {
            lappend problems "the log lacks the note of init $init,\
                              '[dict get $notes $init]'"
        }
    }

    # values and files
    set values [dict create]
    foreach key [dict get $run values] {
        set found [printed $text $key]
        if {[llength $found] != 1} {
            lappend problems "$key is printed [llength $found] times, not once"
        } elseif {![regexp $number [lindex $found 0]]} {
            lappend problems "$key = [lindex $found 0] is not a number"
        } else {
            dict set values $key [lindex $found 0]
        }
    }
    foreach path [dict get $run files] {
        set full [file join $folder $path]
        if {![file isfile $full]} {
            lappend problems "file $path was not written"
        } elseif {[file size $full] == 0} {
            lappend problems "file $path is empty"
        }
    }

    set result [dict create state ok values $values log $logfile folder $folder]
    if {[llength $problems]} {
        dict set result state   error
        dict set result message [failure $name $folder $logfile $problems]
    }
    return $result
}

proc ::munvik::ngspice::failure {name folder logfile problems} {
    set message "ngspice run $name in $folder failed, log $logfile:\
                 [join [lrange $problems 0 4] {; }]"
    if {[llength $problems] > 5} {
        append message " (and [expr {[llength $problems] - 5}] more)"
    }
    return $message
}

# ------------------------------------------------------------------------------
#  Pool
# ------------------------------------------------------------------------------

proc ::munvik::ngspice::run_pool {runs {on_finish {}}} {
    pool $runs $on_finish [jobs]
}

proc ::munvik::ngspice::pool {runs on_finish jobs} {
    variable guard
    variable pools
    variable finished
    variable log
    if {![string is double -strict $guard] || !($guard > 0)} {
        error "the ngspice guard '$guard' is not a positive number of seconds"
    }
    set runs    [check_runs $runs]
    set pool    [incr pools]
    set waiting $runs
    set running [dict create]
    set results [dict create]
    set finished($pool) {}

    try {
        while {[llength $waiting] || [dict size $running]} {
            while {[dict size $running] < $jobs && [llength $waiting]} {
                set waiting [lassign $waiting run]
                set name [dict get $run name]
                dict set running $name $run
                if {[catch {start $pool $run} message]} {
                    lappend finished($pool) [dict create name $name started 0 \
                        problems [list "it did not start: $message"]]
                }
            }
            if {![llength $finished($pool)]} {
                vwait [namespace current]::finished($pool)
            }

            set ended $finished($pool)
            set finished($pool) {}
            foreach entry $ended {
                set name [dict get $entry name]
                set run  [dict get $running $name]
                dict unset running $name
                if {[dict get $entry started]} {
                    set result [judge $run [dict get $entry problems]]
                } else {
                    set folder  [dict get $run folder]
                    set logfile [file join $folder $log]
                    set result [dict create state error values {} \
                        log $logfile folder $folder \
                        message [failure $name $folder $logfile \
                                     [dict get $entry problems]]]
                }
                dict set results $name $result
                if {[llength $on_finish]} {
                    {*}$on_finish $name $result
                }
            }
        }
    } finally {
        foreach name [dict keys $running] {
            abandon $pool $name
        }
        unset finished($pool)
    }

    set ordered [dict create]
    foreach run $runs {
        set name [dict get $run name]
        dict set ordered $name [dict get $results $name]
    }
    return $ordered
}

proc ::munvik::ngspice::run_all {runs {on_finish {}}} {
    set results [run_pool $runs $on_finish]
    set failed  {}
    set values  [dict create]
    dict for {name result} $results {
        if {[dict get $result state] eq "ok"} {
            dict set values $name [dict get $result values]
        } else {
            lappend failed "  [dict get $result message]"
        }
    }
    if {[llength $failed]} {
        error "[llength $failed] of [dict size $results] ngspice runs\
               failed:\n[join $failed \n]"
    }
    return $values
}

# One deck on its own. The run's name defaults to its folder.
proc ::munvik::ngspice::run {run} {
    if {![catch {dict size $run}] && ![dict exists $run name]
        && [dict exists $run folder]} {
        dict set run name [dict get $run folder]
    }
    set results [pool [list $run] {} 1]
    set result  [lindex [dict values $results] 0]
    if {[dict get $result state] ne "ok"} {
        error [dict get $result message]
    }
    return [dict get $result values]
}
