# netgen setup for comparing two netlists of one cell device by device (make compare):
# no parallel or series merging, every size compared, only source and drain (and the
# two ends of a resistor) may swap. Kit devices are placeholders with pins 1, 2, ...
permute default
property default
property parallel none
foreach circuit {-circuit1 -circuit2} {
    set cells [cells list -all $circuit]
    foreach dev {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
        if {[lsearch $cells $dev] >= 0} {
            permute "$circuit $dev" 1 3
            property "$circuit $dev" tolerance {w 0.001} {l 0.001} {ng 0} {m 0}
        }
    }
    if {[lsearch $cells rhigh] >= 0} {
        permute "$circuit rhigh" 1 2
        property "$circuit rhigh" tolerance {w 0.001} {l 0.001} {b 0} {m 0}
    }
    if {[lsearch $cells cap_cmim] >= 0} {
        property "$circuit cap_cmim" tolerance {w 0.001} {l 0.001} {m 0}
    }
}
