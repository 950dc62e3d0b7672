# ======================================================================
# report_timing.tcl  worst slacks of the two clocks and their crossings
# ======================================================================
# Sourced once the design, Liberty and SDC are read. It uses OpenSTA
# commands alone, so sta runs it as well as openroad. The procedures sit
# in a namespace because OpenSTA owns most report_* names.

namespace eval block_report {
    variable clocks    {wclk rclk}
    variable crossings {wclk rclk rclk wclk}

    # find_timing_paths keeps at most this many paths in each group. A
    # query that returns as many may have lost some, so it fails.
    variable path_limit 1000000
}

# ----------------------------------------------------------------------
# Failures and inputs
# ----------------------------------------------------------------------
# openroad and sta send the Tcl stderr channel to standard output, so the
# line goes out through a shell that holds the real standard error
proc block_report::fail {message} {
    flush stdout
    exec -ignorestderr sh -c {printf '%s\n' "$0" >&2} "report: $message"
    exit 1
}

proc block_report::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc block_report::need_files {files} {
    foreach file $files {
        if {![file isfile $file]} {
            fail "missing input $file"
        }
    }
}

proc block_report::need_clock {clock} {
    if {[llength [get_clocks -quiet $clock]] == 0} {
        fail "no clock $clock"
    }
}

# ----------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------
# The worst path of every endpoint in every group. OpenSTA returns the
# groups in its own order (group_path groups, asynchronous, path delay,
# then one group a clock), so no single group may stand for a clock.
proc block_report::paths {args} {
    variable path_limit
    set found [find_timing_paths {*}$args -group_path_count $path_limit -endpoint_path_count 1]
    if {[llength $found] >= $path_limit} {
        fail "[llength $found] paths reach the report's path limit ($path_limit)"
    }
    return $found
}

proc block_report::slack {path} {
    set slack [get_property $path slack]
    if {![string is double -strict $slack] || !($slack == $slack && abs($slack) < 1e29)} {
        fail "unreadable slack '$slack' at [get_full_name [get_property $path endpoint]]"
    }
    return $slack
}

# Recovery and removal of the reset pins are kept apart. Setup and hold
# take in register inputs, output ports and max-delay paths alike.
proc block_report::kind {path} {
    set role [$path check_role]
    if {$role eq "recovery" || $role eq "removal"} {
        return $role
    }
    if {[$path min_max] eq "max"} {
        return setup
    }
    return hold
}

proc block_report::line {label slack path} {
    puts [format "%-37s %7.3f ns  %s to %s" "$label:" $slack \
              [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]]]
}

# ----------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------
proc block_report::clock_figures {clock} {
    need_clock $clock
    set kinds {setup hold recovery removal}
    foreach kind $kinds {
        set worst($kind) {}
    }

    foreach path [paths -path_delay min_max -to [get_clocks $clock]] {
        set kind  [kind $path]
        set slack [slack $path]
        if {$worst($kind) eq "" || $slack < [lindex $worst($kind) 0]} {
            set worst($kind) [list $slack $path]
        }
    }

    foreach kind $kinds {
        if {$worst($kind) eq ""} {
            fail "no $kind path ends at $clock"
        }
        line "worst $kind slack, $clock" {*}$worst($kind)
    }
}

# ----------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------
# Bounded by set_max_delay in the SDC. A crossing path that no bound
# reaches is timed as an ordinary setup check, so it shows in the target
# clock's figures alone.
proc block_report::crossing_figures {source target} {
    need_clock $source
    need_clock $target
    set worst {}
    foreach path [paths -path_delay max -from [get_clocks $source] -to [get_clocks $target]] {
        if {![$path is_path_delay]} {
            continue
        }
        set slack [slack $path]
        if {$worst eq "" || $slack < [lindex $worst 0]} {
            set worst [list $slack $path]
        }
    }
    if {$worst eq ""} {
        fail "no path from $source to $target is bounded by set_max_delay"
    }
    line "worst max-delay slack, $source to $target" {*}$worst
}

proc block_report::figures {} {
    variable clocks
    variable crossings
    foreach clock $clocks {
        clock_figures $clock
    }
    foreach {source target} $crossings {
        crossing_figures $source $target
    }
}
