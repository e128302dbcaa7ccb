# EFLAB bench library: the ngspice job runner (see bench/lib/bench.tcl).
#
# One pool per process: at most max_jobs ngspice processes at once (the machine is shared), each
# `ngspice -b DECK` in its own run folder with a .spiceinit of one thread.  A job is a dict:
#   name     its name in messages and results
#   dir      the run folder (ngspice's working folder; DIR/.spiceinit is written)
#   deck     the deck file (in DIR, or a full path), written by the caller
#   log      the file that receives the standard output (and the error stream unless err is given)
#   err      optional: a separate file for the error stream
#   timeout  optional: seconds before the run is killed (a run cut off is a failure)
#   prio     optional: the queue's order, smallest first, then first come (default 0)
# Its result is a dict: name, status (ok | exit | timeout | aborted | nostart), rc (the exit
# status), seconds, out (the output text), err (the error-stream text, or "").  "ok" means only
# that ngspice exited with status 0: the caller parses the output (ngspice exits 0 on a failed
# measure).
namespace eval ::eflab::bench {
    variable jq
    array set jq {queue {} running {} seq 0 aborted 0 batch 0}
    # At most 3 processes; EFLAB_NGSPICE_JOBS (1..3) lowers the limit, e.g. when two builds run
    # side by side.  A bench may lower it further (set_max_jobs).
    variable max_jobs 3
    if {[info exists ::env(EFLAB_NGSPICE_JOBS)] && [string is integer -strict $::env(EFLAB_NGSPICE_JOBS)] &&
        $::env(EFLAB_NGSPICE_JOBS) >= 1 && $::env(EFLAB_NGSPICE_JOBS) < 3} {
        set max_jobs $::env(EFLAB_NGSPICE_JOBS)
    }
    # Time limit of one run of run_decks (s).
    variable timeout_s 1200
}

# Lower the pool's limit to N (at least 1); never raised above the limit set from the
# environment.  Returns the limit in force.
proc ::eflab::bench::set_max_jobs {n} {
    variable max_jobs
    if {![string is integer -strict $n] || $n < 1} { error "ngspice jobs: '$n' is not a count of at least 1" }
    if {$n < $max_jobs} { set max_jobs $n }
    return $max_jobs
}

# Queue JOB; CALLBACK (a command prefix) is called with the result dict when it has ended.
proc ::eflab::bench::submit {job callback} {
    variable jq
    foreach k {name dir deck log} {
        if {![dict exists $job $k]} { error "ngspice job: no $k" }
    }
    set prio [expr {[dict exists $job prio] ? [dict get $job prio] : 0}]
    lappend jq(queue) [list $prio [incr jq(seq)] $job $callback]
    after idle ::eflab::bench::pump
}

proc ::eflab::bench::pump {} {
    variable jq; variable max_jobs
    if {$jq(aborted)} return
    while {[llength $jq(running)] < $max_jobs && [llength $jq(queue)]} {
        set jq(queue) [lsort -index 0 -real [lsort -index 1 -integer $jq(queue)]]
        set jq(queue) [lassign $jq(queue) item]
        lassign $item prio seq job cb
        start $job $cb
    }
}

proc ::eflab::bench::finish {cb res} {
    after idle [list {*}$cb $res]
    after idle ::eflab::bench::pump
}

proc ::eflab::bench::start {job cb} {
    variable jq
    set name [dict get $job name]
    set dir [dict get $job dir]
    set res [dict create name $name status nostart rc -1 seconds 0 out "" err ""]
    if {[auto_execok ngspice] eq ""} {
        finish $cb [dict replace $res out "tool ngspice not found on PATH"]
        return
    }
    file mkdir $dir
    write_spiceinit $dir
    set deck [dict get $job deck]
    set errf [expr {[dict exists $job err] ? [dict get $job err] : ""}]
    set redir [expr {$errf eq "" ? [list 2>@1] : [list 2> [file normalize $errf]]}]
    set here [pwd]
    cd $dir
    set rc [catch {open |[list ngspice -b $deck {*}$redir] r} ch]
    cd $here
    if {$rc} {
        finish $cb [dict replace $res out "ngspice could not start: $ch"]
        return
    }
    fconfigure $ch -blocking 0 -translation auto
    set jq(buf,$ch) ""
    set jq(job,$ch) [list $job $cb]
    set jq(t0,$ch) [clock milliseconds]
    set jq(flag,$ch) ""
    set jq(timer,$ch) ""
    if {[dict exists $job timeout] && [dict get $job timeout] ne ""} {
        set jq(timer,$ch) [after [expr {int([dict get $job timeout] * 1000)}] [list ::eflab::bench::kill $ch timeout]]
    }
    lappend jq(running) $ch
    fileevent $ch readable [list ::eflab::bench::readable $ch]
}

proc ::eflab::bench::kill {ch why} {
    variable jq
    set jq(flag,$ch) $why
    foreach p [pid $ch] { catch {exec kill $p} }
}

proc ::eflab::bench::readable {ch} {
    variable jq
    append jq(buf,$ch) [read $ch]
    if {![eof $ch]} return
    fileevent $ch readable {}
    if {$jq(timer,$ch) ne ""} { after cancel $jq(timer,$ch) }
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} cerr opts]
    lassign $jq(job,$ch) job cb
    set secs [expr {([clock milliseconds] - $jq(t0,$ch)) / 1000.0}]
    set out $jq(buf,$ch)
    set flag $jq(flag,$ch)
    unset jq(buf,$ch) jq(job,$ch) jq(t0,$ch) jq(flag,$ch) jq(timer,$ch)
    set jq(running) [lsearch -all -inline -not -exact $jq(running) $ch]
    writefile [dict get $job log] $out
    set errt ""
    if {[dict exists $job err] && [file exists [dict get $job err]]} { set errt [readfile [dict get $job err]] }
    set status ok; set code 0
    if {$flag ne ""} {
        set status $flag; set code -1
    } elseif {$rc} {
        set ec [dict get $opts -errorcode]
        set status exit
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    finish $cb [dict create name [dict get $job name] status $status rc $code seconds $secs out $out err $errt]
}

# Stop the pool: no new run starts, the running ones are killed (status aborted), the queued ones
# are answered "aborted".
proc ::eflab::bench::abort {} {
    variable jq
    if {$jq(aborted)} return
    set jq(aborted) 1
    foreach ch $jq(running) { kill $ch aborted }
    foreach item $jq(queue) {
        lassign $item prio seq job cb
        after idle [list {*}$cb [dict create name [dict get $job name] status aborted rc -1 seconds 0 out "" err ""]]
    }
    set jq(queue) {}
}

# Inside a coroutine: run JOB and return its result (the coroutine yields meanwhile).
proc ::eflab::bench::run_here {job} {
    if {[info coroutine] eq ""} { error "run_here: not inside a coroutine" }
    submit $job [list [info coroutine]]
    return [yield]
}

# Run JOBS (a list of job dicts) and wait for all of them: a dict name -> result.
proc ::eflab::bench::run_batch {jobs} {
    variable jq
    set b [incr jq(batch)]
    set jq(b$b,left) [llength $jobs]
    set jq(b$b,res) [dict create]
    if {![llength $jobs]} { return [dict create] }
    foreach j $jobs { submit $j [list ::eflab::bench::batch_done $b] }
    while {$jq(b$b,left) > 0} { vwait ::eflab::bench::jq(b$b,tick) }
    set r $jq(b$b,res)
    unset jq(b$b,left) jq(b$b,res)
    catch {unset jq(b$b,tick)}
    return $r
}
proc ::eflab::bench::batch_done {b res} {
    variable jq
    dict set jq(b$b,res) [dict get $res name] $res
    incr jq(b$b,left) -1
    set jq(b$b,tick) 1
}

# The characteriser's way of running decks (also the function bench's): JOBS is a list of dicts
# name dir deck expect (deck: the deck's text).  Writes DIR/<tail of name>.sp and .log, runs them
# (at most max_jobs at once, each limited to timeout_s), parses each output with
# ::eflab::bench::parse (EXPECT; PARSEOPTS passed on).  Returns a dict name -> parsed values, with
# _seconds, the run time.  Any failure (no start, exit status, time-out, a parse error) raises an
# error naming every failed job, after all of them have ended.
proc ::eflab::bench::run_decks {jobs args} {
    variable timeout_s
    need_tool ngspice
    set specs {}
    set expect [dict create]
    foreach j $jobs {
        set name [dict get $j name]
        set dir [dict get $j dir]
        set base [file tail $name]
        writefile [file join $dir $base.sp] [dict get $j deck]
        lappend specs [dict create name $name dir $dir deck $base.sp log [file join $dir $base.log] timeout $timeout_s]
        dict set expect $name [dict get $j expect]
    }
    set res [run_batch $specs]
    set out [dict create]
    set errors {}
    foreach j $jobs {
        set name [dict get $j name]
        set r [dict get $res $name]
        set log [file join [dict get $j dir] [file tail $name].log]
        switch -- [dict get $r status] {
            ok {
                if {[catch {parse [dict get $r out] [dict get $expect $name] {*}$args} p]} {
                    lappend errors "$name: $p (see $log)"
                } else {
                    dict set p _seconds [dict get $r seconds]
                    dict set out $name $p
                }
            }
            timeout { lappend errors "$name: ngspice timed out after $timeout_s s" }
            exit    { lappend errors "$name: ngspice exited with status [dict get $r rc] (see $log)" }
            default { lappend errors "$name: ngspice [dict get $r status]: [dict get $r out]" }
        }
    }
    if {[llength $errors]} { error [join $errors "; "] }
    return $out
}
