# Detailed routing passes of the hilock logic

# Reuse stored access points in the first pass only
# The antenna repair after it inserts diodes that have no access points yet, and a second pass that skips pin access
# stops on an assertion, so every later pass computes pin access again.
rename detailed_route detailed_route_stock
set ::hilock_route_passes 0
proc detailed_route { args } {
  if { $::hilock_route_passes > 0 } {
    set args [lsearch -all -inline -not -exact $args -no_pin_access]
  }
  incr ::hilock_route_passes
  uplevel 1 [list detailed_route_stock {*}$args]
}
