source [file join [file dirname [info script]] padding.tcl]

# The first routing pass reuses the access points that the global routing step stored (-no_pin_access),
# which saves a second pin access of about 90 s. Diodes that the antenna repair inserts after that
# pass have none, and the router aborts on them, so every later pass computes its own.
rename detailed_route stock_detailed_route
proc detailed_route {args} {
    if {[info exists ::soalo_routed]} {
        set args [lsearch -all -inline -not -exact $args -no_pin_access]
    }
    set ::soalo_routed 1
    stock_detailed_route {*}$args
}
