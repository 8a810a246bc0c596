# ------------------------------------------------------------------------------
# rules.tcl  SG13G2 layout rule values for the generators
# ------------------------------------------------------------------------------
# Each value is in um, under its rule name, with the section of the document
# "SG13G2 Layout Rules" (IHP open PDK, rev. 0.4) that gives it.

namespace eval nonaring {
    variable rules

    #        rule     value   section
    foreach {name value section} {
        grid      0.005  3.1
        NW.c      0.31   5.1
        NW.e      0.24   5.1
        NW.f      0.24   5.1
        Act.a     0.15   5.5
        Act.b     0.21   5.5
        Gat.a1    0.13   5.8
        Gat.a2    0.13   5.8
        Gat.b     0.18   5.8
        Gat.c     0.18   5.8
        Gat.d     0.07   5.8
        pSD.j     0.30   5.10
        Cnt.a     0.16   5.14
        Cnt.b     0.18   5.14
        Cnt.c     0.07   5.14
        Cnt.d     0.07   5.14
        Cnt.e     0.14   5.14
        Cnt.f     0.11   5.14
        M1.a      0.16   5.16
        M1.b      0.18   5.16
        M1.c1     0.05   5.16
        M1.d      0.09   5.16
        M1.e      0.22   5.16
        Mn.a      0.20   5.17
        Mn.b      0.21   5.17
        Mn.c      0.005  5.17
        Mn.c1     0.05   5.17
        Mn.d      0.144  5.17
        V1.a      0.19   5.19
        V1.b      0.22   5.19
        V1.c      0.01   5.19
        V1.c1     0.05   5.19
        Vn.a      0.19   5.20
        Vn.b      0.22   5.20
        Vn.c      0.005  5.20
        Vn.c1     0.05   5.20
        LU.b      20.0   7.2.2
    } {
        set rules($name) [list $value $section]
    }
}

# Rule value in um
proc nonaring::rule_um {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "nonaring: no rule named $name"
    }
    return [lindex $rules($name) 0]
}

# Rule value in grid units of 5 nm
proc nonaring::rule {name} {
    return [expr {int(round([rule_um $name] / [rule_um grid]))}]
}

# Area rule in square grid units
proc nonaring::area_rule {name} {
    set grid [rule_um grid]
    return [expr {int(ceil([rule_um $name] / ($grid * $grid) - 1e-6))}]
}

# Section of the rules document that gives a rule
proc nonaring::rule_section {name} {
    variable rules
    if {![info exists rules($name)]} {
        error "nonaring: no rule named $name"
    }
    return [lindex $rules($name) 1]
}
