# a bare ptap ring: no gate at all
lappend auto_path [file join [pwd] lemgen]
package require lemgen
magic::cellname create centroid_ring
magic::load centroid_ring
lemgen::ring::draw {box {0 0 2000 2000} kind ptap}
magic::gds write $::env(CENTROID_GDS)
