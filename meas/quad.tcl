package provide peatagclock::quad 1.0

# Equal charges give C = Q / V, so |C1 - C2| / C1 is |V2 - V1| / V2.
proc quad_pair_pct {first second} {
    foreach value [list $first $second] {
        if {![string is double -strict $value] || $value <= 0} {
            error "plate voltage '$value' is no positive number"
        }
    }
    expr {100.0 * abs($second - $first) / $second}
}

proc quad_mismatch_pct {v1 v2 v3 v4} {
    expr {max([quad_pair_pct $v1 $v2], [quad_pair_pct $v3 $v4])}
}
