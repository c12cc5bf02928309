# merging the fingers of the extracted core

source [file join $root scripts merge_fingers.tcl]

# three fingers of one device, the middle one written with drain and source the other way
# round, a finger of another length, and a capacitor
set fingers_netlist ".subckt core a b c avss
X1 a g b avss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X2 b g a avss sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=10u l=0.5u pre_layout=0
X3 a g b avss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=0.5u pre_layout=0
X4 a g b avss sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=10u l=1u pre_layout=0
Cw1 a b 1.5e-16
.ends core"

set merged [split [fingers::merge $fingers_netlist] \n]

check::case merge_fingers_widths_summed {
    check::same [lindex $merged 1] "X1 a g b avss sg13_hv_nmos w=3e-05 l=5e-07 ng=3 ad=9e-12 as=1.1e-11 pd=1.2e-05 ps=1.4e-05 pre_layout=0"
}

check::case merge_fingers_other_length_kept {
    check::same [lindex $merged 2] "X4 a g b avss sg13_hv_nmos w=1e-05 l=1e-06 ng=1 ad=1e-12 as=3e-12 pd=2e-06 ps=4e-06 pre_layout=0"
}

check::case merge_fingers_capacitor_copied {
    check::same [lindex $merged 3] "Cw1 a b 1.5e-16"
}

check::case merge_fingers_garbled_parameter_fails {
    check::errors {fingers::merge "X1 a g b avss sg13_hv_nmos w=10x l=0.5u"} "*not a number*"
}

check::case merge_fingers_missing_width_fails {
    check::errors {fingers::merge "X1 a g b avss sg13_hv_nmos l=0.5u"} "*no w*"
}
