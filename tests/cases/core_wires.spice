.subckt core_wires top_p top_n vss
cwire_top_p top_p vss 10f   ; 50 um
cwire_top_n top_n vss 7.5f
.ends core_wires
