###########################################################################
# args.tcl: command usage and argument parsing
###########################################################################

namespace eval feint {
    variable cmd_args [dict create]
}

proc feint::define_cmd_args {command arglist} {
    variable cmd_args
    dict set cmd_args $command $arglist
}

proc feint::usage {command} {
    variable cmd_args
    if {![dict exists $cmd_args $command]} {
        return $command
    }
    return "$command [dict get $cmd_args $command]"
}

# Keys take a value, flags do not. Anything left over stays in args.
proc feint::parse_key_args {command args_var keys_var key_names flags_var flag_names} {
    upvar 1 $args_var arguments $keys_var keys $flags_var flags
    set keys  [dict create]
    set flags [dict create]
    set rest  {}
    while {[llength $arguments] > 0} {
        set word [lindex $arguments 0]
        set arguments [lrange $arguments 1 end]
        if {$word in $key_names} {
            if {[llength $arguments] == 0} {
                error "$command: $word needs a value; usage: [usage $command]"
            }
            dict set keys $word [lindex $arguments 0]
            set arguments [lrange $arguments 1 end]
        } elseif {$word in $flag_names} {
            dict set flags $word 1
        } elseif {[string match -* $word] && ![string is double -strict $word]} {
            error "$command: unknown option $word; usage: [usage $command]"
        } else {
            lappend rest $word
        }
    }
    set arguments $rest
}

proc feint::check_argc_eq0 {command arguments} {
    if {[llength $arguments] != 0} {
        error "$command: unexpected arguments '$arguments'; usage: [usage $command]"
    }
}

proc feint::check_argc_eq1 {command arguments} {
    if {[llength $arguments] != 1} {
        error "$command: needs exactly one argument; usage: [usage $command]"
    }
}

# Progress
proc feint::progress {text} {
    puts "feint: $text"
    flush stdout
}

# Whole text of a file, or an error that names it
proc feint::read_file {path what} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes lines to a file, making its folder
proc feint::write_file {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
