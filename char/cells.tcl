# cells to characterise, with their kind, pins and table axes (slews in ns, loads in pF)

set storage_axes {
    kind pulsed_latch
    data D
    enable P
    output Q
    data_slews {0.02 0.08 0.2 0.5 1.2}
    enable_slews {0.02 0.05 0.1 0.2 0.3}
    loads {0.001 0.003 0.008 0.016 0.03}
    constraint_enable_slews {0.02 0.1 0.3}
    constraint_data_slews {0.02 0.2 0.6}
}

set char_cells [dict create \
    INV_1 {
        kind combinational
        input A
        output Y
        function "!A"
        sense negative_unate
        slews {0.02 0.07 0.15 0.3 0.5 0.8 1.2}
        loads {0.001 0.01 0.02 0.035 0.06 0.1 0.15}
    } \
    DFFCD_1 $storage_axes \
    DFFEPDCO_1 $storage_axes \
    PGEN_DE {
        kind pulse_generator
        clock CLK
        output P
        slews {0.02 0.05 0.1 0.2 0.3}
        rated_bits 4
        rated_wire_um 20
    } \
    TAP {
        kind physical
    }]

# rated P load: four storage-bit P pins and 20 um of signal wire at the OpenROAD
# ihp-sg13g2 platform's 0.173 fF/um (set_wire_rc -signal)
set char_wire_pf_per_um 0.000173

# storage cells whose P pins make up a generator's rated load
set char_storage_cells {DFFCD_1 DFFEPDCO_1}
