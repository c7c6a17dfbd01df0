# verdict on the log of an ngspice operating point: an empty string when it stands, else the line
# that voids it

proc spice_log_fault {log} {
    if {[regexp -line {^.*(Error|error:|Transient op|gmin stepping failed.*source stepping failed).*$} $log line]} {
        return $line
    }

    # A singular matrix on an intermediate gmin step is passed by the next, smaller step. The
    # operating point stands only if the stepping then completed.
    if {[regexp -line {^.*singular.*$} $log line] && ![regexp {gmin stepping completed} $log]} {
        return $line
    }
    return ""
}
