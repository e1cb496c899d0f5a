read_db $::env(OVERTIA_ODB)

set instances 0
set fill 0
foreach instance [[ord::get_db_block] getInsts] {
  incr instances
  if {[[$instance getMaster] getType] eq "CORE_SPACER"} {
    incr fill
  }
}
puts "instances $instances"
puts "fill $fill"
