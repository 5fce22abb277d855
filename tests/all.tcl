# a test named in tests/misses still runs; its failure counts as a listed
# miss, not a failure.

package require tcltest 2
set ::testdir [file dirname [file normalize [info script]]]
set ::root [file dirname $::testdir]
cd $::root

# listed misses: one test name a line, then its reason
set ::misses {}
if {[file exists [file join $::testdir misses]]} {
    set f [open [file join $::testdir misses]]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend ::misses [lindex [split $line] 0]
    }
    close $f
}
set ::missed {}
set ::unmissed {}

rename tcltest::test tcltest::_test
proc tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list tcltest::_test $name {*}$args]
    if {$name in $::misses} {
        if {$::tcltest::numTests(Failed) > $before} {
            incr ::tcltest::numTests(Failed) -1
            lappend ::missed $name
        } else {
            lappend ::unmissed $name
        }
    }
}
namespace eval tcltest { namespace export test }
namespace import tcltest::*
file mkdir [file join $::root build tests]
tcltest::configure -verbose {e} -tmpdir [file join $::root build tests]

source [file join $::testdir lib.tcl]
foreach f [lsort [glob -directory $::testdir *.test]] {
    if {[catch {source $f} err]} {
        puts "ERROR sourcing [file tail $f]: $err"
        incr ::tcltest::numTests(Failed)
    }
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
foreach m $::missed { puts "listed miss (fails, as tests/misses says): $m" }
foreach m $::unmissed { puts "listed miss now passes (take it off tests/misses): $m" }
foreach m $::misses {
    if {$m ni $::missed && $m ni $::unmissed} {
        puts "listed miss that no test ran: $m"
        incr failed
    }
}
if {$skipped} { puts "skipped: $skipped (each skip is a failure here)"; incr failed $skipped }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
