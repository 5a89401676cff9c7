# Inputs the tool reads: numbers with SPICE suffixes, the sizes, the corners and the rows of
# the sign-off configuration. Every reader fails with one clear line on anything it cannot
# parse, because a silently skipped input would give a wrong prediction.

namespace eval ::lissomdrive {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc ::lissomdrive::fail {message} {
    return -code error -errorcode LISSOMDRIVE $message
}

proc ::lissomdrive::read_file {path} {
    if {![file readable $path]} { fail "$path is missing" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# 12e6, 1p, 0.45u, 2meg; anything else fails
proc ::lissomdrive::number {text {what value}} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12}
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkgt])?$}
    if {![regexp -nocase $pattern [string trim $text] -> mantissa suffix]} {
        fail "$what '$text' is not a number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return $value
}

# ---- sizes ----

# A Tcl file of the project (sizes, calibration, area table) run in a safe interpreter:
# the value of each variable in namespace $space, as a dict by its name. A file that does
# not load fails as "$what $path does not load".
proc ::lissomdrive::read_variables {path what space} {
    set text [read_file $path]
    set interp [interp create -safe]
    try {
        $interp eval $text
        set variables {}
        foreach name [$interp eval [list info vars ${space}::*]] {
            dict set variables [namespace tail $name] [$interp eval [list set $name]]
        }
    } on error {message} {
        fail "$what $path does not load: $message"
    } finally {
        interp delete $interp
    }
    return $variables
}

# design/sizes.tcl: its ::ld variables, each a number.
proc ::lissomdrive::read_sizes {path} {
    if {![file readable $path]} { fail "sizes file $path is missing" }
    set sizes {}
    dict for {key value} [read_variables $path "sizes file" ::ld] {
        dict set sizes $key [number $value "size $key in $path"]
    }
    foreach key {mp_w mp_l mp_m mn_w mn_l mn_m c1_w c1_l r1_w r1_l r1_n} {
        if {![dict exists $sizes $key]} { fail "sizes file $path has no $key" }
        if {[dict get $sizes $key] <= 0} { fail "size $key in $path is not positive" }
    }
    return $sizes
}

# ld_ls5's own sizes, which key the device tables with the models
proc ::lissomdrive::ls5_sizes {sizes} {
    set keep {}
    foreach key [lsort [dict keys $sizes]] {
        if {[regexp {^(mpi|mni|mn1|mn2|mp1|mp2|mpa|mna|mpb|mnb|mpc|mnc)_[wlm]$} $key]} {
            dict set keep $key [dict get $sizes $key]
        }
    }
    if {[dict size $keep] == 0} { fail "the sizes hold no ld_ls5 device" }
    return $keep
}

# ---- the sign-off configuration (the subset of TOML that signoff/*.toml uses) ----

proc ::lissomdrive::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} { return $string }
    if {[string index $text 0] eq "\["} {
        if {[string index $text end] ne "\]"} { fail "$where: unclosed array '$text'" }
        set items {}
        foreach item [toml_split [string range $text 1 end-1] $where] {
            lappend items [toml_value $item $where]
        }
        return $items
    }
    if {[string index $text 0] eq "\{"} {
        if {[string index $text end] ne "\}"} { fail "$where: unclosed table '$text'" }
        set table {}
        foreach item [toml_split [string range $text 1 end-1] $where] {
            if {![regexp {^\s*([A-Za-z0-9_]+)\s*=\s*(.+)$} $item -> key value]} {
                fail "$where: cannot read '$item'"
            }
            dict set table $key [toml_value $value $where]
        }
        return $table
    }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[string is double -strict $text]} { return $text }
    fail "$where: cannot read the value '$text'"
}

# commas at the outermost level only
proc ::lissomdrive::toml_split {text where} {
    set items {}
    set depth 0
    set quoted 0
    set current ""
    foreach char [split $text ""] {
        if {$char eq "\"" } { set quoted [expr {!$quoted}] }
        if {!$quoted} {
            if {$char in {\[ \{}} { incr depth }
            if {$char in {\] \}}} { incr depth -1 }
            if {$char eq "," && $depth == 0} {
                lappend items $current
                set current ""
                continue
            }
        }
        append current $char
    }
    if {$depth != 0 || $quoted} { fail "$where: unbalanced '$text'" }
    if {[string trim $current] ne ""} { lappend items $current }
    return $items
}

# Returns a dict: top-level keys, and for each [[table]] name a list of dicts.
proc ::lissomdrive::read_toml {path} {
    if {![file readable $path]} { fail "configuration $path is missing" }
    set lines [split [read_file $path] "\n"]
    set result {}
    set section ""
    set entry {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        set line [string trim [regsub {^((?:[^"#]|"[^"]*")*)#.*$} $line {\1}]]
        if {$line eq ""} { continue }
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]$} $line -> name]} {
            if {$section ne ""} { dict lappend result $section $entry }
            set section $name
            set entry {}
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_.]+)\]$} $line -> name]} {
            if {$section ne ""} { dict lappend result $section $entry }
            set section ""
            set entry {}
            dict set result $name {}
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$where: cannot read '$line'"
        }
        set value [toml_value $value $where]
        if {$section ne ""} {
            dict set entry $key $value
        } elseif {[info exists table]} {
            dict set result $table $key $value
        } else {
            dict set result $key $value
        }
    }
    if {$section ne ""} { dict lappend result $section $entry }
    return $result
}

# The configuration with its include folded in (corners and rows from both files).
proc ::lissomdrive::read_config {path} {
    variable root
    set config [read_toml $path]
    if {[dict exists $config include]} {
        set included [read_toml [file join $root [dict get $config include]]]
        foreach section {corner spec bench} {
            if {[dict exists $included $section]} {
                set own [expr {[dict exists $config $section] ? [dict get $config $section] : {}}]
                dict set config $section [concat [dict get $included $section] $own]
            }
        }
        foreach key {kind kit} {
            if {[dict exists $included $key]} { dict set config $key [dict get $included $key] }
        }
    }
    if {![dict exists $config corner] || [llength [dict get $config corner]] == 0} {
        fail "$path names no corner"
    }
    return $config
}

# Points of a row: each corner at each temperature of the row's 'at'.
proc ::lissomdrive::points {config row} {
    set temperatures {}
    if {[dict exists $row at temp]} { set temperatures [dict get $row at temp] }
    set points {}
    foreach corner [dict get $config corner] {
        set list [expr {[llength $temperatures] ? $temperatures : [list [dict get $corner temp]]}]
        foreach temperature $list {
            lappend points [dict replace $corner temp $temperature]
        }
    }
    return $points
}

proc ::lissomdrive::spec_row {config name} {
    foreach row [dict get $config spec] {
        if {[dict get $row name] eq $name} { return $row }
    }
    fail "the configuration has no row $name"
}
