package provide jersigma::model 1.0

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable ratio 32
    variable most_points 64
    # in the order that model/modulator.sv reads them
    variable keys {
        cs1 cf1 cp1 cdac1 q1 gain1_v gain1 settle1 clip1
        cs2 cf2 cp2 cdac2 q2 gain2_v gain2 settle2 clip2
        trips ktc_rms thermal_rms flicker_rms seed
    }
}

# the loop of nominal capacitors, infinite gain, ideal settling, no clip and no noise
proc model::ideal_parameters {} {
    # one mim unit at the kit's nominal 2 fF/um^2 with its 0.15 um edge growth: 10.15^2 * 2 fF for the
    # 10 x 10 um unit of integ1, 3.65^2 * 2 fF for the 3.5 x 3.5 um unit of integ2
    set unit1 206e-15
    set half2 26.6e-15
    # thresholds midway between the eight levels of the 0.8 V differential full scale, 1.6 V / 7 apart
    set trips {}
    for {set i 0} {$i < 7} {incr i} {
        lappend trips [expr {($i - 3) * (1.6 / 7.0)}]
    }
    # each dac unit's bottom plate moves 0.4 V, from vcm to a reference; integ2 has two units a bit a side
    return [dict create \
        cs1 [expr {7 * $unit1}] cf1 [expr {14 * $unit1}] cp1 0.0 cdac1 [expr {7 * $unit1}] \
        q1 [lrepeat 14 [expr {$unit1 * 0.4}]] \
        gain1_v {0.0} gain1 {1e15} settle1 0.0 clip1 1e3 \
        cs2 [expr {14 * $half2}] cf2 [expr {7 * $half2}] cp2 0.0 cdac2 [expr {14 * $half2}] \
        q2 [lrepeat 14 [expr {2 * $half2 * 0.4}]] \
        gain2_v {0.0} gain2 {1e15} settle2 0.0 clip2 1e3 \
        trips $trips ktc_rms 0.0 thermal_rms 0.0 flicker_rms 0.0 seed 1]
}

# parameter checks

proc model::numbers {name values count} {
    if {[catch {llength $values} length] || $length != $count} {
        error "model: $name needs $count values, has '$values'"
    }
    foreach value $values {
        if {![measure::number $value]} {
            error "model: $name holds '$value', not a number"
        }
    }
}

proc model::least {name value bound} {
    if {$value < $bound} {
        error "model: $name is $value, below $bound"
    }
}

proc model::ascending {name values} {
    foreach a [lrange $values 0 end-1] b [lrange $values 1 end] {
        if {$b <= $a} {
            error "model: $name must ascend, has $a then $b"
        }
    }
}

proc model::check_parameters {parameters} {
    variable keys
    variable most_points
    if {[catch {dict size $parameters}]} {
        error "model: the parameters are no dict"
    }
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            error "model: parameter '$key' is missing"
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni $keys} {
            error "model: '$key' is no parameter of the model"
        }
    }

    foreach n {1 2} {
        foreach key [list cs$n cf$n cp$n cdac$n settle$n clip$n] {
            numbers $key [dict get $parameters $key] 1
        }
        foreach key [list cs$n cp$n cdac$n settle$n] {
            least $key [dict get $parameters $key] 0
        }
        foreach key [list cf$n clip$n] {
            if {[dict get $parameters $key] <= 0} {
                error "model: $key must be positive"
            }
        }
        if {[dict get $parameters settle$n] >= 1} {
            error "model: settle$n must be below 1"
        }
        numbers q$n [dict get $parameters q$n] 14

        set curve [dict get $parameters gain${n}_v]
        if {[catch {llength $curve} points] || $points < 1 || $points > $most_points} {
            error "model: gain${n}_v needs 1 to $most_points points"
        }
        numbers gain${n}_v $curve $points
        ascending gain${n}_v $curve
        numbers gain$n [dict get $parameters gain$n] $points
        foreach value [dict get $parameters gain$n] {
            if {$value <= 0} {
                error "model: gain$n holds $value, not a positive gain"
            }
        }
    }

    numbers trips [dict get $parameters trips] 7
    ascending trips [dict get $parameters trips]
    foreach key {ktc_rms thermal_rms flicker_rms} {
        numbers $key [dict get $parameters $key] 1
        least $key [dict get $parameters $key] 0
    }
    set seed [dict get $parameters seed]
    if {![string is integer -strict $seed] || $seed < 0 || $seed > 0x7fffffff} {
        error "model: seed '$seed' is no integer from 0 to 2^31 - 1"
    }
}

# one line a parameter: name, count, values
proc model::write_parameters {parameters path} {
    variable keys
    check_parameters $parameters
    set lines {}
    foreach key $keys {
        set values [dict get $parameters $key]
        set line [list $key [llength $values]]
        foreach value $values {
            lappend line [format %.17g $value]
        }
        lappend lines [join $line " "]
    }
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# running Icarus

proc model::run {what args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        error "model: $what failed: $output"
    }
    foreach pattern {{\merror\M} {\mfatal\M} {\msorry\M}} {
        if {[regexp -nocase -line -- "^.*$pattern.*$" $output line]} {
            error "model: $what reported '$line'"
        }
    }
    return $output
}

proc model::sources {} {
    variable root
    set files [lsort [glob -nocomplain -directory [file join $root model] *.sv]]
    lappend files {*}[lsort [glob -nocomplain -directory [file join $root rtl] *.sv]]
    if {[llength $files] < 2} {
        error "model: no SystemVerilog sources under $root"
    }
    return $files
}

# compiled once a folder, and again when a source is newer than the image
proc model::compile {dir} {
    file mkdir $dir
    set image [file join $dir model.vvp]
    set files [sources]
    set stale [expr {![file exists $image]}]
    foreach path $files {
        if {!$stale && [file mtime $path] >= [file mtime $image]} { set stale 1 }
    }
    if {$stale} {
        file delete $image
        run iverilog iverilog -g2012 -s bench -o $image {*}$files
    }
    return $image
}

proc model::read_numbers {path kind count columns} {
    if {![file readable $path]} {
        error "model: the run wrote no $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    set lines [split [string trimright $text \n] \n]
    if {$text eq {} || [llength $lines] != $count} {
        error "model: $path has [expr {$text eq {} ? 0 : [llength $lines]}] lines, expected $count"
    }
    set values [lrepeat $columns {}]
    set row 1
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "model: $path line $row has [llength $fields] fields, expected $columns"
        }
        set column 0
        foreach field $fields {
            if {$kind eq "integer" ? ![string is integer -strict $field] : ![measure::number $field]} {
                error "model: $path line $row: '$field' is not a number"
            }
            lset values $column end+1 $field
            incr column
        }
        incr row
    }
    return $values
}

# options: clocks, reset_clocks, dc, amplitude, frequency and start (the clock of the sine's zero phase) of
# the input, and states and noise (0 or 1)
# to return v1, v2 and the input-referred noise of every clock as well
proc model::simulate {parameters options dir} {
    variable ratio
    set settings [dict create reset_clocks 4 dc 0.0 amplitude 0.0 frequency 0.0 start 0.0 states 0 noise 0]
    if {[catch {dict size $options}]} {
        error "model: the options are no dict"
    }
    foreach key [dict keys $options] {
        if {![dict exists $settings $key] && $key ne "clocks"} {
            error "model: '$key' is no option of the model run"
        }
    }
    if {![dict exists $options clocks]} {
        error "model: the options give no clocks"
    }
    set settings [dict merge $settings $options]
    dict with settings {}
    foreach key {clocks reset_clocks} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "model: $key '$value' is no positive whole number"
        }
    }
    foreach key {dc amplitude frequency start} {
        if {![measure::number [dict get $settings $key]]} {
            error "model: $key '[dict get $settings $key]' is not a number"
        }
    }
    foreach key {states noise} {
        if {![string is boolean -strict [dict get $settings $key]]} {
            error "model: $key '[dict get $settings $key]' is not 0 or 1"
        }
    }

    file mkdir $dir
    set params [write_parameters $parameters [file join $dir parameters.txt]]
    set image [compile $dir]
    set outputs {}
    foreach name {codes words states noise} {
        dict set outputs $name [file join $dir $name.txt]
        file delete [dict get $outputs $name]
    }
    set plusargs [list +params=$params +clocks=$clocks +reset_clocks=$reset_clocks \
        +dc=[format %.17g $dc] +amplitude=[format %.17g $amplitude] +frequency=[format %.17g $frequency] \
        +start=[format %.17g $start] \
        +codes=[dict get $outputs codes] +words=[dict get $outputs words]]
    if {$states} { lappend plusargs +states=[dict get $outputs states] }
    if {$noise} { lappend plusargs +noise=[dict get $outputs noise] }
    set log [run vvp vvp -n $image {*}$plusargs]

    set words [expr {$clocks / $ratio}]
    if {![regexp -line {^bench: (\d+) clocks, (\d+) words$} $log -> ran written] || $ran != $clocks} {
        error "model: the run ended without its summary: $log"
    }
    if {$written != $words} {
        error "model: the run wrote $written words, expected $words"
    }
    set result [dict create codes [lindex [read_numbers [dict get $outputs codes] integer $clocks 1] 0]]
    foreach code [dict get $result codes] {
        if {$code < 0 || $code > 7} {
            error "model: '$code' is no 3-bit code"
        }
    }
    if {$words > 0} {
        dict set result words [lindex [read_numbers [dict get $outputs words] integer $words 1] 0]
    } else {
        dict set result words {}
    }
    if {$states} {
        lassign [read_numbers [dict get $outputs states] real $clocks 2] v1 v2
        dict set result v1 $v1
        dict set result v2 $v2
    }
    if {$noise} {
        dict set result noise [lindex [read_numbers [dict get $outputs noise] real $clocks 1] 0]
    }
    return $result
}

# the tone test of the model bench: a tone on bin 205 of 4096 decimated words at 20 kHz (near 1 kHz, an
# odd bin, so that the record holds a whole number of periods), after 13 clocks in rst and 8 words that
# the loop and the three stages of the filter take to settle; the sndr over 0 to 5 kHz of those words
namespace eval model {
    variable tone [dict create rate 20000.0 band 5000.0 words 4096 settle_words 8 reset_clocks 13 bin 205]
}

proc model::tone_sndr {parameters amplitude folder} {
    variable tone
    variable ratio
    dict with tone {}
    set options [dict create clocks [expr {($settle_words + $words) * $ratio}] reset_clocks $reset_clocks \
        dc 0 amplitude $amplitude frequency [expr {$bin * $rate / $words}]]
    set result [simulate $parameters $options $folder]
    set record [lrange [dict get $result words] $settle_words [expr {$settle_words + $words - 1}]]
    if {[llength $record] < $words} {
        error "model: [llength $record] words after settling, expected $words"
    }
    return [measure::words_sndr $record $rate $band]
}
