# Routed controller as a SPICE subcircuit with one wire capacitor a net, for the power bench.
# Fill cells hold no devices and are left out, and tap cells stay as empty subcircuits.
set work $::env(FLOW_WORK)
set results $work/results/sky130hd/volcas_ctrl/base
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set subckt volcas_ctrl_routed

proc bus {name msb} {
  set bits {}
  for {set bit $msb} {$bit >= 0} {incr bit -1} { lappend bits "$name\[$bit\]" }
  return $bits
}
set ports [list clk rst_n pd cmp pd_a smp_top smp_in {*}[bus up_p 11] {*}[bus up_n 11] {*}[bus dn_p 11] \
  {*}[bus dn_n 11] clkc bias_en int_en int_ph int_rst {*}[bus code 7] valid VDD VSS]
set supply {VDD vddd VSS vss}

# a SPICE name: no escapes, brackets as _bit, nothing but letters, digits and _
proc spice_name {name} {
  if {[dict exists $::supply $name]} { return [dict get $::supply $name] }
  set name [string map {\\ ""} $name]
  regsub -all {\[([0-9]+)\]} $name {_\1} name
  regsub -all {[^A-Za-z0-9_]} $name _ name
  return $name
}

read_db $results/6_final.odb
write_cdl -masters $kit $work/volcas_ctrl.cdl
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A.nom.calibre

# the CDL, continuation lines joined
set handle [open $work/volcas_ctrl.cdl]
set text [string map {"\n+" " "} [read $handle]]
close $handle
set header [lsearch -inline -regexp [split $text \n] {^\.SUBCKT volcas_ctrl }]
set cdl_ports [lrange $header 2 end]
if {[lsort $cdl_ports] ne [lsort $ports]} {
  error "the routed controller's ports are not the expected ones: [lsort $cdl_ports]"
}

set lines [list "* $subckt: the routed VOLCAS controller, written by flow/netlist.tcl from [file tail $results]/6_final.odb" \
  "* cells: OpenROAD write_cdl against [file tail $kit]; wire loads: OpenRCX, rules.openrcx.sky130A.nom.calibre" \
  ".subckt $subckt [join [lmap port $ports {spice_name $port}]]"]
set names [dict create]
set cells 0
foreach line [split $text \n] {
  if {![string match X* $line]} continue
  set fields [split [regsub -all {\s+} [string trim $line] " "] " "]
  set mapped [lmap field [lrange $fields 0 end-1] {spice_name $field}]
  lappend lines "[join $mapped] [lindex $fields end]"
  incr cells
  foreach original [lrange $fields 1 end-1] name [lrange $mapped 1 end] {
    set original [string map {\\ ""} $original]
    if {[dict exists $names $name] && [dict get $names $name] ne $original} {
      error "nets $original and [dict get $names $name] both become $name"
    }
    dict set names $name $original
  }
}

set loads 0
set total 0.0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set ff [expr {[$net getTotalCapacitance] + [$net getTotalCouplingCap]}]
  if {$ff <= 0} continue
  set name [spice_name [$net getName]]
  if {![dict exists $names $name]} { error "net [$net getName] has a wire but no cell pin in the CDL" }
  lappend lines "cw_$name $name vss [format %.4f $ff]f"
  incr loads
  set total [expr {$total + $ff}]
}
lappend lines ".ends $subckt"

set handle [open $work/$subckt.spice w]
puts $handle [join $lines \n]
close $handle
puts "$subckt.spice: $cells cells, $loads wire loads, [format %.1f $total] fF of wire"
