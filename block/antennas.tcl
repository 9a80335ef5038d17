# check_antennas on the routed jl_lanes database, run by `make block` after the flow
# ODB names the routed database and REPORT the file for OpenROAD's report.
# It prints the count of violating nets and exits 1 on any violation.
foreach name {ODB REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "antennas.tcl: $name is not set"
    exit 2
  }
}
if {![file isfile $::env(ODB)]} {
  puts stderr "antennas.tcl: routed database $::env(ODB) is missing"
  exit 2
}
read_db $::env(ODB)
set nets [check_antennas -report_file $::env(REPORT)]
if {![string is integer -strict $nets]} {
  puts stderr "antennas.tcl: check_antennas returned '$nets', not a count"
  exit 2
}
puts "check_antennas found $nets violating nets"
if {$nets != 0} {
  exit 1
}
exit 0
