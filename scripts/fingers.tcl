# Finger expansion of a netlist

namespace eval fingers {}

# read a width in metres, plain or with a u suffix
proc fingers::metres {value} {
    if {[regexp -nocase {^([0-9.eE+-]+)u$} $value -> number] && [string is double -strict $number]} {
        return [expr {$number * 1e-6}]
    }
    if {[string is double -strict $value]} {
        return $value
    }
    error "fingers: unreadable width $value"
}

# split every multi-finger MOS line into one device per finger
proc fingers::expand {text} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\S+)(\s.*\ssg13_(?:lv|hv)_(?:nmos|pmos))(\s.*)$} $line -> name head params]
                || ![regexp -nocase {\sng=(\d+)} $params -> count] || $count < 2} {
            lappend result $line
            continue
        }
        if {![regexp -nocase {\sw=(\S+)} $params -> width]} {
            error "fingers: no width in: $line"
        }
        set finger [format %.6gu [expr {[metres $width] / $count * 1e6}]]
        regsub -nocase {\sw=\S+} $params " w=$finger" params
        regsub -nocase {\sng=\d+} $params " ng=1" params
        for {set k 1} {$k <= $count} {incr k} {
            lappend result "${name}_f$k$head$params"
        }
    }
    join $result \n
}
