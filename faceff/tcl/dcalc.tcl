# =============================================================================
# faceff/tcl/dcalc.tcl  OpenSTA driver and sink timing under one calculator
# =============================================================================

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------

# with_output_to_variable catches an error of its body and drops it, so the
# report is captured here with the error passed on.
proc captured {script} {
    sta::redirect_string_begin
    set failed [catch {uplevel 1 $script} message]
    set text [sta::redirect_string_end]
    if {$failed} {
        error $message
    }
    return $text
}

# OpenSTA messages inside a captured report are passed on for sta.py to refuse
proc pass_messages {text} {
    foreach line [split $text "\n"] {
        if {[regexp {^(Warning|Error)} $line]} {
            puts $line
        }
    }
}

# OpenSTA prints a when such as (A2&!B1) as A2*!B1, so a condition is
# compared as its sorted literals.
proc cond_literals {text} {
    return [lsort [split [string map {( "" ) "" " " ""} $text] "*"]]
}

proc edge_mark {edge} {
    return [expr {$edge eq "rise" ? "^" : "v"}]
}

proc chosen_edge {instance pin literals sense output} {
    set matches {}
    foreach edge [get_timing_edges -from $instance/$pin -to $output] {
        if {[cond_literals [$edge cond]] eq [lsort $literals] && [$edge sense] eq $sense} {
            lappend matches $edge
        }
    }
    if {[llength $matches] != 1} {
        error "$instance/$pin: [llength $matches] arcs to [get_full_name $output]\
               with when {$literals} and sense $sense"
    }
    return [lindex $matches 0]
}

proc has_output_edge {timing_edge edge} {
    foreach arc [$timing_edge timing_arcs] {
        if {[$arc to_edge_name] eq $edge} {
            return 1
        }
    }
    return 0
}

proc driver_port {instance pin} {
    set ports {}
    foreach port [get_ports -quiet -of_objects [get_nets -of_objects [get_pins $instance/$pin]]] {
        lappend ports [get_full_name $port]
    }
    if {$ports ne [list ${instance}_$pin]} {
        error "$instance/$pin is driven by ports {$ports}, not by ${instance}_$pin alone"
    }
    return [get_ports ${instance}_$pin]
}

proc output_pin {instance} {
    set outputs [get_pins -quiet $instance/* -filter "direction == output"]
    if {[llength $outputs] != 1} {
        error "$instance has [llength $outputs] output pins, not one"
    }
    return [lindex $outputs 0]
}

# -----------------------------------------------------------------------------
# report_dcalc block of one output edge
# -----------------------------------------------------------------------------
# report_dcalc -from -to prints every arc between the two pins, so the
# chosen timing edge is reported on its own
proc report_figures {index timing_edge edge} {
    set text [captured {sta::report_edge_dcalc $timing_edge [sta::cmd_scene] max 8}]
    pass_messages $text

    set inside 0
    set pi "none"
    set delay ""
    set slew ""
    set waveform "-"
    foreach line [split $text "\n"] {
        if {[regexp {^\S+ [\^v] -> \S+ ([\^v])$} $line -> to_mark]} {
            set inside [expr {$to_mark eq [edge_mark $edge]}]
        } elseif {!$inside} {
            continue
        } elseif {[regexp {^Pi model C2=(\S+) Rpi=(\S+) C1=(\S+), Ceff=(\S+)$} $line \
                       -> c2 rpi c1 ceff]} {
            set pi "$c2 $rpi $c1 $ceff"
        } elseif {[regexp {^Delay = (\S+)$} $line -> value]} {
            set delay $value
        } elseif {[regexp {^Slew = (\S+)$} $line -> value]} {
            set slew $value
        } elseif {[regexp {^Driver waveform slew = (\S+)$} $line -> value]} {
            set waveform $value
        }
    }
    if {$delay eq "" || $slew eq ""} {
        error "report_dcalc printed no delay or slew for the $edge edge of\
               [get_full_name $timing_edge]"
    }
    puts "dcalc pi $index $pi"
    puts "dcalc report $index $delay $slew $waveform"
}

# -----------------------------------------------------------------------------
# prima fallback
# -----------------------------------------------------------------------------

# prima hands an arc without output waveforms to its dmp_ceff_elmore table
# calculator and says so nowhere in its report. The dmp_ceff debug lines that
# come before the arc's delay_calc line show that it did.
proc watched_delay {timing_edge edge} {
    sta::set_debug delay_calc 3
    sta::set_debug dmp_ceff 3
    set failed [catch {
        set text [captured {set delay [get_property $timing_edge delay_max_$edge]}]
    } message]
    sta::set_debug delay_calc 0
    sta::set_debug dmp_ceff 0
    if {$failed} {
        error $message
    }
    return [list $delay $text]
}

proc fallback_seen {text pin edge} {
    pass_messages $text
    set dmp 0
    set seen ""
    set to_mark [expr {$edge eq "rise" ? "\\^" : "v"}]
    set pattern "^delay_calc: +$pin \[\\^v\] -> \\S+ $to_mark \\(.*/max\$"
    foreach line [split $text "\n"] {
        if {[string match "dmp_ceff:*" $line]} {
            set dmp 1
        } elseif {[regexp {^delay_calc: +\S+ [\^v] -> } $line]} {
            if {[regexp $pattern $line]} {
                set seen $dmp
            }
            set dmp 0
        }
    }
    if {$seen eq ""} {
        error "prima: no delay calculation of $pin to the $edge output was seen"
    }
    return $seen
}

# -----------------------------------------------------------------------------
# One point
# -----------------------------------------------------------------------------
proc time_point {index point unannotated} {
    global calculator
    lassign $point instance pin edge literals sense slew
    puts "dcalc point $index $instance $pin $edge"

    set output [output_pin $instance]
    set output_name [get_full_name $output]
    # get_nets gives the null object NULL for an open pin
    set net [get_nets -quiet -of_objects $output]
    if {$net eq "" || $net eq "NULL"} {
        error "$output_name drives no net"
    }
    if {[lsearch -exact $unannotated $output_name] >= 0} {
        error "net [get_full_name $net] of $output_name has no parasitics"
    }
    set sinks {}
    foreach sink [get_pins -of_objects $net -filter "direction == input"] {
        lappend sinks [get_full_name $sink]
    }
    set sinks [lsort $sinks]
    if {$sinks eq ""} {
        error "net [get_full_name $net] of $output_name has no sink pin"
    }
    set port [driver_port $instance $pin]
    set chosen [chosen_edge $instance $pin $literals $sense $output]
    if {![has_output_edge $chosen $edge]} {
        error "[get_full_name $chosen] has no $edge output edge"
    }
    puts "dcalc net $index [get_full_name $net] $output_name"
    puts "dcalc arc $index [expr {[$chosen cond] eq "" ? "-" : [$chosen cond]}] [$chosen sense]"

    # chosen arc alone
    set_input_transition $slew $port
    set others {}
    foreach other [get_timing_edges -to $output] {
        if {$other ne $chosen} {
            lappend others $other
            set_disable_timing $other
        }
    }
    if {$calculator eq "prima"} {
        lassign [watched_delay $chosen $edge] delay text
        puts "dcalc fallback $index [fallback_seen $text $pin $edge]"
    } else {
        set delay [get_property $chosen delay_max_$edge]
    }
    puts "dcalc driver $index $delay [get_property $output slew_max_$edge]"
    foreach sink $sinks {
        set wire [get_timing_edges -from $output -to $sink]
        if {[llength $wire] != 1} {
            error "[llength $wire] wire edges from $output_name to $sink"
        }
        set sink_pin [get_pins $sink]
        puts "dcalc sink $index $sink [get_property $wire delay_max_$edge]\
              [get_property $sink_pin slew_max_$edge]"
    }
    report_figures $index $chosen $edge

    # worst over every arc into the pin
    foreach other $others {
        unset_disable_timing $other
    }
    puts "dcalc pin_slew $index [get_property $output slew_max_$edge]"
    set_input_transition 0 $port
    puts "dcalc end $index [llength $sinks]"
}

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
read_liberty $liberty_path
read_verilog $verilog_path
link_design $top_module
read_spef $spef_path
set_delay_calculator $calculator
puts "dcalc calculator $calculator"
puts "dcalc units [sta::unit_scale_suffix time] [sta::unit_scale_suffix capacitance]\
      [sta::unit_scale_suffix resistance]"

# drivers left without parasitics, listed under each count line
set unannotated {}
set text [captured {report_parasitic_annotation -report_unannotated}]
pass_messages $text
foreach line [split $text "\n"] {
    if {[regexp {^ (\S+)$} $line -> name]} {
        lappend unannotated $name
    }
}

# -----------------------------------------------------------------------------
# Points, or speed passes
# -----------------------------------------------------------------------------
if {$passes > 0} {
    # One thread, so the rate is that of one core. The first pass is left
    # out, because it ran about 2.5 times as long as later ones.
    sta::set_thread_count 1
    foreach port [all_inputs] {
        set_input_transition $speed_slew $port
    }
    sta::find_delays
    set start [clock microseconds]
    for {set pass 0} {$pass < $passes} {incr pass} {
        sta::delays_invalid
        sta::find_delays
    }
    puts "dcalc speed $passes [expr {[clock microseconds] - $start}]"
} else {
    set index 0
    foreach point $points {
        time_point $index $point $unannotated
        incr index
    }
    puts "dcalc done $index"
}
exit
