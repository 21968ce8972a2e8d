# Painting helpers shared by the block scripts. Coordinates are in um.

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc label_at {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Rectangle given along and across the channel: with turn 0 the current runs along x, with turn 1 along y.
proc channel_rect {layer turn x y u1 v1 u2 v2} {
    if {$turn} {
        rect $layer [expr {$x + $v1}] [expr {$y + $u1}] [expr {$x + $v2}] [expr {$y + $u2}]
    } else {
        rect $layer [expr {$x + $u1}] [expr {$y + $v1}] [expr {$x + $u2}] [expr {$y + $v2}]
    }
}

# MOS TRANSISTOR
# One finger centred on (x, y), kind p or n, with its diffusion contacts reach um from the gate
# (0.07 um unless given) and 0.3 um long. The contacts stop 0.07 um short of the diffusion's ends, since Magic sets its cuts only
# 0.065 um inside a contact, and a diffusion too narrow for that widens to 0.3 um under them. The gate
# pad lies on the side given by pad (1 or -1 across the channel). Returns the centres of the source
# contact (low side), the drain contact (high side) and the gate pad.
proc mos {kind turn x y w l pad {reach 0.07}} {
    set diffusion [expr {$kind eq "p" ? "pdiff" : "ndiff"}]
    set contact [expr {$kind eq "p" ? "pdc" : "ndc"}]
    set half_l [expr {$l / 2.0}]
    set half_w [expr {$w / 2.0}]
    set half_contact [expr {max($half_w - 0.07, 0.15)}]
    set half_end [expr {max($half_w, $half_contact)}]
    set inner [expr {$half_l + $reach}]
    set outer [expr {$inner + 0.3}]

    channel_rect $diffusion $turn $x $y -$outer -$half_w $outer $half_w
    channel_rect $diffusion $turn $x $y -$outer -$half_end -$inner $half_end
    channel_rect $diffusion $turn $x $y $inner -$half_end $outer $half_end
    channel_rect $contact $turn $x $y -$outer -$half_contact -$inner $half_contact
    channel_rect $contact $turn $x $y $inner -$half_contact $outer $half_contact
    channel_rect poly $turn $x $y -$half_l [expr {-$half_w - 0.18}] $half_l [expr {$half_w + 0.18}]

    # The pad keeps 0.3 um from the diffusion where its metal would otherwise come near the contacts.
    set gap [expr {$half_l + 0.07 - 0.15 >= 0.18 ? 0.145 : 0.3}]
    set pad_near [expr {$half_w + $gap}]
    set pad_far [expr {$pad_near + 0.3}]
    set half_pad [expr {max($half_l, 0.15)}]
    set side [expr {$pad > 0 ? 1 : -1}]
    channel_rect poly $turn $x $y -$half_l [expr {min($side * $half_w, $side * $pad_near)}] $half_l [expr {max($side * $half_w, $side * $pad_near)}]
    channel_rect poly $turn $x $y -$half_pad [expr {min($side * $pad_near, $side * $pad_far)}] $half_pad [expr {max($side * $pad_near, $side * $pad_far)}]
    channel_rect pc $turn $x $y -0.15 [expr {min($side * $pad_near, $side * $pad_far)}] 0.15 [expr {max($side * $pad_near, $side * $pad_far)}]

    set middle [expr {($inner + $outer) / 2.0}]
    set pad_middle [expr {$pad * ($pad_near + $pad_far) / 2.0}]
    if {$turn} {
        return [list [list $x [expr {$y - $middle}]] [list $x [expr {$y + $middle}]] [list [expr {$x + $pad_middle}] $y]]
    }
    return [list [list [expr {$x - $middle}] $y] [list [expr {$x + $middle}] $y] [list $x [expr {$y + $pad_middle}]]]
}

# VIAS
# A stack of square cuts from metal from up to metal to, centred on (x, y).
proc via_stack {x y from to {half 0.2}} {
    for {set level $from} {$level < $to} {incr level} {
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}
