# NMOS floor amplifier layout

set top floor_n
set ports {VDD VSS gn ns vcb idown ibias ready hold}

# comparator and logic nets, shielded from the amplifier's nodes
set switching {c ql r1b ready hold}
set shield_net VSS

# Lower row: NMOS and resistors, with the degeneration pair under the input pair
set lower {
    mos sg13_hv_nmos 5 2 2 {nb nb VSS VSS}
    mos sg13_hv_nmos 5 2 1 {vfg nb VSS VSS}
    mos sg13_hv_nmos 1 10 1 {clg nb VSS VSS}
    res 2 44.04 4 vs VSS
    res 2 44.04 4 idown VSS
    res 0.5 40.18 38 tl sv
    res 0.5 40.18 38 tl sr

    # Bottom sources with their diode at the centre, as dummy, a, b, diode, b, a, dummy
    stack sg13_hv_nmos 1 80 {dummy {xa VSS bd} {xb VSS bd} {bd VSS bd} {bd VSS bd} {bd VSS bd} {bd VSS bd}
        {xb VSS bd} {xa VSS bd} dummy} VSS
    mos sg13_hv_nmos 8 1 1 {ncb ncb ncs VSS}

    # Cascodes, interleaved as dummy, a, b, b, a, dummy
    mos sg13_hv_nmos 1 1 1 {VSS VSS VSS VSS} 1
    foreach nets {{na ncb xa VSS} {o ncb xb VSS} {o ncb xb VSS} {na ncb xa VSS}} {
        mos sg13_hv_nmos 1 1 1 $nets
    }
    mos sg13_hv_nmos 1 1 1 {VSS VSS VSS VSS} 1
    mos sg13_hv_nmos 2 1 1 {ql ql VSS VSS}
    mos sg13_hv_nmos 2 1 1 {c ql VSS VSS}
    mos sg13_hv_nmos 1 0.45 1 {c hold VSS VSS}
    mos sg13_hv_nmos 1 0.45 1 {r1b c VSS VSS}
    mos sg13_hv_nmos 1 0.45 1 {ready r1b VSS VSS}
    res 1 39.78 12 ncs VSS
    res 1 47.79 4 pus pur
    res 1 47.79 4 VDD r1r
    res 1 43.94 12 vt VSS
}

# Upper row: PMOS, each in its own well, and the compensation capacitor. The input
# pair is interleaved as dummy, v, r, r, v, dummy in wells tied to its tail.
set upper {
    mos sg13_hv_pmos 5 1 2 {ibias ibias VDD VDD}
    mos sg13_hv_pmos 5 1 2 {nb ibias VDD VDD}
    mos sg13_hv_pmos 10 1 2 {vfg vfg vcb vcb}
    mos sg13_hv_pmos 5 1 10 {ns ibias VDD VDD}
    mos sg13_hv_pmos 10 1 8 {vs vfg ns ns}
    mos sg13_hv_pmos 5 1 5 {idown ibias VDD VDD}
    mos sg13_hv_pmos 1 1 1 {idown ibias VDD VDD}
    mos sg13_hv_pmos 0.5 2 1 {tl ibias VDD VDD}
    mos sg13_hv_pmos 8 4 1 {tl tl tl tl} 1
    foreach nets {{xb vs sv tl} {xa idown sr tl} {xa idown sr tl} {xb vs sv tl}} {
        mos sg13_hv_pmos 8 4 1 $nets
    }
    mos sg13_hv_pmos 8 4 1 {tl tl tl tl} 1
    mos sg13_hv_pmos 1 1 1 {bd ibias VDD VDD}
    mos sg13_hv_pmos 2 1 1 {ncb ibias VDD VDD}

    # Top mirror, interleaved as dummy, a, b, b, a, dummy with 1 um units
    stack sg13_hv_pmos 1 40 {dummy {na VDD na} {o VDD na} {o VDD na} {na VDD na} dummy} VDD
    mos sg13_hv_pmos 10 0.45 1 {gn o pur VDD}
    mos sg13_hv_pmos 8 0.45 2 {pus hold VDD VDD}
    mos sg13_hv_pmos 2.5 1 1 {VSS clg o VDD}
    mos sg13_hv_pmos 1 1 1 {clg clg r1 VDD}
    mos sg13_hv_pmos 10 0.45 1 {r1 r1 r1r VDD}
    mos sg13_hv_pmos 5 1 1 {vt ibias VDD VDD}
    mos sg13_hv_pmos 1 1 1 {qt ibias VDD VDD}
    mos sg13_hv_pmos 2 1 1 {c vs qt VDD}
    mos sg13_hv_pmos 2 1 1 {ql vt qt VDD}
    mos sg13_hv_pmos 1 0.45 1 {r1b c VDD VDD}
    mos sg13_hv_pmos 1 0.45 1 {ready r1b VDD VDD}

    # Split Cc into four units to stay under the MIM area limit; they keep its 20 pF
    mim 57.475 xb gn
}

# Draw, wire and write the cell
source [file join [file dirname [info script]] floor_rows.tcl]
