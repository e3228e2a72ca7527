# ul12_demo place and route on ul12site

set settings [expr {[info exists ::env(BLOCK_SETTINGS)] ? $::env(BLOCK_SETTINGS) : "build/block/settings.tcl"}]
if {![file exists $settings]} {
    puts "block: FAILED: no settings file $settings (run python -m ulring.block settings)"
    exit 1
}
source $settings

proc fail {text} {
    puts "block: FAILED: $text"
    exit 1
}

# Every cell of the library must have its GDS before anything is placed
foreach cell $cells {
    if {![file exists [file join $gds_dir $cell.gds]]} {
        fail "no GDS for $cell: [file join $gds_dir $cell.gds] is missing (run make views)"
    }
}

set threads [expr {[info exists ::env(BLOCK_THREADS)] ? $::env(BLOCK_THREADS) : 1}]
set_thread_count $threads

read_lef $tech_lef
foreach lef $lef_files {
    read_lef $lef
}

# Every cell of the library must have a LEF macro
set db [ord::get_db]
foreach cell $cells {
    if {[$db findMaster $cell] eq "NULL"} {
        fail "no LEF macro for $cell in [join $lef_files {, }]"
    }
}

read_liberty $liberty
read_verilog $verilog
link_design $design

# Floorplan: four rows of 100 sites, a row's height of margin above and below
# and ten sites at either side
initialize_floorplan -site $site -die_area {0 0 55.2 24.48} -core_area {4.6 4.08 50.6 20.4}
make_tracks

# Taps at the template's distance, alternating between rows
tapcell -tapcell_master $tap_master -distance $tap_distance

# Pins of the block on met2 (vertical) and met3 (horizontal)
place_pins -hor_layers met3 -ver_layers met2

# Supplies: the wells join their rails in every cell
add_global_connection -net $power_net -pin_pattern "^${power_net}\$" -power
add_global_connection -net $power_net -pin_pattern {^VPB$}
add_global_connection -net $ground_net -pin_pattern "^${ground_net}\$" -ground
add_global_connection -net $ground_net -pin_pattern {^VNB$}
global_connect
set_voltage_domain -power $power_net -ground $ground_net

# met1 rails along the rows, joined by met4 straps that are the block's supply pins
define_pdn_grid -name core -pins {met4}
add_pdn_stripe -grid core -layer met1 -width $rail_width -followpins
add_pdn_stripe -grid core -layer met4 -width 1.6 -pitch 13.8 -offset 2.0 -extend_to_boundary
add_pdn_connect -grid core -layers {met1 met4}
pdngen

# Placement
global_placement -density 0.5
detailed_placement
optimize_mirroring
check_placement -verbose

# Fill every gap in the rows
filler_placement $fill_masters
check_placement -verbose

# Routing on met1 to met4
set_routing_layers -signal met1-met4
global_route -verbose
detailed_route \
    -output_drc [file join $out_dir route_drc.rpt] -or_seed 1 -verbose 1

set violations [detailed_route_num_drvs]
if {$violations != 0} {
    fail "the detailed router left $violations violations ([file join $out_dir route_drc.rpt])"
}

# Stop on any antenna violation, which the sign-off's routed check leaves out
set antennas [check_antennas -report_file [file join $out_dir antenna.rpt]]
if {$antennas != 0} {
    fail "check_antennas found $antennas violations ([file join $out_dir antenna.rpt])"
}

# Wiring parasitics from the kit's typical RC rules, for the addition bench
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $rc_rules
write_spef [file join $out_dir $design.spef]

write_db [file join $out_dir $design.odb]
write_def [file join $out_dir $design.def]
write_verilog [file join $out_dir $design.nl.v]
puts "block: routed $design into $out_dir"
