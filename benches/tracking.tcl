# tracking: VREF against VTH0 of sg13_lv_nmos between the ss and ff models
#   run by signoff as a command bench: SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR
# Prints vth0_ss, vth0_ff, vref_ss, vref_ff and slope; exits 1 when a run
# fails, the header holds other than one lv corner line, or the ss-ff
# span of VTH0 lies outside its band.

set tracking_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $tracking_root char vth0.tcl]

namespace eval tracking {
    variable root $::tracking_root

    # VTH0(ss) - VTH0(ff) of decks that really load ss and ff, in V
    variable span_limits {0.060 0.110}
}

# HEADER with its one section line of cornerMOSlv.lib set to SECTION
proc tracking::corner_header {header section} {
    set lines [split $header \n]
    set found [lsearch -all -regexp $lines {^\s*\.lib\s+\S*cornerMOSlv\.lib\s+\S+\s*$}]
    if {[llength $found] != 1} {
        error "the header holds [llength $found] section lines of cornerMOSlv.lib, not one"
    }
    set index [lindex $found 0]
    lset lines $index [regsub {\S+\s*$} [lindex $lines $index] $section]
    return [join $lines \n]
}

# {status text}: the span must lie inside its band, ends excluded
proc tracking::span_check {ss ff} {
    variable span_limits
    lassign $span_limits low high
    set span [expr {$ss - $ff}]
    set text [format "VTH0(ss) - VTH0(ff) = %.1f mV (within %.0f to %.0f mV)" [expr {1e3 * $span}] \
                  [expr {1e3 * $low}] [expr {1e3 * $high}]]
    return [list [expr {$span > $low && $span < $high}] $text]
}

proc tracking::slope {vref_ss vref_ff vth0_ss vth0_ff} {
    if {$vth0_ff == $vth0_ss} {
        error "VTH0 is the same at ss and ff"
    }
    return [expr {($vref_ff - $vref_ss) / ($vth0_ff - $vth0_ss)}]
}

# VREF of the netlist under HEADER at 27 C and the header's supply
proc tracking::vref {header netlist folder} {
    variable root
    set nodesets [regexp -all -inline -line {^\.nodeset .*$} [char::slurp [file join $root benches dc.sp]]]
    set deck [join [list "tracking: VREF" ".include $header" ".include $netlist" ".temp 27" \
        "xload 0 vref 0 0 sg13_lv_nmos w=10u l=10u ng=1" "vdd vdd 0 {vdd}" "xdut vdd 0 vref vref" \
        {*}$nodesets ".control" "set num_threads=1" "op" "print v(vref)" ".endc" ".end"] \n]
    set log [char::run $folder vref $deck]
    if {![regexp -line {^v\(vref\) = (\S+)} $log -> value] || ![string is double -strict $value]} {
        error "the VREF run printed no VREF"
    }
    return $value
}

proc tracking::main {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set header [char::slurp $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    foreach corner {ss ff} {
        set path [char::spill [file join $folder header_$corner.spice] "[corner_header $header mos_$corner]\n"]
        set vth0($corner) [dict get [char::vth0 ".include $path" nmos [file join $folder vth0_$corner]] vth0]
        set vref($corner) [vref $path $netlist [file join $folder vref_$corner]]
        puts [format "vth0_%s = %.6f" $corner $vth0($corner)]
        puts [format "vref_%s = %.6f" $corner $vref($corner)]
    }
    lassign [span_check $vth0(ss) $vth0(ff)] passed text
    puts "tracking: $text"
    if {!$passed} {
        puts "tracking: the decks do not span the ss and ff models"
        return 1
    }
    puts [format "slope = %.5f" [slope $vref(ss) $vref(ff) $vth0(ss) $vth0(ff)]]
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tracking::main} status]} {
        puts "tracking: $status"
        exit 1
    }
    exit $status
}
