# Final database at one corner

# Load the layout and one Liberty corner, and extract
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
set_propagated_clock [all_clocks]

# Report timing
if {$::env(FLOW_CORNER) ne "typ"} {
    puts "== setup"
    report_checks -path_delay max -group_path_count 1 -digits 4
    puts "== hold"
    report_checks -path_delay min -group_path_count 1 -digits 4
    puts "== checks"
    check_setup -verbose -unconstrained_endpoints -no_clock -loops -generated_clocks
    exit
}

# Count signal nets with no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals >= 2 && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "== routing"
puts "unrouted nets: $unrouted"

# Set the power activity
# Each comparator rises once per conversion of about 1.3 us, so its clock is redefined at that period here.
for {set cell 0} {$cell < 16} {incr cell} {
    create_clock -name cmp$cell -period 1300.0 [get_ports "cmp\[$cell\]"]
}
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.1

puts "== power"
report_power -digits 4
