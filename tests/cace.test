set caceruns build/cace-typical/runs
set cacecases tests/cases/cace

# the newest cace run under RUNS; it must hold its summary
proc cacerun {runs} {
    set found [lsort [glob -nocomplain -type d -directory $runs RUN_*]]
    if {![llength $found]} { error "cace: no report under $runs" }
    set run [lindex $found end]
    if {![file isfile $run/summary.md]} { error "cace: $run holds no summary.md" }
    return $run
}

# the report of `make cace-typical` (the rows compared with signoff, at tt
# 27 C), run again when it is missing or older than a schematic, a bench,
# the datasheet or the locked limits
proc cacereport {} {
    if {![catch {cacerun $::caceruns} run]} {
        set made [file mtime $run/summary.md]
        set fresh 1
        foreach path [glob xschem/*.sch xschem/*.sym xschem/tb/*.sch cace/* signoff/ldo.limits.toml] {
            if {[file mtime $path] > $made} { set fresh 0 }
        }
        if {$fresh} { return $run }
    }
    lassign [runcmd make --no-print-directory cace-typical] status out
    if {$status} { puts "cace: make cace-typical exit status $status: [lindex [split $out \n] end]" }
    # a run that watch.py stopped and started again is named here
    if {![catch {open build/cace-typical/cace.log} f]} {
        foreach line [split [read $f] \n] {
            if {[string match "watch: try*" $line]} { puts "cace: $line" }
        }
        close $f
    }
    cacerun $::caceruns
}

proc cacefinite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value)}} size] && $size < 1e300}
}

# rows of a parameter's simulation_summary.csv, as dicts named by its header
proc cacetable {path} {
    if {[catch {open $path} f]} { error "cace: $path cannot be read" }
    set lines [split [string trim [read $f]] \n]
    close $f
    set header [split [lindex $lines 0] ,]
    if {[lindex $header 0] ne "run" || [llength $header] < 2} { error "cace: $path has no header 'run,...'" }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "cace: $path: '$line' has [llength $fields] fields, the header [llength $header]"
        }
        set row {}
        foreach name $header value $fields { dict set row $name $value }
        lappend rows $row
    }
    if {![llength $rows]} { error "cace: $path has no run" }
    return $rows
}

# the figure of the one run at tt 27 C that has CONDITIONS; cace leaves out
# the column of a condition that has one value only, which FIXED gives
proc cacefigure {rows figure conditions {fixed {}}} {
    set found {}
    foreach row $rows {
        set row [dict merge $fixed $row]
        foreach name [list corner temperature $figure] {
            if {![dict exists $row $name]} { error "cace: no column $name" }
        }
        if {[dict get $row corner] ne "tt" || [dict get $row temperature] ne "27"} continue
        set match 1
        foreach {name value} $conditions {
            if {[dict exists $row $name] && !([cacefinite [dict get $row $name]] && [dict get $row $name] == $value)} { set match 0 }
        }
        if {$match} { lappend found $row }
    }
    if {[llength $found] != 1} { error "cace: [llength $found] runs of $figure at tt 27 C with {$conditions}" }
    set value [dict get [lindex $found 0] $figure]
    if {![cacefinite $value]} { error "cace: $figure = '$value' is not a finite number" }
    return $value
}

# rows of the summary whose status is not Pass
proc cacefailures {path} {
    if {[catch {open $path} f]} { error "cace: $path cannot be read" }
    set text [read $f]
    close $f
    set rows 0
    set out {}
    foreach line [split $text \n] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 10 || [lindex $cells 0] in {Parameter ""} || [string match :-* [lindex $cells 0]]} continue
        incr rows
        if {![string match "Pass *" [lindex $cells end]]} { lappend out "[lindex $cells 0]: [lindex $cells end]" }
    }
    if {!$rows} { error "cace: $path has no row" }
    return $out
}

proc signofffigure {logs run figure} {
    if {![dict exists $logs $run]} { error "signoff: no run $run" }
    if {![regexp -line "^$figure = (\\S+)\$" [dict get $logs $run] -> value] || ![cacefinite $value]} {
        error "signoff: no $figure in $run"
    }
    return $value
}

# reading a report
foreach {case script want} {
    missing       {cacetable $::cacecases/no_such.csv}                          {cace: tests/cases/cace/no_such.csv cannot be read}
    empty         {cacetable $::cacecases/empty.csv}                            {cace: tests/cases/cace/empty.csv has no header 'run,...'}
    short         {cacetable $::cacecases/short.csv}                            {cace: tests/cases/cace/short.csv: 'run_05,tt,0.145' has 3 fields, the header 4}
    header        {cacetable $::cacecases/header.csv}                           {cace: tests/cases/cace/header.csv has no run}
    nocolumn      {cacefigure [cacetable $::cacecases/good.csv] iq {}}          {cace: no column iq}
    notypical     {cacefigure [cacetable $::cacecases/notypical.csv] dropout {}} {cace: 0 runs of dropout at tt 27 C with {}}
    text          {cacefigure [cacetable $::cacecases/text.csv] dropout {}}     {cace: dropout = 'pass' is not a finite number}
    nan           {cacefigure [cacetable $::cacecases/nan.csv] dropout {}}      {cace: dropout = 'nan' is not a finite number}
    norun         {cacerun $::cacecases/no_such}                                {cace: no report under tests/cases/cace/no_such}
    nosummary     {cacerun $::cacecases/nosummary}                              {cace: tests/cases/cace/nosummary/RUN_2026-01-01_00-00-00 holds no summary.md}
    summary_empty {cacefailures $::cacecases/summary_empty.md}                 {cace: tests/cases/cace/summary_empty.md has no row}
} {
    test cace-read-$case "a report that cannot be read fails: $case" -body {
        errof $script
    } -result $want
}
test cace-read-good "the tt 27 C figure of a good table" -body {
    cacefigure [cacetable $cacecases/good.csv] dropout {}
} -result 0.145
test cace-read-conditions "the tt 27 C figure of a table with more conditions" -body {
    set rows [cacetable $cacecases/conditions.csv]
    list [cacefigure $rows iq {vdd 3.0}] [cacefigure $rows iq {vdd 4.3}] [errof {cacefigure $rows iq {vdd 3.3}}]
} -result {7.211e-05 7.437e-05 {cace: 0 runs of iq at tt 27 C with {vdd 3.3}}}
test cace-read-fixed "a table of one corner and temperature, which the datasheet fixes" -body {
    set rows [cacetable $cacecases/fixed.csv]
    list [cacefigure $rows pm {vdd 3.7 iload 0.0001} {corner tt temperature 27}] \
        [errof {cacefigure $rows pm {vdd 3.7 iload 0.0001}}] \
        [errof {cacefigure $rows pm {vdd 3.7 iload 0.0001} {corner ss temperature 27}}]
} -result {77.202 {cace: no column corner} {cace: 0 runs of pm at tt 27 C with {vdd 3.7 iload 0.0001}}}
test cace-read-failed "a summary with a failed row names it" -body {
    cacefailures $cacecases/summary_fail.md
} -result {{Dropout: Fail ❌}}

# the printed figures as figures.py hands them to cace: SI units, no unit in the name
proc caceprinted {dir} {
    if {![file executable .venv/bin/python]} { runcmd make --no-print-directory setup }
    lassign [runcmd .venv/bin/python -c {
import importlib.util, sys
spec = importlib.util.spec_from_file_location("figures", "cace/figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
found = figures.postprocess({}, {"simpath": sys.argv[1]})
print(" ".join(f"{name} {value:.6g}" for name, values in sorted(found.items()) for value in values))
} $dir] status out
    list $status [lindex [split $out \n] end]
}
test cace-printed-good "printed figures come in SI units under names without their unit" -body {
    caceprinted $cacecases/printed_good
} -result {0 {dropout 0.145345 line_reg 3.84615e-05 unity_crossings 1 vin_do 1.90924}}
foreach {case want} {
    printed_nan   {1 {ValueError: pm_deg = nan in tests/cases/cace/printed_nan/ngspice_stdout.out}}
    printed_text  {1 {ValueError: could not convert string to float: '72.37uA'}}
    printed_none  {1 {FileNotFoundError: no ngspice output tests/cases/cace/printed_none/ngspice_stdout.out}}
} {
    test cace-$case "a printed figure that cannot be read stops the row: $case" -body {
        caceprinted $cacecases/$case
    } -result $want
}

# the datasheet against the locked limits: limits, units, stretch and conditions
test cace-limits "cace/ldo.yaml holds the rows of signoff/ldo.limits.toml" -body {
    if {![file executable .venv/bin/python]} { runcmd make --no-print-directory setup }
    runcmd .venv/bin/python -c {
import tomllib, yaml
sheet = yaml.safe_load(open("cace/ldo.yaml"))
rows = {row["name"]: row for row in tomllib.load(open("signoff/ldo.limits.toml", "rb"))["spec"]}
for name in ["dropout", "line_reg", "load_reg", "pm", "pm_no_load", "iq", "vout", "psrr_1k", "undershoot", "startup"]:
    row, parameter = rows[name], sheet["parameters"].get(name)
    if not parameter:
        print(f"{name}: not in the datasheet")
        continue
    (spec,) = parameter["spec"].values()
    for bound, key in (("min", "minimum"), ("max", "maximum")):
        if row.get(bound) != spec.get(key, {}).get("value"):
            print(f"{name}: {key} {spec.get(key)} against {bound} {row.get(bound)}")
        if key in spec and spec[key].get("fail", True) == row.get("stretch", False):
            print(f"{name}: {key} fails {spec[key].get('fail', True)}, stretch {row.get('stretch', False)}")
    if spec.get("unit") != row["unit"]:
        print(f"{name}: unit {spec.get('unit')} against {row['unit']}")
    for condition, values in row.get("at", {}).items():
        values = values if isinstance(values, list) else [values]
        given = parameter["conditions"].get(condition, {})
        if given.get("enumerate", [given.get("typical")]) != values:
            print(f"{name}: {condition} {given} against {values}")
}
} -result {0 {}}

# cace's figures at tt 27 C against signoff's, from the same benches
if {[catch {cacereport} cacereport]} {
    set cacemissing $cacereport
    set cacereport ""
}
test cace-report "make cace-typical leaves a report in which every row passes" -body {
    if {$cacereport eq ""} { return "no report: $cacemissing" }
    cacefailures $cacereport/summary.md
} -result {}

set pmruns {}
foreach iload {0.0001 0.001 0.02} {
    foreach vdd {3.0 3.7 4.3} { lappend pmruns [list iload $iload vdd $vdd] }
}
foreach {row bench printed scale runs} [list \
    dropout  dropout dropout_mv         1e3 {{iload 0.02}} \
    line_reg line    line_reg_mv_per_v  1e3 {{iload 0.02}} \
    load_reg load    load_reg_mv_per_ma 1   {{vdd 3.7}} \
    iq       iq      iq_ua              1e6 {{vdd 3.0} {vdd 3.7} {vdd 4.3}} \
    pm       stb     pm_deg             1   $pmruns] {
    test cace-$row "cace's $row at tt 27 C is signoff's within 1 %" -body {
        if {$cacereport eq ""} { return "no report" }
        set rows [cacetable $cacereport/parameters/$row/simulation_summary.csv]
        set logs [simlogs signoff/ldo.toml $bench --schematic -j 4]
        set off {}
        foreach conditions $runs {
            set run tt_27[join [lmap {name value} $conditions {string cat _ $name _ $value}] ""]
            set cace [expr {[cacefigure $rows $row $conditions {corner tt temperature 27}] * $scale}]
            set signoff [signofffigure $logs $run $printed]
            puts [format "cace: %s %s: cace %.6g, signoff %s" $row $run $cace $signoff]
            if {abs($cace - $signoff) > 0.01 * abs($signoff)} { lappend off $run }
        }
        set off
    } -result {}
}

# cace/watch.py, which stops a cace run that stopped working, on small
# stand-ins in tests/cases/cace/watch; each returns {status log}
proc watch {args} {
    set log [file join [tcltest::temporaryDirectory] watch_[clock clicks].log]
    set dir tests/cases/cace/watch
    set cmd [lmap word $args {string map [list @ $dir/ %MARK $log.mark %LOG $log] $word}]
    lassign [runcmd python3 cace/watch.py {*}$cmd] status out
    set text ""
    if {[file exists $log]} {
        set f [open $log]
        set text [read $f]
        close $f
    }
    file delete $log $log.mark
    list $status $text $out
}
test watch-hang "a run with no process and no output is killed after its stack is written, and tried again" -body {
    lassign [watch --idle 1 --tries 2 --log %LOG -- python3 @hang.py] status text
    list $status [regexp -all {hang: started} $text] [regexp -all {watch: try [12] of 2: python3 ran no process} $text] \
        [regexp {File ".*hang.py", line \d+ in <module>} $text]
} -result {124 2 2 1}
test watch-quiet-past "silent and alone just past --idle: killed" -body {
    lindex [watch --idle 1 --log %LOG -- python3 @quiet.py 2] 0
} -result 124
test watch-quiet-within "silent and alone just within --idle: its own status" -body {
    lindex [watch --idle 2 --log %LOG -- python3 @quiet.py 1] 0
} -result 0
test watch-talk "a run that keeps writing is not stopped, however long it runs past --idle" -body {
    lassign [watch --idle 1 --log %LOG -- python3 @talk.py 0.3 3] status text
    list $status [string match "*talk: done*" $text]
} -result {0 1}
test watch-child "a silent run with a process of its own is not stopped" -body {
    lassign [watch --idle 1 --log %LOG -- python3 @child.py 3] status text
    list $status [string match "*child: done*" $text]
} -result {0 1}
test watch-second "a run that hangs once passes on its second try" -body {
    lassign [watch --idle 1 --tries 2 --log %LOG -- python3 @second.py %MARK] status text
    list $status [regexp -all {watch: try} $text] [string match "*second: done*" $text]
} -result {0 1 1}
test watch-status "a run's own failure is passed on, not tried again" -body {
    lassign [watch --idle 1 --tries 2 --log %LOG -- python3 @status.py 3] status text
    list $status [regexp -all {status: exiting} $text]
} -result {3 1}
foreach {case words want} {
    nocommand {--idle 1 --log %LOG --}                       {2 {watch: no command to run}}
    noidle    {--log %LOG -- true}                           {2 {*the following arguments are required: --idle}}
    textidle  {--idle abc --log %LOG -- true}                {2 {*argument --idle: 'abc' is not a number}}
    zeroidle  {--idle 0 --log %LOG -- true}                  {2 {*argument --idle: '0' is not above 0}}
    zerotries {--idle 1 --tries 0 --log %LOG -- true}        {2 {*argument --tries: '0' is not above 0}}
    noprogram {--idle 1 --log %LOG -- no_such_program} {2 {watch: cannot run no_such_program: No such file or directory}}
    nofolder  {--idle 1 --log /nonexistent/dir/x.log -- true} {2 {watch: cannot write /nonexistent/dir/x.log: No such file or directory}}
} {
    test watch-input-$case "bad input to watch.py fails with a clear message: $case" -body {
        lassign [watch {*}$words] status text out
        list $status [string match [lindex $want 1] [lindex [split [string trim $out] \n] end]]
    } -result [list [lindex $want 0] 1]
}
test cace-launcher "cace/run.py runs cace's command line" -body {
    if {![file executable .venv/bin/python]} { runcmd make --no-print-directory setup }
    runcmd .venv/bin/python cace/run.py --version
} -result {0 {cace 2.13.0}}
test cace-one-parameter "make cace runs one parameter at a time (two at once stop cace; see the Makefile)" -body {
    lassign [runcmd make --no-print-directory -n cace] status out
    list $status [regexp -all -- {--parallel-parameters 1 } $out] [regexp -all -- {--parallel-parameters} $out]
} -result {0 1 1}

# the datasheet of make cace-typical
proc typicalsheet {args} {
    set out [file join [tcltest::temporaryDirectory] typical_[clock clicks]]
    if {![file executable .venv/bin/python]} { runcmd make --no-print-directory setup }
    lassign [runcmd .venv/bin/python cace/benches.py $out {*}$args] status text
    list $status $out $text
}
test cace-typical-sheet "the typical datasheet holds the named rows at tt 27 C, with paths from its folder" -body {
    lassign [typicalsheet --typical iq pm] status out
    runcmd .venv/bin/python -c {
import sys, yaml
sheet = yaml.safe_load(open(sys.argv[1] + "/ldo.yaml"))
conditions = sheet["default_conditions"]
print(list(sheet["parameters"]), conditions["corner"]["enumerate"], conditions["temperature"]["enumerate"],
      sheet["paths"]["root"], sheet["paths"]["runs"].endswith("/runs"), sheet["paths"]["scripts"])
} $out
} -result {0 {['iq', 'pm'] ['tt'] [27] ../../.. True cace}}
test cace-typical-unknown "a parameter the datasheet lacks stops the typical datasheet" -body {
    lassign [typicalsheet --typical iq nosuch] status out text
    list $status $text [file exists $out/ldo.yaml]
} -match glob -result {1 {benches: */cace/ldo.yaml has no parameter nosuch} 0}
test cace-typical-none "the typical datasheet needs a parameter" -body {
    lassign [typicalsheet --typical] status out text
    list $status $text
} -result {1 {benches: --typical needs parameters}}
test cace-typical-flag "a wrong flag is refused" -body {
    lassign [typicalsheet --typ] status out text
    list $status $text
} -result {1 {usage: python cace/benches.py OUTDIR [--typical PARAMETER ...]}}

# the committed report of make cace: its first line names the run and the
# commit, and it holds a row for every parameter of the datasheet, given as
# name and {display result} pairs
proc cacedoc {path parameters} {
    if {[catch {open $path} f]} { error "cace: $path cannot be read" }
    set text [read $f]
    close $f
    set lines [split $text \n]
    if {![regexp {^<!-- generated by make cace from build/cace/runs/(RUN_[0-9_-]+)/summary.md, at commit ([0-9a-f]{7,40}), [0-9]{4}-[0-9]{2}-[0-9]{2} -->$} [lindex $lines 0] -> run commit]} {
        error "cace: $path does not name its run and commit on its first line"
    }
    if {![string match "*($run, cace *" $text]} { error "cace: $path names $run in its header alone" }
    set rows {}
    foreach line $lines {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] != 10 || [lindex $cells 0] in {Parameter ""} || [string match :-* [lindex $cells 0]]} continue
        lappend rows [list [lindex $cells 0] [lindex $cells 2]]
    }
    set out {}
    foreach {name row} $parameters {
        if {$row ni $rows} { lappend out "no row $name ([join $row {, }])" }
    }
    list $run $commit $out
}
foreach {case want} {
    doc_noheader {cace: tests/cases/cace/doc_noheader.md does not name its run and commit on its first line}
    doc_otherrun {cace: tests/cases/cace/doc_otherrun.md names RUN_2026-12-25_10-00-00 in its header alone}
    doc_norow    {RUN_2026-12-25_10-00-00 1afe5c0 {{no row line_reg (Line regulation, line_reg)}}}
    no_such      {cace: tests/cases/cace/no_such.md cannot be read}
} {
    test cace-$case "a report without its run or a row is refused: $case" -body {
        catch {cacedoc $::cacecases/$case.md {dropout {Dropout dropout} line_reg {{Line regulation} line_reg}}} out
        set out
    } -result $want
}
test cace-doc "doc/cace_ldo.md names its run and a commit of this history, and holds every row of cace/ldo.yaml" -body {
    package require yaml
    set parameters {}
    dict for {name parameter} [dict get [yaml::yaml2dict -file cace/ldo.yaml] parameters] {
        lappend parameters $name [list [dict get $parameter display] [lindex [dict keys [dict get $parameter spec]] 0]]
    }
    lassign [cacedoc doc/cace_ldo.md $parameters] run commit out
    lassign [runcmd git merge-base --is-ancestor $commit HEAD] status
    list [expr {[llength $parameters] / 2}] $status $out
} -result {10 0 {}}
