# PMOS floor amplifier layout

set top floor_p
set ports {VDD VSS gp ps vcb idown ibias ready holdb}

# comparator and logic nets, shielded from the amplifier's nodes
set switching {c ql ready holdb}
set shield_net VSS

# Lower row: NMOS and resistors. The input pair and its resistors sit together,
# and the pair is interleaved as dummy, v, r, r, v, dummy.
set lower {
    mos sg13_hv_nmos 5 2 2 {nb nb VSS VSS}
    mos sg13_hv_nmos 5 2 5 {idown nb VSS VSS}
    mos sg13_hv_nmos 1 2 1 {idown nb VSS VSS}
    mos sg13_hv_nmos 5 2 1 {pc nb VSS VSS}
    mos sg13_hv_nmos 5 2 10 {sd nb VSS VSS}
    mos sg13_hv_nmos 10 1 2 {vs vfg sd VSS}
    mos sg13_hv_nmos 4 1 1 {vfg vfg fr VSS}
    mos sg13_hv_nmos 1 2 1 {td nb VSS VSS}
    mos sg13_hv_nmos 2 2 1 {pcb nb VSS VSS}
    mos sg13_hv_nmos 0.5 4 1 {tl nb VSS VSS}
    mos sg13_hv_nmos 8 4 1 {VSS VSS VSS VSS} 1
    foreach nets {{xb vs sv VSS} {xa idown sr VSS} {xa idown sr VSS} {xb vs sv VSS}} {
        mos sg13_hv_nmos 8 4 1 $nets
    }
    mos sg13_hv_nmos 8 4 1 {VSS VSS VSS VSS} 1
    res 0.5 40.18 38 tl sv
    res 0.5 40.18 38 tl sr

    # Bottom mirror, interleaved as dummy, a, b, b, a, dummy with 1 um units
    stack sg13_hv_nmos 1 80 {dummy {na VSS na} {o VSS na} {o VSS na} {na VSS na} dummy} VSS
    mos sg13_hv_nmos 4 0.45 1 {gp o pdr VSS}
    mos sg13_hv_nmos 8 0.45 1 {pds holdb VSS VSS}
    mos sg13_hv_nmos 2.5 1 1 {VDD clg o VSS}
    mos sg13_hv_nmos 1 1 1 {clg clg r1 VSS}
    mos sg13_hv_nmos 4 0.45 1 {r1 r1 r1r VSS}
    mos sg13_hv_nmos 5 2 1 {vt nb VSS VSS}
    mos sg13_hv_nmos 1 2 1 {qt nb VSS VSS}
    mos sg13_hv_nmos 2 1 1 {c vs qt VSS}
    mos sg13_hv_nmos 2 1 1 {ql vt qt VSS}
    mos sg13_hv_nmos 1 0.45 1 {ready c VSS VSS}
    res 2 44.04 4 VDD vs
    res 2 44.04 4 VDD idown
    res 1 42.91 8 fr VSS
    res 1 39.78 12 VDD pcs
    res 1 47.79 4 pdr pds
    res 1 47.79 4 r1r VSS
    res 1 43.94 12 VDD vt
}

# Upper row: PMOS, each in its own well, and the compensation capacitor
set upper {
    mos sg13_hv_pmos 5 1 2 {ibias ibias VDD VDD}
    mos sg13_hv_pmos 5 1 2 {nb ibias VDD VDD}
    mos sg13_hv_pmos 5 1 1 {vfg ibias VDD VDD}
    mos sg13_hv_pmos 1 5 1 {clg ibias VDD VDD}
    mos sg13_hv_pmos 10 1 2 {pc pc vcb vcb}
    mos sg13_hv_pmos 10 1 8 {sd pc ps ps}

    # Top sources with their diode at the centre, as dummy, a, b, diode, b, a, dummy
    stack sg13_hv_pmos 1 40 {dummy {xa VDD td} {xb VDD td} {td VDD td} {td VDD td} {td VDD td} {td VDD td}
        {xb VDD td} {xa VDD td} dummy} VDD
    mos sg13_hv_pmos 8 1 1 {pcb pcb pcs VDD}

    # Cascodes, interleaved as dummy, a, b, b, a, dummy
    mos sg13_hv_pmos 1 1 1 {VDD VDD VDD VDD} 1
    foreach nets {{na pcb xa VDD} {o pcb xb VDD} {o pcb xb VDD} {na pcb xa VDD}} {
        mos sg13_hv_pmos 1 1 1 $nets
    }
    mos sg13_hv_pmos 1 1 1 {VDD VDD VDD VDD} 1
    mos sg13_hv_pmos 2 1 1 {ql ql VDD VDD}
    mos sg13_hv_pmos 2 1 1 {c ql VDD VDD}
    mos sg13_hv_pmos 1 0.45 1 {c holdb VDD VDD}
    mos sg13_hv_pmos 1 0.45 1 {ready c VDD VDD}

    # Split Cc into four units to stay under the MIM area limit; they keep its 20 pF
    mim 57.475 gp xb
}

# Draw, wire and write the cell
source [file join [file dirname [info script]] floor_rows.tcl]
