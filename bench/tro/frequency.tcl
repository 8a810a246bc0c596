# ------------------------------------------------------------------------------
# frequency.tcl  TRO frequency at the accurate step, one code at one condition
# ------------------------------------------------------------------------------
# Every absolute TRO frequency (the path depth, the calibration, the track
# bench and the datasheet) comes from this deck writer. Each deck first
# probes code (0, 0): once at a 200 ps cap for 30 ns, and again at 1/50 of
# that first period. The step cap of the code's own run is the second
# probe's Length 0 period over cap_div. The probe is the same in every deck
# at one condition, so every code there shares one cap, which does not
# follow the code's own period (design review DR-16). The code then runs
# from rest (EN low at its operating point, EN rising at 0.2 ns), and its
# frequency is taken over one period between 50 % rising crossings of CLK
# after one settling period. CLK must cross 90 % and 10 % of the supply
# after the measured period. A window that holds too few crossings is run
# once more at three times its length; a second miss fails the run.

foreach part {{.. path ngspice.tcl} {.. options.tcl}} {
    source [file join [file dirname [file normalize [info script]]] {*}$part]
}

namespace eval trofreq {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]

    variable processes {tt ss ff sf fs}

    # Probe of code (0, 0), times in ns
    variable probe_cap    0.2
    variable probe_window 30.0
    variable probe_div    50

    # Step cap of the code's run: the Length 0 period over cap_div. The
    # second probe reads the period up to 1.2 % long (Nonaring critical-path
    # replica, section 7), so 205 keeps the cap at 1/200 or less of the
    # converged Length 0 period.
    variable cap_div 205

    # Settling and measured periods, and the CLK load in F
    variable settle   1
    variable measured 1
    variable load     30e-15

    # Period estimate in units of the (0, 0) period, for the window only:
    # each Length code adds length_unit and each sensitive pair sens_unit
    # (the extracted TRO's short form gives 0.24 and 0.15 at tt), and the
    # window holds settle + measured + window_spare estimated periods. The
    # 25 track runs of the CI run at 6d76fca needed 2.35 to 2.61 estimated
    # periods to the last crossing they measure (ss at 1.32 V the most), so
    # 0.8 leaves 7 % or more; a window that falls short is run again at three
    # times its length. The window ends the transient only: at tt, 1.2 V,
    # 27 C the four crossings came out equal to all seven printed digits at
    # spares of 1.2 and 0.8, for code (6, 5) at the accurate step and for
    # code (0, 0) at the short form's cap.
    variable length_unit  0.25
    variable sens_unit    0.16
    variable window_spare 0.8
    variable start        0.2
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
proc trofreq::settings {arguments} {
    variable root
    variable processes

    set settings [dict create corner "" process "" vdd "" temp "" dir "" header "" \
        netlist "" length "" sensitivity "" div "" probe ""]
    foreach {key name} {corner CORNER process PROCESS vdd VDD temp TEMP dir DIR
                        header HEADER netlist NETLIST} {
        if {[info exists ::env(SIGNOFF_$name)]} {
            dict set settings $key $::env(SIGNOFF_$name)
        }
    }
    set settings [options::parse $arguments $settings]

    set settings [spice::check_condition $settings $processes]
    foreach key {length sensitivity} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 0 || $value > 7} {
            error "$key must be a code from 0 to 7, not '$value' (-$key)"
        }
    }
    # -div sets another cap for a reference run; the accurate step is cap_div
    variable cap_div
    if {[dict get $settings div] eq ""} {
        dict set settings div $cap_div
    }
    set div [dict get $settings div]
    if {![string is integer -strict $div] || $div < 1} {
        error "div must be a positive integer, not '$div' (-div)"
    }
    # -probe gives the (0, 0) period in ns that a sweep of the same netlist
    # found at this condition, written as the probe prints it
    set probe [dict get $settings probe]
    if {$probe ne "" && (![regexp {^[0-9]+\.[0-9]+$} $probe] || $probe <= 0)} {
        error "probe must be a period in ns such as 4.71915, not '$probe' (-probe)"
    }
    if {[dict get $settings netlist] eq ""} {
        dict set settings netlist [file join $root build signoff tro netlists tro.spice]
    }
    if {![file isfile [dict get $settings netlist]]} {
        error "TRO netlist not found: [dict get $settings netlist] (SIGNOFF_NETLIST or -netlist; signoff writes the extracted one)"
    }
    if {[dict get $settings dir] eq ""} {
        dict set settings dir [file join $root build tro [run_name $settings]]
    }
    return $settings
}

# Folder name of one code at one condition, for example ss_1p08_125c_l7s7
proc trofreq::run_name {settings} {
    variable cap_div
    set volts [string map {. p} [format %.2f [dict get $settings vdd]]]
    set temp [string map {- m} [format %g [dict get $settings temp]]]
    set name [format %s_%s_%sc_l%ds%d [dict get $settings process] $volts $temp \
        [dict get $settings length] [dict get $settings sensitivity]]
    if {[dict get $settings div] != $cap_div} {
        append name _div[dict get $settings div]
    }
    return $name
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Levels of the six code inputs, LEN0 to LEN2 then SEN0 to SEN2, as 0 or 1
proc trofreq::code_bits {length sensitivity} {
    set bits {}
    foreach code [list $length $sensitivity] {
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend bits [expr {($code >> $bit) & 1}]
        }
    }
    return $bits
}

# Estimated period of a code in units of the (0, 0) period
proc trofreq::period_units {length sensitivity} {
    variable length_unit
    variable sens_unit
    set sensitive [expr {min($sensitivity, 4 + $length)}]
    return [expr {1.0 + $length_unit * $length + $sens_unit * $sensitive}]
}

# Control lines of one transient try at CAP over WINDOW (values or $
# variables): PREFIX names its measures, FOUND is 1 when every crossing was
# seen, and the window is added to the simulated time
proc trofreq::try_lines {cap window prefix first last} {
    return [list \
        "let x = $window" \
        "let y = \$simulated + 1e9 * x" \
        "set simulated = \"\$&y\"" \
        "save clk" \
        "tran $cap $window 0 $cap" \
        "let ${prefix}first = 0" \
        "let ${prefix}last = 0" \
        "let ${prefix}high = 0" \
        "let ${prefix}low = 0" \
        "meas tran ${prefix}first when v(clk)=\$v50 rise=$first" \
        "meas tran ${prefix}last when v(clk)=\$v50 rise=$last" \
        "meas tran ${prefix}high when v(clk)=\$v90 rise=$last" \
        "meas tran ${prefix}low when v(clk)=\$v10 fall=$last" \
        "let found = (${prefix}first gt 0) * (${prefix}last gt 0) * (${prefix}high gt 0) * (${prefix}low gt 0)"]
}

# Indents control lines by two spaces
proc trofreq::indent {lines} {
    return [lmap line $lines {string cat "  " $line}]
}

# Netlist, sources and load of a TRO deck, up to the control block
proc trofreq::circuit_lines {settings} {
    variable load
    variable start

    set lines [spice::model_lines $settings]
    lappend lines {*}[spice::solver_lines]

    # Plain Newton never finds the EN-low operating point, and gmin stepping
    # starts again from zero after it, so it is skipped
    lappend lines ".option noopiter"
    lappend lines ".include \"[file normalize [dict get $settings netlist]]\"" ""
    lappend lines "vsupply vdd  0 {vdd}" "vground vss  0 0"
    lappend lines "ven     en   0 pwl(0 0 ${start}n 0 [expr {$start + 0.02}]n {vdd})"
    foreach name {len0 len1 len2 sen0 sen1 sen2} {
        lappend lines [format "v%-6s %-4s 0 0" $name $name]
    }
    lappend lines "xtro    en len0 len1 len2 sen0 sen1 sen2 clk vdd vss tro"
    lappend lines "cload   clk vss $load" ""
    return $lines
}

# Control lines from the operating point to the probe of code (0, 0): a
# coarse try, once more at three times its window if it holds too few
# crossings, then one at 1/probe_div of the coarse period. Values that
# outlive a plot are kept in string variables; the probe's period is $probe.
proc trofreq::probe_lines {} {
    variable probe_cap
    variable probe_window
    variable probe_div
    variable start

    # The supply is read from its source: each transient runs its own
    # operating point, so none is run before the first
    set lines [list ".control"]
    lappend lines "let x = @vsupply\[dc\]" "set supply = \"\$&x\""
    foreach level {10 50 90} {
        lappend lines "let x = 0.$level * @vsupply\[dc\]" "set v$level = \"\$&x\""
    }
    lappend lines "set simulated = 0" ""

    set window [expr {3 * $probe_window}]
    lappend lines "* Probe of code (0, 0)"
    lappend lines {*}[try_lines ${probe_cap}e-9 ${probe_window}e-9 c 2 3]
    lappend lines "if found = 0"
    lappend lines {*}[indent [try_lines ${probe_cap}e-9 ${window}e-9 c 2 3]]
    lappend lines "end"
    lappend lines "let x = clast - cfirst" "set coarse = \"\$&x\""
    lappend lines "let x = \$coarse / $probe_div" "set pcap = \"\$&x\""
    lappend lines "let x = ${start}e-9 + 3.5 * \$coarse" "set pwin = \"\$&x\""
    lappend lines {*}[try_lines {$pcap} {$pwin} p 2 3]
    lappend lines "let x = plast - pfirst" "set probe = \"\$&x\""
    lappend lines "destroy all" ""
    return $lines
}

# Control lines that set the probe's period PROBE in ns in place of the two
# probe runs. The string is the one that the probe run would have set, so
# the cap and the window come out the same.
proc trofreq::given_probe_lines {probe} {
    set lines [list ".control"]
    lappend lines "let x = @vsupply\[dc\]" "set supply = \"\$&x\""
    foreach level {10 50 90} {
        lappend lines "let x = 0.$level * @vsupply\[dc\]" "set v$level = \"\$&x\""
    }
    lappend lines "set simulated = 0" ""
    lappend lines "* Probe of code (0, 0) from the sweep table"
    lappend lines "set probe = \"${probe}e-9\"" ""
    return $lines
}

# Control lines of one code's run from rest at the cap $probe / CAP_DIV,
# retried once at three times its window; the crossings are tfirst, tlast,
# thigh and tlow, and $retries is 1 when the retry ran
proc trofreq::code_lines {length sensitivity cap_div} {
    variable settle
    variable measured
    variable window_spare
    variable start

    set first [expr {$settle + 1}]
    set last [expr {$settle + $measured + 1}]
    set lines [list "* Code ($length, $sensitivity)"]
    foreach name {len0 len1 len2 sen0 sen1 sen2} bit [code_bits $length $sensitivity] {
        lappend lines "alter v$name dc = [expr {$bit ? {$supply} : 0}]"
    }
    set units [expr {($settle + $measured + $window_spare) * [period_units $length $sensitivity]}]
    lappend lines "let x = \$probe / $cap_div" "set cap = \"\$&x\""
    lappend lines "let x = ${start}e-9 + $units * \$probe" "set window = \"\$&x\""
    lappend lines {*}[try_lines {$cap} {$window} t $first $last]
    lappend lines "set retries = 0"
    lappend lines "if found = 0"
    lappend lines "  let x = 3 * \$window" "  set window = \"\$&x\""
    lappend lines {*}[indent [try_lines {$cap} {$window} t $first $last]]
    lappend lines "  set retries = 1"
    lappend lines "end"
    return $lines
}

proc trofreq::deck {settings} {
    set length [dict get $settings length]
    set sensitivity [dict get $settings sensitivity]

    set probe [dict get $settings probe]
    set lines [list "TRO at Length $length, Sensitivity $sensitivity, accurate step"]
    lappend lines {*}[circuit_lines $settings]
    if {$probe eq ""} {
        lappend lines {*}[probe_lines]
    } else {
        lappend lines {*}[given_probe_lines $probe]
    }

    # The code's run at the one cap of this condition
    lappend lines {*}[code_lines $length $sensitivity [dict get $settings div]]
    foreach {name value} {
        supply        $supply
        coarse_period $coarse
        probe_period  $probe
        cap           $cap
        t_first       $&tfirst
        t_last        $&tlast
        t_high        $&thigh
        t_low         $&tlow
        retries       $retries
        simulated     $simulated
    } {
        if {$name ni [names [expr {$probe ne ""}]]} {
            continue
        }
        lappend lines "echo \"$name = $value\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# Names that a deck prints; one given its probe prints no coarse period
proc trofreq::names {{given 0}} {
    set names {supply probe_period cap t_first t_last t_high t_low retries simulated}
    if {!$given} {
        lappend names coarse_period
    }
    return $names
}

# Frequency and run figures from the log of one deck, GIVEN 1 when the deck
# was given its probe
proc trofreq::figures {text vdd cap_div {given 0}} {
    variable measured

    set names [names $given]
    set values [spice::measures $text $names]
    spice::require $values $names "the TRO run"
    set supply [dict get $values supply]
    if {abs($supply - $vdd) > 1e-3} {
        error "supply in the TRO run is $supply V, not the $vdd V asked for"
    }
    set positive {probe_period cap t_first t_last t_high t_low}
    if {!$given} {
        lappend positive coarse_period
    }
    foreach name $positive {
        if {[dict get $values $name] <= 0} {
            error "the TRO run gives $name = [dict get $values $name]; CLK did not cross its levels in the window"
        }
    }
    set period [expr {([dict get $values t_last] - [dict get $values t_first]) / $measured}]
    if {$period <= 0} {
        error "the TRO run gives a period of $period s"
    }
    set probe [dict get $values probe_period]
    set cap [dict get $values cap]
    if {abs($cap * $cap_div / $probe - 1) > 1e-4} {
        error "the TRO run's cap $cap s is not the probe period $probe s over $cap_div"
    }
    return [dict create \
        f_tro_mhz [expr {1e-6 / $period}] \
        period_ns [expr {1e9 * $period}] \
        probe_period_ns [expr {1e9 * $probe}] \
        cap_ps [expr {1e12 * $cap}] \
        cap_over_period [expr {$period / $cap}] \
        retries [expr {int([dict get $values retries])}] \
        simulated_ns [dict get $values simulated]]
}

proc trofreq::run {settings} {
    set text [spice::simulate [dict get $settings dir] tro [deck $settings]]
    return [figures $text [dict get $settings vdd] [dict get $settings div] \
        [expr {[dict get $settings probe] ne ""}]]
}

proc trofreq::report {settings result} {
    puts [format "TRO at %s (%s), %.2f V, %g C, Length %d, Sensitivity %d" \
        [dict get $settings corner] [dict get $settings process] [dict get $settings vdd] \
        [dict get $settings temp] [dict get $settings length] [dict get $settings sensitivity]]
    puts [format "%-15s = %.4f" f_tro_mhz [dict get $result f_tro_mhz]]
    puts [format "%-15s = %.5f" period_ns [dict get $result period_ns]]
    puts [format "%-15s = %.5f" probe_period_ns [dict get $result probe_period_ns]]
    puts [format "%-15s = %.3f" cap_ps [dict get $result cap_ps]]
    puts [format "%-15s = %d" retries [dict get $result retries]]
    puts [format "%-15s = %.2f" simulated_ns [dict get $result simulated_ns]]
}

proc trofreq::main {arguments} {
    set settings [settings $arguments]
    report $settings [run $settings]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {trofreq::main $::argv} message]} {
        puts stderr "frequency: $message"
        exit 1
    }
}
