###########################################################################
# kit.tcl: kit paths, shipped Liberty header and index ranges
###########################################################################

namespace eval feint::kit {
    # Corner names of the shipped sky130_fd_sc_hd Liberty files
    variable corner_libs {
        tt tt_025C_1v80
        ss ss_100C_1v60
        ff ff_n40C_1v95
    }
    variable cell_library sky130_fd_sc_hd

    # Header attributes that the written Liberty repeats
    variable header_attributes {
        time_unit voltage_unit leakage_power_unit current_unit pulling_resistance_unit
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
        slew_derate_from_library nom_process nom_temperature nom_voltage
        default_operating_conditions delay_model
    }
}

###########################################################################
# Liberty reader
###########################################################################

# Tokens are strings, words, and the punctuation ( ) { } : ; ,
proc feint::kit::tokens {text source} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position -indices {\S} $text found]} {
            break
        }
        set position [lindex $found 0]
        set char [string index $text $position]
        if {$char eq "\""} {
            set close [string first "\"" $text [expr {$position + 1}]]
            if {$close < 0} {
                error "$source: unterminated string at character $position"
            }
            lappend tokens [list string [string range $text [expr {$position + 1}] [expr {$close - 1}]]]
            set position [expr {$close + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $char]
            incr position
        } elseif {[regexp -start $position -indices {[^\s()\{\}:;,"]+} $text found]
                  && [lindex $found 0] == $position} {
            lappend tokens [list word [string range $text $position [lindex $found 1]]]
            set position [expr {[lindex $found 1] + 1}]
        } else {
            error "$source: unexpected character '$char' at character $position"
        }
    }
    return $tokens
}

# A statement is {attribute NAME VALUE}, {complex NAME ARGS} or {group KIND ARGS BODY}
proc feint::kit::parse_liberty {text source} {
    set tokens [tokens $text $source]
    set at 0
    set statements [parse_statements $tokens at $source 0]
    return $statements
}

proc feint::kit::parse_statements {tokens at_var source nested} {
    upvar 1 $at_var at
    set statements {}
    set count [llength $tokens]
    while {$at < $count} {
        lassign [lindex $tokens $at] type value
        if {$type eq "punct" && $value eq "\}"} {
            if {!$nested} {
                error "$source: unbalanced '\}' at token $at"
            }
            incr at
            return $statements
        }
        if {$type eq "punct" && $value eq ";"} {
            incr at
            continue
        }
        if {$type ne "word"} {
            error "$source: expected a name at token $at, found '$value'"
        }
        set name $value
        incr at
        lassign [lindex $tokens $at] type value
        if {$type eq "punct" && $value eq ":"} {
            incr at
            set words {}
            while {$at < $count} {
                lassign [lindex $tokens $at] type value
                if {$type eq "punct" && $value eq ";"} {
                    incr at
                    break
                }
                if {$type eq "punct" && $value in {\{ \}}} {
                    error "$source: attribute $name is not closed by ';'"
                }
                lappend words $value
                incr at
            }
            lappend statements [list attribute $name [join $words " "]]
        } elseif {$type eq "punct" && $value eq "("} {
            incr at
            set arguments {}
            while {1} {
                if {$at >= $count} {
                    error "$source: '(' of $name is never closed"
                }
                lassign [lindex $tokens $at] type value
                incr at
                if {$type eq "punct" && $value eq ")"} {
                    break
                }
                if {$type eq "punct" && $value eq ","} {
                    continue
                }
                if {$type eq "punct"} {
                    error "$source: unexpected '$value' in the arguments of $name"
                }
                lappend arguments $value
            }
            lassign [lindex $tokens $at] type value
            if {$type eq "punct" && $value eq "\{"} {
                incr at
                set body [parse_statements $tokens at $source 1]
                lappend statements [list group $name $arguments $body]
            } else {
                lappend statements [list complex $name $arguments]
            }
        } else {
            error "$source: '$name' is followed by '$value', not ':' or '('"
        }
    }
    if {$nested} {
        error "$source: a group is never closed"
    }
    return $statements
}

proc feint::kit::attribute {statements name} {
    foreach statement $statements {
        if {[lindex $statement 0] eq "attribute" && [lindex $statement 1] eq $name} {
            return [string trim [lindex $statement 2] "\""]
        }
    }
    return ""
}

proc feint::kit::groups {statements kind} {
    set found {}
    foreach statement $statements {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $kind} {
            lappend found $statement
        }
    }
    return $found
}

proc feint::kit::numbers {text source} {
    set values {}
    foreach word [split [string map {"\"" " " "\\" " "} $text] ", \t\n"] {
        if {$word eq ""} {
            continue
        }
        if {![string is double -strict $word]} {
            error "$source: '$word' is not a number"
        }
        lappend values [expr {double($word)}]
    }
    return $values
}

###########################################################################
# Shipped Liberty
###########################################################################

# The header is everything before the first cell group
proc feint::kit::read_header {path} {
    if {![file readable $path]} {
        error "fe_load_kit: shipped Liberty $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set first [string first "    cell (" $text]
    if {$first < 0} {
        set first [string first "cell (" $text]
    }
    if {$first < 0 || ![regexp -indices {library\s*\(\s*"?[^")]+"?\s*\)\s*\{} $text library]} {
        error "fe_load_kit: $path has no library group with cells"
    }
    set header [string range $text [expr {[lindex $library 1] + 1}] [expr {$first - 1}]]
    set statements [parse_liberty $header $path]
    return [list $text $statements]
}

proc feint::kit::unit_scale {text quantity source} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([0-9.]+)\s*([munpf]?)(s|v|w|a|ohm|pf|ff)$} $text -> number prefix base]} {
        error "$source: $quantity unit '$text' is not readable"
    }
    set prefixes {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {$base eq "pf"} {
        return [expr {$number * 1e-12}]
    }
    if {$base eq "ff"} {
        return [expr {$number * 1e-15}]
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# Cell group text by brace matching from its opening line
proc feint::kit::cell_text {text cell source} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        set start [string first "cell ($cell)" $text]
    }
    if {$start < 0} {
        error "fe_read_cells: $cell is not in $source"
    }
    set open [string first "\{" $text $start]
    set depth 0
    set length [string length $text]
    set position $open
    while {$position < $length} {
        set next [regexp -start $position -indices -inline {[\{\}]} $text]
        if {$next eq ""} {
            break
        }
        set position [lindex $next 0 0]
        if {[string index $text $position] eq "\{"} {
            incr depth
        } else {
            incr depth -1
            if {$depth == 0} {
                return [string range $text $start $position]
            }
        }
        incr position
    }
    error "fe_read_cells: the group of $cell in $source is never closed"
}

# Minimum and maximum of the cell's slew and load indices, never its values
proc feint::kit::index_range {statements cell source} {
    set slews {}
    set loads {}
    foreach pin [groups $statements pin] {
        foreach timing [groups [lindex $pin 3] timing] {
            foreach table [lindex $timing 3] {
                if {[lindex $table 0] ne "group" || [lindex $table 1] ni {cell_rise cell_fall rise_transition fall_transition}} {
                    continue
                }
                foreach statement [lindex $table 3] {
                    lassign $statement type name arguments
                    if {$type ne "complex"} {
                        continue
                    }
                    if {$name eq "index_1"} {
                        lappend slews {*}[numbers [join $arguments ,] "$source $cell index_1"]
                    } elseif {$name eq "index_2"} {
                        lappend loads {*}[numbers [join $arguments ,] "$source $cell index_2"]
                    }
                }
            }
        }
    }
    if {[llength $slews] == 0 || [llength $loads] == 0} {
        error "fe_read_cells: $cell in $source has no slew and load index"
    }
    set slews [lsort -real $slews]
    set loads [lsort -real $loads]
    return [list [lindex $slews 0] [lindex $slews end] [lindex $loads 0] [lindex $loads end]]
}

###########################################################################
# fe_load_kit
###########################################################################

feint::define_cmd_args "fe_load_kit" {-pdk name [-corner tt|ss|ff] [-netlist extracted|plain]}

proc fe_load_kit {args} {
    feint::parse_key_args fe_load_kit args keys {-pdk -corner -netlist} flags {}
    feint::check_argc_eq0 fe_load_kit $args
    if {![dict exists $keys -pdk]} {
        error "fe_load_kit: -pdk is required; usage: [feint::usage fe_load_kit]"
    }
    set pdk     [dict get $keys -pdk]
    set corner  [expr {[dict exists $keys -corner] ? [dict get $keys -corner] : "tt"}]
    set netlist [expr {[dict exists $keys -netlist] ? [dict get $keys -netlist] : "extracted"}]
    set feint::kit [feint::kit::load $pdk $corner $netlist]
    feint::progress "kit $pdk corner $corner ([dict get $feint::kit lib_name]), netlist $netlist"
    return [dict get $feint::kit lib_name]
}

proc feint::kit::load {pdk corner netlist} {
    variable corner_libs
    variable cell_library
    variable header_attributes
    global env

    # Kit paths
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "fe_load_kit: PDK_ROOT is not set"
    }
    set kit_dir [file join $env(PDK_ROOT) $pdk]
    if {$pdk ne "sky130A" || ![file isdirectory $kit_dir]} {
        error "fe_load_kit: kit '$pdk' is not supported here (only sky130A in \$PDK_ROOT)"
    }
    if {![dict exists $corner_libs $corner]} {
        error "fe_load_kit: unknown corner '$corner'; known: [dict keys $corner_libs]"
    }
    if {$netlist ni {extracted plain}} {
        error "fe_load_kit: -netlist is extracted or plain, not '$netlist'"
    }
    set reference [file join $kit_dir libs.ref $cell_library]
    set lib_name  [dict get $corner_libs $corner]
    set lib_path  [file join $reference lib ${cell_library}__$lib_name.lib]
    set models    [file join $kit_dir libs.tech combined sky130.lib.spice]
    foreach path [list $models [file join $reference mag] [file join $reference lef ${cell_library}.lef] \
                      [file join $reference spice ${cell_library}.spice]] {
        if {![file exists $path]} {
            error "fe_load_kit: kit file $path is missing"
        }
    }

    # Header
    lassign [read_header $lib_path] text header
    set record [dict create pdk $pdk corner $corner netlist $netlist kit_dir $kit_dir \
        reference $reference lib_path $lib_path lib_name $lib_name models $models section $corner \
        mag_dir [file join $reference mag] lef [file join $reference lef ${cell_library}.lef] \
        spice [file join $reference spice ${cell_library}.spice] cell_library $cell_library]
    set attributes [dict create]
    foreach name $header_attributes {
        set value [attribute $header $name]
        if {$value eq ""} {
            error "fe_load_kit: $lib_path header has no $name"
        }
        dict set attributes $name $value
    }
    foreach name [dict keys $attributes *_pct_* ] {
        if {![string is double -strict [dict get $attributes $name]]} {
            error "fe_load_kit: $lib_path header $name is not a number"
        }
    }
    foreach name {slew_derate_from_library nom_voltage nom_temperature nom_process} {
        if {![string is double -strict [dict get $attributes $name]]} {
            error "fe_load_kit: $lib_path header $name is not a number"
        }
    }
    set capacitive {}
    foreach statement $header {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq "capacitive_load_unit"} {
            set capacitive [lindex $statement 2]
        }
    }
    if {[llength $capacitive] != 2} {
        error "fe_load_kit: $lib_path header has no capacitive_load_unit"
    }
    dict set attributes capacitive_load_unit $capacitive

    # Operating conditions
    set conditions [groups $header operating_conditions]
    set condition {}
    foreach group $conditions {
        if {[lindex $group 2 0] eq [dict get $attributes default_operating_conditions]} {
            set condition $group
        }
    }
    if {$condition eq ""} {
        error "fe_load_kit: $lib_path has no operating_conditions [dict get $attributes default_operating_conditions]"
    }
    set vdd  [attribute [lindex $condition 3] voltage]
    set temp [attribute [lindex $condition 3] temperature]
    set process [attribute [lindex $condition 3] process]
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        error "fe_load_kit: $lib_path operating conditions lack a numeric voltage or temperature"
    }

    # Units in SI
    set source "$lib_path header"
    dict set record time_scale    [unit_scale [dict get $attributes time_unit] time $source]
    dict set record voltage_scale [unit_scale [dict get $attributes voltage_unit] voltage $source]
    dict set record power_scale   [unit_scale [dict get $attributes leakage_power_unit] leakage_power $source]
    lassign $capacitive number unit
    dict set record cap_scale [expr {$number * [unit_scale 1$unit capacitive_load $source]}]
    dict set record header $attributes
    dict set record vdd [expr {double($vdd)}]
    dict set record temp [expr {double($temp)}]
    dict set record process [expr {double($process)}]
    dict set record conditions [dict get $attributes default_operating_conditions]
    dict set record liberty_text $text
    return $record
}

proc feint::kit::require {command} {
    if {$feint::kit eq ""} {
        error "$command: no kit loaded; run fe_load_kit first"
    }
    return $feint::kit
}

# Threshold as a fraction, for example slew_lower rise
proc feint::kit::threshold {kit name edge} {
    return [expr {[dict get $kit header ${name}_threshold_pct_$edge] / 100.0}]
}

# Cell area from the kit's LEF
proc feint::kit::lef_area {kit cell} {
    set text [feint::read_file [dict get $kit lef] "fe_read_cells: kit LEF"]
    if {![regexp "MACRO $cell\\n.*?SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" $text -> width height]} {
        error "fe_read_cells: $cell has no SIZE in [dict get $kit lef]"
    }
    return [expr {$width * $height}]
}

# Port order of the kit's SPICE netlist
proc feint::kit::spice_ports {kit cell} {
    set text [feint::read_file [dict get $kit spice] "fe_read_cells: kit netlist"]
    if {![regexp -line "^\\.subckt $cell (.*)\$" $text -> ports]} {
        error "fe_read_cells: $cell is not in [dict get $kit spice]"
    }
    return [string trim $ports]
}

###########################################################################
# Device models
###########################################################################

# The whole corner section also parses the bipolar, diode, resistor,
# capacitor and legacy models, which costs a deck many times its short
# transients, so a deck includes only the files its devices need. The
# section is read at run time, so the list follows the kit.

namespace eval feint::kit {
    variable model_files [dict create]
}

# Bare name of a binned model (nshort_model.12 is nshort_model)
proc feint::kit::model_base {name} {
    regsub {\.[0-9]+$} [string tolower $name] {} name
    return $name
}

# Subcircuits and models that lines define, and what each subcircuit and
# the lines outside them instantiate. Instances whose model cannot be told
# from the line alone (diodes, bipolars and the like) are listed as opaque.
proc feint::kit::instances {lines source} {
    set defines {}
    set uses [dict create {} {}]
    set opaque [dict create {} {}]
    set owner {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
        set first [string tolower [lindex $words 0]]
        switch -glob -- $first {
            .subckt {
                set owner [model_base [lindex $words 1]]
                lappend defines $owner
                dict set uses $owner {}
                dict set opaque $owner {}
            }
            .ends {
                set owner {}
            }
            .model {
                lappend defines [model_base [lindex $words 1]]
            }
            x* {
                set name ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    set name $word
                }
                if {$name eq ""} {
                    error "$source: instance '$first' names no subcircuit"
                }
                dict lappend uses $owner [model_base $name]
            }
            m* {
                if {[llength $words] < 6} {
                    error "$source: transistor '$first' names no model"
                }
                dict lappend uses $owner [model_base [lindex $words 5]]
            }
            d* - q* - j* - z* - s* - w* - y* - u* - o* - t* - a* {
                dict lappend opaque $owner $first
            }
        }
    }
    return [dict create defines [lsort -unique $defines] uses $uses opaque $opaque]
}

# Names that one definition of a record needs from elsewhere, with the
# file's top-level instances, or an error where one is opaque
proc feint::kit::needs_of {record name source} {
    set names {}
    set opaque {}
    foreach owner [list {} $name] {
        if {[dict exists $record uses $owner]} {
            lappend names {*}[dict get $record uses $owner]
            lappend opaque {*}[dict get $record opaque $owner]
        }
    }
    if {[llength $opaque] > 0} {
        error "device models: $source has instances whose models are not looked up: [join [lsort -unique $opaque] {, }]"
    }
    set defines [dict get $record defines]
    return [lmap used [lsort -unique $names] {expr {$used in $defines ? [continue] : $used}}]
}

# What one included file defines and uses, through its own includes
proc feint::kit::model_file {path} {
    variable model_files
    set path [file normalize $path]
    if {[dict exists $model_files $path]} {
        return [dict get $model_files $path]
    }
    if {![file isfile $path]} {
        error "device models: $path is missing"
    }
    set lines [feint::extract::read_lines $path]
    set record [instances $lines $path]
    foreach line $lines {
        if {[regexp -nocase {^\.inc(?:lude)?\s+(?:"([^"]*)"|'([^']*)'|(\S+))} $line -> double single bare]} {
            set nested [model_file [file join [file dirname $path] "$double$single$bare"]]
        } elseif {[regexp -nocase {^\.lib\s+(?:"([^"]*)"|'([^']*)'|(\S+))\s+(\S+)} $line -> double single bare section]} {
            set nested [section_record [file join [file dirname $path] "$double$single$bare"] $section]
        } else {
            continue
        }
        set record [merge_records $record $nested]
    }
    dict set model_files $path $record
    return $record
}

# Parameter lines and includes of one section of a library file, in order
proc feint::kit::section_items {path section} {
    set items {}
    set inside 0
    set found 0
    foreach line [feint::extract::read_lines $path] {
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            break
        }
        if {$keyword eq ".param"} {
            lappend items [list param $line]
        } elseif {[regexp -nocase {^\.inc(?:lude)?\s+(?:"([^"]*)"|'([^']*)'|(\S+))} $line -> double single bare]} {
            lappend items [list include [file normalize [file join [file dirname $path] "$double$single$bare"]]]
        } else {
            error "device models: section $section of $path has a line that is neither .param nor .include: $line"
        }
    }
    if {!$found} {
        error "device models: $path has no section '$section'"
    }
    return $items
}

proc feint::kit::merge_records {record nested} {
    dict set record defines [lsort -unique [concat [dict get $record defines] [dict get $nested defines]]]
    foreach field {uses opaque} {
        dict for {owner names} [dict get $nested $field] {
            set before [expr {[dict exists $record $field $owner] ? [dict get $record $field $owner] : {}}]
            dict set record $field $owner [concat $before $names]
        }
    }
    return $record
}

proc feint::kit::section_record {path section} {
    set record [dict create defines {} uses [dict create {} {}] opaque [dict create {} {}]]
    foreach item [section_items $path $section] {
        lassign $item kind value
        if {$kind eq "include"} {
            set record [merge_records $record [model_file $value]]
        }
    }
    return $record
}

# Deck lines that load the section's parameters, every file that defines
# nothing, and the files that define the devices of NETLISTS and what those
# devices use in turn
proc feint::kit::model_lines {kit netlists} {
    set library [dict get $kit models]
    set section [dict get $kit section]
    set items [section_items $library $section]

    set needed {}
    foreach netlist $netlists {
        set found [instances [feint::extract::read_lines $netlist] $netlist]
        foreach name [dict get $found defines] {
            lappend needed {*}[needs_of $found $name $netlist]
        }
        lappend needed {*}[needs_of $found {} $netlist]
    }
    set needed [lsort -unique $needed]
    set devices $needed

    # Files in section order, kept for what they define
    set kept {}
    set done {}
    while {[llength $needed] > 0} {
        set name [lindex $needed 0]
        set needed [lrange $needed 1 end]
        if {$name in $done} {
            continue
        }
        lappend done $name
        set owner ""
        foreach item $items {
            lassign $item kind path
            if {$kind eq "include" && $name in [dict get [model_file $path] defines]} {
                set owner $path
                break
            }
        }
        if {$owner eq ""} {
            error "device models: no file of section $section of $library defines $name"
        }
        if {$owner ni $kept} {
            lappend kept $owner
        }
        lappend needed {*}[needs_of [model_file $owner] $name $owner]
    }

    set lines [list "* Models of section $section for [join $devices {, }]"]
    foreach item $items {
        lassign $item kind value
        if {$kind eq "param"} {
            lappend lines $value
        } elseif {$value in $kept || [llength [dict get [model_file $value] defines]] == 0} {
            lappend lines ".include \"$value\""
        }
    }
    return [join $lines \n]
}
