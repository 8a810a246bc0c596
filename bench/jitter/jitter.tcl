# ------------------------------------------------------------------------------
# jitter.tcl  Period jitter bench of the extracted TRO
# ------------------------------------------------------------------------------
# Run by signoff at tt (command bench, cell tro), or by hand on the netlist
# that signoff writes:
#     tclsh bench/jitter/jitter.tcl -corner tt -vdd 1.2 -temp 27 [-periods N]
#         [-scale 0] [-seed N] [-noise trnoise]
#
# Every loop net carries the Gaussian current source of its stage kind
# (bench/jitter/sources.tcl). -scale 0 keeps the sources and their steps
# but injects nothing, which gives the numerical floor at the same step.
# -noise trnoise swaps the held trrandom sources for trnoise of the same
# sigma and sample time; ngspice 45 ignores the seed for trnoise, so such a
# run is never repeated and stays outside CI.

source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval jitter {
    variable home $::loop::home
    variable root $::loop::root

    variable length      4
    variable sensitivity 4

    # Periods measured in CI, settling periods, the period estimate (ns) that
    # sets the window, the seed and the step cap. signoff's header sets seed
    # 1 and the first seed card of a deck wins, so a run by hand uses it too.
    # At a 20 ps cap the periods lost most of the noise (0.29 ps RMS against
    # 2.33 ps at 10 ps and 2.38 ps at 5 ps, eight periods, one seed), so the
    # cap is set by the noisy figure as well as by the floor. Nine periods
    # are the most that keep CI within its 40-minute design budget with the
    # 25 track runs, by the CI run at commit 78fd233 (Nonaring cell sheet,
    # section 7.6.3); the long form runs outside CI.
    variable periods   9
    variable settle    2
    variable period_ns 13.0
    variable seed      1
    variable cap       10e-12
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
proc jitter::settings {arguments} {
    variable root
    variable periods
    variable settle
    variable period_ns
    variable seed
    variable cap

    set settings [dict create corner "" process "" vdd "" temp "" dir "" header "" netlist "" \
        seed $seed periods $periods settle $settle period_ns $period_ns scale 1 cap $cap \
        noise trrandom table [file join $root bench jitter sources.tcl]]
    foreach {key name} {corner CORNER process PROCESS vdd VDD temp TEMP dir DIR header HEADER
                        netlist NETLIST seed SEED} {
        if {[info exists ::env(SIGNOFF_$name)] && $::env(SIGNOFF_$name) ne ""} {
            dict set settings $key $::env(SIGNOFF_$name)
        }
    }
    set settings [options::parse $arguments $settings]
    set settings [spice::check_condition $settings $::trofreq::processes]
    foreach {key least} {periods 2 settle 1 seed 1} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < $least} {
            error "$key must be an integer of $least or more, not '$value' (-$key)"
        }
    }
    foreach key {period_ns cap} {
        if {![model::positive [dict get $settings $key]]} {
            error "$key must be a positive number, not '[dict get $settings $key]' (-$key)"
        }
    }
    if {[dict get $settings noise] ni $::loop::noises} {
        error "noise must be [join $::loop::noises { or }], not '[dict get $settings noise]' (-noise)"
    }
    if {[dict get $settings netlist] eq ""} {
        dict set settings netlist [file join $root build signoff tro netlists tro.spice]
    }
    if {[dict get $settings dir] eq ""} {
        dict set settings dir [file join $root build jitter run]
    }
    return $settings
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# Rising crossings of CLK that the run measures, by count
proc jitter::crossings {settings} {
    set first [expr {[dict get $settings settle] + 1}]
    set last [expr {$first + [dict get $settings periods]}]
    set numbers {}
    for {set number $first} {$number <= $last} {incr number} {
        lappend numbers $number
    }
    return $numbers
}

# The window holds one period more than it measures: the CI run at 6d76fca
# (mean period 12.07 ns against the estimate of 13.0) reached its last
# crossing at 151.4 ns, 17.8 ns before a window of one spare period ends.
# That run's deck with the window cut from 182.2 to 169.2 ns gave the same
# eleven crossings to all seven printed digits: the window ends the
# transient, and the seeded sources draw the same values.
proc jitter::window_ns {settings} {
    set count [expr {[dict get $settings settle] + [dict get $settings periods] + 1}]
    return [expr {$::trofreq::start + $count * [dict get $settings period_ns]}]
}

# EXTRA control lines run after the crossings are measured
proc jitter::deck {settings body table {extra {}}} {
    variable length
    variable sensitivity
    set start $::trofreq::start
    set sample [dict get $table sample]

    set lines [list "Period jitter of the TRO at Length $length, Sensitivity $sensitivity"]
    lappend lines {*}[spice::model_lines $settings]
    lappend lines {*}[spice::solver_lines]
    lappend lines ".options seed=[dict get $settings seed]"
    lappend lines {*}[loop::circuit_lines $body $length $sensitivity \
        "pwl(0 0 ${start}n 0 [expr {$start + 0.02}]n {vdd})"] ""
    lappend lines {*}[loop::source_lines [loop::nets $length $sensitivity] \
        [dict get $table sources] $sample [dict get $settings scale] [dict get $settings noise]] ""

    # The supply is read from its source; the transient runs its own
    # operating point
    lappend lines ".control"
    lappend lines "let x = @vsupply\[dc\]" "set supply = \"\$&x\""
    lappend lines "let x = 0.5 * @vsupply\[dc\]" "set v50 = \"\$&x\""
    set saved clk
    if {[llength $extra]} {
        lappend saved {*}[dict keys [loop::nets $length $sensitivity]]
    }
    lappend lines "save $saved"
    set cap [dict get $settings cap]
    lappend lines "tran [format %g $cap] [window_ns $settings]n 0 [format %g $cap]"
    foreach number [crossings $settings] {
        lappend lines "meas tran c$number when v(clk)=\$v50 rise=$number"
    }
    lappend lines {*}$extra
    lappend lines "let x = length(time)" "set points = \"\$&x\""
    lappend lines "echo \"supply = \$supply\"" "echo \"points = \$points\""
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------
# Mean, RMS and uncertainty of the periods between successive crossings (s);
# at least COUNT periods must be found. The RMS is the sample standard
# deviation, and its uncertainty is about RMS / sqrt(2 (N - 1)).
proc jitter::statistics {times count} {
    foreach time $times {
        if {![model::number $time]} {
            error "crossing time '$time' is not a number"
        }
    }
    set found [expr {[llength $times] - 1}]
    if {$found < $count} {
        error "[expr {max($found, 0)}] periods found, fewer than the $count set"
    }
    return [spread [periods $times] $count]
}

# Periods between successive crossings, which must rise in time
proc jitter::periods {times} {
    set periods {}
    foreach one [lrange $times 0 end-1] two [lrange $times 1 end] {
        if {!($two > $one)} {
            error "crossings do not rise in time ($one then $two)"
        }
        lappend periods [expr {$two - $one}]
    }
    return $periods
}

# Mean, RMS and uncertainty of a list of at least COUNT periods
proc jitter::spread {periods count} {
    set found [llength $periods]
    if {$found < max($count, 2)} {
        error "$found periods found, fewer than the [expr {max($count, 2)}] needed"
    }
    set mean [expr {[tcl::mathop::+ {*}$periods] / double($found)}]
    set sum 0.0
    foreach period $periods {
        set sum [expr {$sum + ($period - $mean) ** 2}]
    }
    set rms [expr {sqrt($sum / ($found - 1))}]
    return [dict create periods $found mean $mean rms $rms \
        uncertainty [expr {$rms / sqrt(2.0 * ($found - 1))}]]
}

# Crossing times from a run's log, in order; a missing, failed or garbled
# measure is an error
proc jitter::times {text settings} {
    set names [lmap number [crossings $settings] {string cat c $number}]
    set values [spice::measures $text [concat $names supply points]]
    foreach name $names {
        if {[dict get $values $name] eq "failed"} {
            error "CLK crossing $name was not found in the window: fewer periods than the [dict get $settings periods] set"
        }
    }
    set supply [dict get $values supply]
    if {abs($supply - [dict get $settings vdd]) > 1e-3} {
        error "supply in the jitter run is $supply V, not the [dict get $settings vdd] V asked for"
    }
    return [list [lmap name $names {dict get $values $name}] [dict get $values points]]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
proc jitter::main {arguments} {
    variable length
    variable sensitivity
    set settings [settings $arguments]
    set table [sizing::read_table [dict get $settings table]]
    set dir [file normalize [dict get $settings dir]]
    file mkdir $dir
    set body [file join $dir body.spice]
    loop::write_body [loop::body [dict get $settings netlist]] $body

    puts [format "Jitter bench at %s (%s), %s V, %s C, Length %d, Sensitivity %d, seed %d, %s sources at scale %s" \
        [dict get $settings corner] [dict get $settings process] [dict get $settings vdd] \
        [dict get $settings temp] $length $sensitivity [dict get $settings seed] \
        [dict get $settings noise] [dict get $settings scale]]
    set started [clock milliseconds]
    set text [spice::simulate $dir jitter [deck $settings $body $table]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    lassign [times $text $settings] times points
    set found [statistics $times [dict get $settings periods]]
    set simulated [window_ns $settings]

    puts [format "%d periods after %d settling, step cap %g ps, sources held %g ps, %d time points, %.1f ns simulated in %.1f s (%.3f s/ns)" \
        [dict get $found periods] [dict get $settings settle] [expr {1e12 * [dict get $settings cap]}] \
        [expr {1e12 * [dict get $table sample]}] \
        [expr {int($points)}] $simulated $seconds [expr {$seconds / $simulated}]]
    figures $found
}

# The bench's figures, as signoff reads them
proc jitter::figures {found} {
    puts [format "period_rms_ps      = %.4f" [expr {1e12 * [dict get $found rms]}]]
    puts [format "rms_uncertainty_ps = %.4f" [expr {1e12 * [dict get $found uncertainty]}]]
    puts [format "period_mean_ns     = %.5f" [expr {1e9 * [dict get $found mean]}]]
    puts [format "periods            = %d" [dict get $found periods]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {jitter::main $::argv} message]} {
        puts stderr "jitter: $message"
        exit 1
    }
}
