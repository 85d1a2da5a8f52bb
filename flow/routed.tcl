# Routed design counts

read_db $::env(ROUTED_ODB)
set block [ord::get_db_block]

# Count nets with two or more pins and no wire
set unrouted 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [$net getITermCount] + [$net getBTermCount] < 2 } {
    continue
  }
  if { [$net getWire] == "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

# Check antennas, which returns the number of violating nets
set antenna_nets [check_antennas -report_file $::env(ROUTED_ANTENNA_REPORT)]

# Count cells and area, fill and taps apart
set logic_cells 0
set logic_area 0.0
set other_cells 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {__(fill|decap|tapvpwrvgnd)} [$master getName]] } {
    incr other_cells
    continue
  }
  incr logic_cells
  set logic_area [expr { $logic_area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
set core [$block getCoreArea]
set core_area [expr { [ord::dbu_to_microns [$core dx]] * [ord::dbu_to_microns [$core dy]] }]

puts "routed_figure unrouted $unrouted"
puts "routed_figure antenna_nets $antenna_nets"
puts "routed_figure cells $logic_cells"
puts "routed_figure other_cells $other_cells"
puts "routed_figure cell_area [format %.1f $logic_area]"
puts "routed_figure core_area [format %.1f $core_area]"
