# Figures printed by a signoff sim run, as name=value pairs on its summary lines

proc sim_figures {output} {
    set figures [dict create]
    foreach {match key value} [regexp -all -inline {([a-z0-9_]+)=([-+0-9.eE]+)} $output] {
        dict set figures $key $value
    }
    return $figures
}

proc missing_figures {figures keys} {
    set missing {}
    foreach key $keys {
        if {![dict exists $figures $key]} {
            lappend missing $key
        }
    }
    return $missing
}
