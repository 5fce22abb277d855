# sample cells from the tables (first field of every row that is not a comment)
proc samplecells {} {
    set out {}
    foreach prim {mos ccpair mirror resarray caparray} {
        foreach row [sampletable tests/cases/prims/$prim.txt] {
            lappend out prim_${prim}_[dict get $row name]
        }
    }
    return [lsort $out]
}
test files-cells "signoff/prims.toml lists exactly the 51 sample cells of the tables" -body {
    set f [open signoff/prims.toml]; set t [read $f]; close $f
    regexp {cells = \[([^\]]*)\]} $t -> body
    set have [lsort [regexp -all -inline {prim_[A-Za-z0-9_]+} $body]]
    set want [samplecells]
    list [expr {$have eq $want}] [llength $want]
} -result {1 51}

proc pcheck {args} { runcmd python3 tools/pending_check.py {*}$args }
set pc tests/cases/pending
test files-pending-project "every stretch row of prims, ldo, its parts and ls is built or pending" -body {
    lindex [pcheck signoff/pending signoff/prims.toml signoff/ldo_parts.toml signoff/ldo.toml signoff/ls.toml] 0
} -result 0
test files-pending-missing "a stretch row with no bench and no pending row fails" -body {
    pcheck $pc/pending_empty $pc/stretch.toml
} -match glob -result {1 *stretch:spec:noise: stretch row with no bench or layout and no pending row*}
test files-pending-listed "the same row on the pending list passes" -body {
    lindex [pcheck $pc/pending_listed $pc/stretch.toml] 0
} -result 0
test files-pending-bench "a stretch row whose bench is declared passes without a row" -body {
    lindex [pcheck $pc/pending_empty $pc/stretch_bench.toml] 0
} -result 0
test files-pending-unknown "a pending row naming a row the configuration lacks fails" -body {
    pcheck $pc/pending_unknown $pc/stretch.toml
} -match glob -result {1 *stretch:spec:nosuchrow: pending row names no spec row*}
test files-pending-schematic "a ROW/schematic item of a known row passes" -body {
    lindex [pcheck $pc/pending_schematic $pc/stretch.toml] 0
} -result 0
test files-pending-schematic-unknown "a ROW/schematic item of an unknown row fails" -body {
    pcheck $pc/pending_schematic_unknown $pc/stretch.toml
} -match glob -result {1 *stretch:spec:gian/schematic: pending row names no spec row*}
test files-pending-unknown-config "a pending row naming no configuration and no own part fails" -body {
    pcheck $pc/pending_unknown_config $pc/stretch.toml
} -match glob -result {1 *stretchh:spec:noise: pending row names no configuration*}
test files-pending-unknown-check "a pending row naming a check the configuration lacks fails" -body {
    pcheck $pc/pending_unknown_check $pc/stretch.toml
} -match glob -result {1 *stretch:spek:noise: pending row names no check*}
test files-pending-area-built "a stretch area row of a cell whose layout exists passes without a row" -body {
    lindex [pcheck $pc/pending_empty $pc/area_built.toml] 0
} -result 0
test files-pending-area-unbuilt "a stretch area row of a cell with no layout and no row fails" -body {
    pcheck $pc/pending_empty $pc/area_unbuilt.toml
} -match glob -result {1 *area_unbuilt:spec:area: stretch row with no bench or layout*}
test files-pending-unknown-fault "a pending row naming a fault the configuration lacks fails" -body {
    pcheck $pc/pending_unknown_fault $pc/stretch.toml
} -match glob -result {1 *stretch:faults:nocut: pending row names no fault*}
test files-pending-garbled "a configuration that is not TOML cannot be read: exit 2" -body {
    pcheck $pc/pending_empty $pc/garbled.toml
} -match glob -result {2 *cannot read*}
test files-pending-short "a pending row with a reason under three words cannot be read" -body {
    pcheck $pc/pending_short $pc/stretch.toml
} -match glob -result {2 *three words*}
test files-pending-nofile "a missing configuration cannot be read" -body {
    pcheck $pc/pending_empty $pc/no_such.toml
} -match glob -result {2 *cannot read*}
test files-pending-usage "no configuration given is a usage error" -body {
    lindex [pcheck $pc/pending_empty] 0
} -result 2

# every planted fault still applies to the tree it is planted in
foreach patch [lsort [glob -nocomplain tests/faults/*.patch]] {
    test files-fault-applies-[file rootname [file tail $patch]] "[file tail $patch] applies to the tree" -body {
        lassign [runcmd git apply --check $patch] status out
        list $status $out
    } -result {0 {}}
    test files-fault-says-[file rootname [file tail $patch]] "[file tail $patch] says in its first line that it is a deliberate test bug" -body {
        set f [open $patch]
        set first [gets $f]
        close $f
        string match "Deliberate test bug*" $first
    } -result 1
}
