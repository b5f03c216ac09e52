# RIVEC rule table

namespace eval rivec {
    variable rule
    variable grid 0.005

    # Values in um, from SG13G2 Layout Rules, section 5 (Physical Layer Design Rules):
    # Activ 5.5, GatPoly 5.8, Cont 5.14, Metal1 5.16, Metal(n) 5.17, Via1 5.19,
    # Via(n) 5.20, NWell 5.1 and pSD 5.10. Magic draws a via cut with its 5 nm
    # Metal2 enclosure included, so via.drawn is what is painted.
    array set rule {
        act.width         0.15
        act.space         0.21
        gat.width         0.13
        gat.space         0.18
        gat.endcap        0.18
        gat.to_act        0.07
        cnt.size          0.16
        cnt.space         0.18
        cnt.act_enclosure 0.07
        cnt.gat_enclosure 0.07
        cnt.gat_to_act    0.14
        cnt.act_to_gate   0.11
        m1.width          0.16
        m1.space          0.18
        m1.wide_space     0.22
        m1.endcap         0.05
        via.size          0.19
        via.drawn         0.20
        via.space         0.22
        via.enclosure     0.005
        via.endcap        0.05
        mn.width          0.20
        mn.space          0.21
        mn.wide_space     0.24
        mn.wide_width     0.39
        nw.p_enclosure    0.31
        nw.n_space        0.31
        nw.tie_enclosure  0.24
        nw.sub_tie_space  0.24
        psd.gate_space    0.30
        psd.n_space       0.18
    }
}

# Look up one rule
proc rivec::rule {name} {
    variable rule
    if {![info exists rule($name)]} {
        error "rivec: no rule named $name"
    }
    return $rule($name)
}
