###########################################################################
# args.test: shared argument parser
###########################################################################

source [file join [file dirname [file normalize [info script]]] setup.tcl]

feint::define_cmd_args "fe_demo" {[-corner name] [-quiet] cells}

test parse-keys-flags-rest {keys, flags and the rest are separated} -body {
    set arguments {-corner tt -quiet inv_1}
    feint::parse_key_args fe_demo arguments keys {-corner} flags {-quiet}
    list $keys $flags $arguments
} -result {{-corner tt} {-quiet 1} inv_1}

test parse-unknown-option {an unknown option names the usage} -body {
    set arguments {-cornr tt}
    feint::parse_key_args fe_demo arguments keys {-corner} flags {-quiet}
} -returnCodes error -result {fe_demo: unknown option -cornr; usage: fe_demo [-corner name] [-quiet] cells}

test parse-key-without-value {a key at the end without a value fails} -body {
    set arguments {-corner}
    feint::parse_key_args fe_demo arguments keys {-corner} flags {}
} -returnCodes error -match glob -result {fe_demo: -corner needs a value*}

test parse-negative-number {a negative number is a value, not an option} -body {
    set arguments {-1.5}
    feint::parse_key_args fe_demo arguments keys {} flags {}
    set arguments
} -result {-1.5}

test write-file-makes-folder {written lines come back as they were, in a folder made for them} -body {
    set path [file join [scratch_dir write-file] deeper report.txt]
    feint::write_file $path {first {second line}}
    feint::read_file $path written
} -result "first\nsecond line\n"

test write-file-unwritable {a path under a plain file fails} -body {
    set folder [scratch_dir write-blocked]
    feint::write_file [file join $folder taken] {x}
    feint::write_file [file join $folder taken report.txt] {y}
} -returnCodes error -match glob -result {can't create directory*}

cleanupTests
