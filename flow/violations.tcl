# Violations left after detailed routing

if {![info exists ::env(VIOLATIONS_ODB)] || ![file readable $::env(VIOLATIONS_ODB)]} {
  error "violations: no routed database to read"
}
read_db $::env(VIOLATIONS_ODB)

# Count the detailed router's markers
# The router leaves a DRC category even when it is clean, so a missing one means it never ran.
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
  error "violations: $::env(VIOLATIONS_ODB) holds no detailed routing markers"
}
puts "route_violations = [$category getMarkerCount]"
