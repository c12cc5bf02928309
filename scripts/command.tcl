# helpers of the command benches: their environment from signoff and their input files
#
# a script sets command::name to the bench's name, which prefixes its messages, and imports
# fail, require_env, read_text and require_cells

namespace eval command {
    variable name command
    namespace export fail require_env read_text require_cells
}

proc command::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

proc command::require_env {variable_name} {
    if {![info exists ::env($variable_name)] || $::env($variable_name) eq ""} {
        fail "$variable_name is not set"
    }
    return $::env($variable_name)
}

proc command::read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc command::require_cells {netlist cells} {
    foreach cell $cells {
        if {![regexp -nocase "\\.subckt\\s+$cell\\s" $netlist]} {
            fail "the netlist has no $cell subcircuit"
        }
    }
}
