# ------------------------------------------------------------------------------
# sizing.tcl  Noise source of each loop stage kind from .noise
# ------------------------------------------------------------------------------
# tclsh bench/jitter/sizing.tcl [-netlist FILE] [-dir FOLDER] [-out FILE]
# tclsh bench/jitter/sizing.tcl -match KIND [-window NS] [-seed N]
#
# Each stage is held in place in the extracted TRO at Length 4, Sensitivity
# 4, with EN high: a source on its input net sets the trip voltage (where
# the output equals the input) and opens the loop there, so the output keeps
# its own wires and loads. ngspice's transient carries no device noise, so
# each loop net gets a Gaussian current source whose power in the band below
# equals the .noise figure through the same output impedance. The sources
# are trrandom rather than trnoise, because ngspice 45 seeds trnoise from
# its process id, and a bench must repeat with its seed.

source [file join [file dirname [file normalize [info script]]] loop.tcl]

namespace eval sizing {
    variable home $::loop::home
    variable root $::loop::root

    variable length      4
    variable sensitivity 4

    # Stage of each kind: the net held at the trip voltage, the output and
    # the net where the match cuts the chain after the stage. The sensitive
    # stage is the last of its row, so that the nominal stage after it is
    # driven well past its own trip: with F3 held, F4 sat near its trip too
    # and no operating point converged within ten minutes.
    #
    # With f5 held at the nominal trip, F7 and F8 sit in their linear range
    # as well. A flip of the chain reaches r7 and r6, whose wires couple
    # back into f6 (0.15 and 0.90 fF), and the chain then oscillates by
    # itself in bursts about 8 ns apart. The match therefore holds r8 at its
    # operating point, in its .noise run as well as in its transient.
    variable stages {
        nominal   {input f5 output f6 cut r8}
        sensitive {input f3 output f4 cut {}}
        nand      {input r1 output f0 cut {}}
    }

    # Source sample time and the band it covers, in s and Hz. Noise well
    # below the oscillation frequency (about 80 MHz here) moves successive
    # edges together and hardly changes one period, so the band starts there.
    # Its top, 1 / (2 sample), lies far above every stage's output pole.
    variable sample    50e-12
    variable band_low  80e6
    variable points    10

    # Trip search: a coarse sweep, then one across two of its steps
    variable coarse_step 5e-3
    variable fine_step   1e-4

    # A cut net must sit within this share of the supply from a rail
    variable cut_margin 0.05
}

proc sizing::band_high {} {
    variable sample
    return [expr {0.5 / $sample}]
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
proc sizing::settings {arguments} {
    variable root
    set settings [dict create corner "" process tt vdd 1.2 temp 27 header "" \
        netlist [file join $root build signoff tro netlists tro.spice] \
        dir [file join $root build jitter sizing] \
        out [file join $root bench jitter sources.tcl] match "" window 1000 seed 1]
    set settings [options::parse $arguments $settings]
    set settings [spice::check_condition $settings $::trofreq::processes]
    set match [dict get $settings match]
    if {$match ne "" && $match ni $::loop::kinds} {
        error "-match takes a stage kind ([join $::loop::kinds {, }]), not '$match'"
    }
    if {![model::positive [dict get $settings window]]} {
        error "-window must be a positive number of ns, not '[dict get $settings window]'"
    }
    set seed [dict get $settings seed]
    if {![string is integer -strict $seed] || $seed < 1} {
        error "-seed must be an integer of 1 or more, not '$seed'"
    }
    return $settings
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# Circuit of one kind's deck: the flat TRO at the code, its input net held
# by vforce at TRIP, a test current iprobe into its output net, and HOLDS,
# pairs of a net and the level it is held at
proc sizing::circuit_lines {settings kind body trip {holds {}}} {
    variable stages
    variable length
    variable sensitivity

    set input [dict get $stages $kind input]
    set output [dict get $stages $kind output]

    # ngspice's noise analysis refuses KLU, so these decks keep the default
    # solver, which runs the typical corner at 27 C without trouble
    set lines [spice::model_lines $settings]
    lappend lines {*}[loop::circuit_lines $body $length $sensitivity "{vdd}"]
    lappend lines "vforce  $input vss dc $trip ac 1"
    lappend lines "iprobe  vss $output dc 0 ac 0"
    foreach {net level} $holds {
        if {![model::number $level]} {
            error "hold level of net $net must be a number, not '$level'"
        }
        lappend lines [format "vhold_%-3s %-4s vss dc %s" $net $net $level]
    }
    lappend lines ""
    return $lines
}

# Trip voltage, where the output equals the input: a coarse sweep, then one
# across two of its steps. ngspice gave no noise figures after a DC sweep in
# the same run, so the trip is found in a deck of its own.
proc sizing::trip_deck {settings kind body} {
    variable stages
    variable coarse_step
    variable fine_step

    set input [dict get $stages $kind input]
    set output [dict get $stages $kind output]
    set lines [list "Trip voltage of the $kind loop stage"]
    lappend lines {*}[circuit_lines $settings $kind $body 0]
    lappend lines ".control" "op"
    lappend lines "let x = v(vdd)" "set supply = \"\$&x\""
    lappend lines "dc vforce 0 \$supply $coarse_step"
    lappend lines "let gap = v($output) - v($input)"
    lappend lines "meas dc coarse when gap=0"
    lappend lines "let x = coarse - 2 * $coarse_step" "set low = \"\$&x\""
    lappend lines "let x = coarse + 2 * $coarse_step" "set high = \"\$&x\""
    lappend lines "dc vforce \$low \$high $fine_step"
    lappend lines "let gap = v($output) - v($input)"
    lappend lines "meas dc trip when gap=0"
    lappend lines "echo \"supply = \$supply\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Control lines that check the stage's operating point at its trip
proc sizing::settled_lines {kind} {
    variable stages
    set output [dict get $stages $kind output]
    return [list ".control" "op" "let x = v(vdd)" "set supply = \"\$&x\"" \
        "let x = v($output)" "set settled = \"\$&x\""]
}

# .noise and the two AC runs of one kind: the output noise spectrum, the
# output impedance seen by iprobe and the stage's gain
proc sizing::deck {settings kind body trip {holds {}}} {
    variable stages
    variable band_low
    variable points

    set output [dict get $stages $kind output]
    set sweep "dec $points $band_low [band_high]"
    set lines [list "Noise of the $kind loop stage at its trip point"]
    lappend lines {*}[circuit_lines $settings $kind $body $trip $holds]
    lappend lines {*}[settled_lines $kind]
    lappend lines "noise v($output) vforce $sweep"
    lappend lines "setplot noise1" "wrdata spectrum.txt onoise_spectrum"
    lappend lines "setplot noise2" "let x = onoise_total" "set total = \"\$&x\""
    lappend lines "alter vforce acmag = 0" "alter iprobe acmag = 1"
    lappend lines "ac $sweep" "wrdata impedance.txt mag(v($output))"
    lappend lines "alter vforce acmag = 1" "alter iprobe acmag = 0"
    lappend lines "ac $sweep" "meas ac lowgain find vm($output) at=$band_low"
    lappend lines "let x = lowgain" "set gain = \"\$&x\""
    foreach {name value} {supply $supply settled $settled total $total gain $gain} {
        lappend lines "echo \"$name = $value\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# Transient of one kind held at its trip with its own source only, from 5
# ns on, at a tenth of the source's sample time: the output's variance, and
# the part of it in the band from the output's spectrum
proc sizing::match_deck {settings kind body trip sigma window {holds {}}} {
    variable stages
    variable sample
    variable band_low

    set output [dict get $stages $kind output]
    set lines [list "Output spread of the $kind loop stage with its noise source"]
    lappend lines ".options seed=[dict get $settings seed]"
    lappend lines {*}[circuit_lines $settings $kind $body $trip $holds]
    lappend lines {*}[loop::source_lines [list $output $kind] [dict create $kind $sigma] $sample]
    lappend lines {*}[settled_lines $kind]
    set stop [expr {5 + $window}]
    set step [format %g [expr {$sample / 10}]]
    lappend lines "save $output" "tran $step ${stop}n 5n $step" "linearize v($output)"
    lappend lines "let spread = v($output) - mean(v($output))"
    lappend lines "let x = mean(spread * spread)" "set variance = \"\$&x\""
    lappend lines "set specwindow = none" "fft spread" "let power = mag(spread) ^ 2"
    lappend lines "let inside = (frequency ge $band_low) * (frequency le [band_high])"
    lappend lines "let x = mean(power * inside) / mean(power * (frequency gt 0))" "set share = \"\$&x\""
    foreach {name value} {supply $supply settled $settled variance $variance share $share} {
        lappend lines "echo \"$name = $value\""
    }
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# ------------------------------------------------------------------------------
# Spectra
# ------------------------------------------------------------------------------
# Pairs {frequency value} from a wrdata file of one real vector
proc sizing::read_spectrum {file} {
    if {![file isfile $file]} {
        error "spectrum not written: $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set pairs {}
    foreach line [split [string trim $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![model::number [lindex $words 0]] ||
            ![model::number [lindex $words 1]]} {
            error "cannot parse line '$line' of $file"
        }
        lappend pairs $words
    }
    if {[llength $pairs] < 2} {
        error "$file holds [llength $pairs] points, too few to integrate"
    }
    return $pairs
}

# Integral of a positive density over frequency, as a power law between points
proc sizing::integrate {pairs} {
    set total 0.0
    foreach one [lrange $pairs 0 end-1] two [lrange $pairs 1 end] {
        lassign $one f1 y1
        lassign $two f2 y2
        if {!($f1 > 0) || !($f2 > $f1)} {
            error "frequencies must rise from above 0, not $f1 then $f2"
        }
        if {!($y1 > 0) || !($y2 > 0)} {
            error "density must be positive, not $y1 and $y2"
        }
        set ratio [expr {$f2 / $f1}]
        set slope [expr {log($y2 / $y1) / log($ratio)}]
        if {abs($slope + 1) < 1e-9} {
            set total [expr {$total + $y1 * $f1 * log($ratio)}]
        } else {
            set total [expr {$total + $y1 * $f1 / ($slope + 1) * (pow($ratio, $slope + 1) - 1)}]
        }
    }
    return $total
}

# Squares of a spectrum's values
proc sizing::squared {pairs} {
    return [lmap pair $pairs {list [lindex $pair 0] [expr {[lindex $pair 1] ** 2}]}]
}

# Source of one kind from its output noise and impedance spectra (V/rtHz and
# ohm, each on its own grid over the band): the band's output noise power
# over the band's integral of |Z|^2 is the white current density, and a
# source held for SAMPLE with standard deviation sigma has 2 sigma^2 SAMPLE
# below 1/(2 SAMPLE)
proc sizing::sized {noise impedance sample} {
    foreach {name pairs} [list noise $noise impedance $impedance] {
        lassign [lindex $pairs 0] low
        lassign [lindex $pairs end] high
        dict set ends $name [list $low $high]
    }
    lassign [dict get $ends noise] low high
    lassign [dict get $ends impedance] other_low other_high
    if {abs($low / $other_low - 1) > 1e-6 || $high / $other_high > 1.3 || $other_high / $high > 1.3} {
        error [format "noise spans %g to %g Hz and impedance %g to %g Hz, not one band" \
            $low $high $other_low $other_high]
    }
    set power [integrate [squared $noise]]
    set area [integrate [squared $impedance]]
    set density [expr {$power / $area}]
    set sigma [expr {sqrt($density / (2.0 * $sample))}]
    set edge [expr {([lindex $noise 0 1] / [lindex $impedance 0 1]) ** 2}]
    return [dict create power $power volts [expr {sqrt($power)}] area $area density $density \
        sigma $sigma edge $edge]
}

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
proc sizing::check_supply {values settings what} {
    set supply [dict get $values supply]
    if {abs($supply - [dict get $settings vdd]) > 1e-3} {
        error "supply in $what is $supply V, not [dict get $settings vdd] V"
    }
}

proc sizing::check_settled {values trip kind} {
    set settled [dict get $values settled]
    if {abs($settled - $trip) > 2e-3} {
        error "the $kind stage settles at $settled V with its input at $trip V, not at its trip point"
    }
}

# Operating point of the cut net with the stage at its trip
proc sizing::cut_deck {settings kind body trip} {
    variable stages
    set cut [dict get $stages $kind cut]
    set lines [list "Level of net $cut after the $kind loop stage at its trip"]
    lappend lines {*}[circuit_lines $settings $kind $body $trip]
    lappend lines ".control" "op" "let x = v(vdd)" "set supply = \"\$&x\""
    lappend lines "let x = v($cut)" "set level = \"\$&x\""
    lappend lines "echo \"supply = \$supply\"" "echo \"level = \$level\"" "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# The cut must lie where the chain has left its linear range, within
# cut_margin of the supply from a rail, so that holding it changes little
proc sizing::check_cut {net level supply} {
    variable cut_margin
    if {![model::number $level]} {
        error "level of cut net $net is not a number: '$level'"
    }
    set gap [expr {min(abs($level), abs($supply - $level)) / $supply}]
    if {$gap > $cut_margin} {
        error [format "cut net %s sits at %.4g V, %.1f %% of the supply from a rail, over %g %%" \
            $net $level [expr {100 * $gap}] [expr {100 * $cut_margin}]]
    }
}

proc sizing::run_kind {settings kind body} {
    variable sample
    set dir [file join [dict get $settings dir] $kind]
    set text [spice::simulate $dir trip [trip_deck $settings $kind $body]]
    set values [spice::measures $text {supply trip}]
    spice::require $values {supply trip} "the $kind trip run"
    check_supply $values $settings "the $kind trip run"
    set trip [dict get $values trip]

    set names {supply settled total gain}
    set text [spice::simulate $dir noise [deck $settings $kind $body $trip]]
    set values [spice::measures $text $names]
    spice::require $values $names "the $kind noise run"
    check_supply $values $settings "the $kind noise run"
    check_settled $values $trip $kind

    set noise [read_spectrum [file join $dir spectrum.txt]]
    set impedance [read_spectrum [file join $dir impedance.txt]]
    set result [sized $noise $impedance $sample]
    set total [dict get $values total]
    if {abs([dict get $result volts] / $total - 1) > 0.02} {
        error "the $kind band noise [dict get $result volts] V differs from ngspice's total $total V by over 2 %"
    }
    dict set result trip $trip
    dict set result total $total
    dict set result gain [dict get $values gain]
    dict set result impedance [lindex $impedance 0 1]
    return $result
}

# The generated source table that the jitter bench reads
proc sizing::write_table {settings results arguments} {
    variable sample
    variable band_low
    set lines [list \
        "# [string repeat - 78]" \
        "# sources.tcl  Noise source of each loop stage kind" \
        "# [string repeat - 78]" \
        "# generated by the command below at revision [options::revision $::loop::root]; do not edit" \
        [string trimright "# command tclsh bench/jitter/sizing.tcl [join $arguments]"] \
        "# at [dict get $settings process], [dict get $settings vdd] V, [dict get $settings temp] C, Length 4, Sensitivity 4, extracted TRO" \
        "" \
        "set sample $sample" \
        "set band   {[format %g $band_low] [format %g [band_high]]}" \
        ""]
    foreach {name key format} {
        sources     sigma     %.5g
        noise_volts volts     %.5g
        trip_volts  trip      %.5f
        density     density   %.5g
        edge        edge      %.5g
        gain        gain      %.4f
        impedance   impedance %.5g
    } {
        lappend lines "set $name {"
        foreach kind $::loop::kinds {
            lappend lines [format "    %-9s $format" $kind [dict get $results $kind $key]]
        }
        lappend lines "}"
    }
    set channel [open [dict get $settings out] w]
    puts $channel [join $lines \n]
    close $channel
}

# Table written by write_table, as a dict of its variables
proc sizing::read_table {path} {
    set table [options::read_variables $path "noise source table" \
        {sample band sources noise_volts trip_volts}]
    if {![model::positive [dict get $table sample]]} {
        error "noise source table $path: sample time '[dict get $table sample]' is not a positive number"
    }
    foreach name {sources noise_volts trip_volts} {
        if {[catch {dict size [dict get $table $name]}]} {
            error "noise source table $path: $name is not a list of kinds and values"
        }
        foreach kind $::loop::kinds {
            if {![dict exists $table $name $kind] ||
                ![model::positive [dict get $table $name $kind]]} {
                error "noise source table $path: $name has no positive value for $kind"
            }
        }
    }
    return $table
}

proc sizing::main {arguments} {
    set settings [settings $arguments]
    dict set settings dir [file normalize [dict get $settings dir]]
    file mkdir [dict get $settings dir]
    set body [file join [dict get $settings dir] body.spice]
    loop::write_body [loop::body [dict get $settings netlist]] $body

    set kind [dict get $settings match]
    if {$kind ne ""} {
        match $settings $kind $body
        return
    }
    set results [dict create]
    foreach kind $::loop::kinds {
        set started [clock milliseconds]
        set result [run_kind $settings $kind $body]
        dict set results $kind $result
        puts [format "%-9s trip %.4f V, gain %.2f, |Z| %.4g ohm, band noise %.4g V (ngspice %.4g V), density %.4g A2/Hz (%.4g at the band's edge), sigma %.4g A, %.1f s" \
            $kind [dict get $result trip] [dict get $result gain] [dict get $result impedance] \
            [dict get $result volts] [dict get $result total] [dict get $result density] \
            [dict get $result edge] [dict get $result sigma] \
            [expr {([clock milliseconds] - $started) / 1000.0}]]
    }
    write_table $settings $results $arguments
    puts "wrote [dict get $settings out]"
}

# The single-stage match: the transient's output variance against the band
# noise of the table, or where the stage has a cut, against the band noise
# of a .noise run with the same net held
proc sizing::match {settings kind body} {
    variable sample
    variable stages
    set table [read_table [dict get $settings out]]
    set sigma [dict get $table sources $kind]
    set expected [dict get $table noise_volts $kind]
    set window [dict get $settings window]
    set started [clock milliseconds]
    set trip [dict get $table trip_volts $kind]
    set dir [file join [dict get $settings dir] match_$kind]

    set holds {}
    set cut [dict get $stages $kind cut]
    if {$cut ne ""} {
        set text [spice::simulate $dir cut [cut_deck $settings $kind $body $trip]]
        set values [spice::measures $text {supply level}]
        check_supply $values $settings "the $kind cut run"
        check_cut $cut [dict get $values level] [dict get $values supply]
        set holds [list $cut [dict get $values level]]

        set names {supply settled total gain}
        set text [spice::simulate $dir noise [deck $settings $kind $body $trip $holds]]
        set values [spice::measures $text $names]
        spice::require $values $names "the $kind noise run with $cut held"
        check_supply $values $settings "the $kind noise run with $cut held"
        check_settled $values $trip $kind
        set held [sized [read_spectrum [file join $dir spectrum.txt]] \
            [read_spectrum [file join $dir impedance.txt]] $sample]
        puts [format "%s stage with %s held at %.5g V: .noise %.4g V in the band (table %.4g V), density %.4g A2/Hz (source %.4g)" \
            $kind $cut [lindex $holds 1] [dict get $held volts] $expected \
            [dict get $held density] [expr {2 * $sigma ** 2 * [dict get $table sample]}]]
        set expected [dict get $held volts]
    }

    set deck [match_deck $settings $kind $body $trip $sigma $window $holds]
    set text [spice::simulate $dir match $deck]
    set names {supply settled variance share}
    set values [spice::measures $text $names]
    spice::require $values $names "the $kind match run"
    check_supply $values $settings "the $kind match run"
    check_settled $values $trip $kind
    set band [expr {[dict get $values variance] * [dict get $values share]}]
    set ratio [expr {$band / $expected ** 2}]
    puts [format "%s stage at %.4f V, seed %d: transient output %.4g V RMS over %g ns, %.4g V in the band, .noise %.4g V in the band, variance ratio %.3f, %.1f s" \
        $kind $trip [dict get $settings seed] [expr {sqrt([dict get $values variance])}] $window \
        [expr {sqrt($band)}] $expected $ratio [expr {([clock milliseconds] - $started) / 1000.0}]]
    puts [format "variance_ratio = %.4f" $ratio]
    if {abs($ratio - 1) > 0.2} {
        error "the transient's output variance in the band is [format %.3f $ratio] times the .noise figure, outside 20 %"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {sizing::main $::argv} message]} {
        puts stderr "sizing: $message"
        exit 1
    }
}
