# hand count: 4 dummies each, with drain, gate and source on S or D; nf
# signal fingers (3 and 16) on G between D and S.

set cells {prim_mos_n1v8_nf3_d2 3 1 prim_mos_p5v_nf16_d2 16 5}
set rc [catch {exec signoff extract signoff/prims.toml prim_mos_n1v8_nf3_d2 prim_mos_p5v_nf16_d2 2>@1} msg]
test extract-run "signoff extract writes both netlists" -body {
    list $rc [file exists build/extracted/prim_mos_n1v8_nf3_d2.spice] \
        [file exists build/extracted/prim_mos_p5v_nf16_d2.spice]
} -result {0 1 1}
foreach {cell nf w} $cells {
    test extract-dummies-$cell "$cell: 4 dummies with D = G = S on S or D; $nf fingers on D G S" -body {
        set dummies 0; set fingers 0; set bad {}; set wsum 0.0
        foreach d [spicedevs build/extracted/$cell.spice] {
            lassign $d name n1 g n2 b
            if {$n1 eq $g && $g eq $n2} {
                if {$g in {S D} && $b eq "B"} { incr dummies } else { lappend bad $d }
            } elseif {$g eq "G" && [lsort [list $n1 $n2]] eq {D S} && $b eq "B"} {
                incr fingers
                regexp {w=([0-9.]+)} $d -> ww
                set wsum [expr {$wsum + $ww}]
            } else {
                lappend bad $d
            }
        }
        list $dummies $fingers [expr {round($wsum)}] $bad
    } -result [list 4 $nf [expr {$nf * $w}] {}]
}
