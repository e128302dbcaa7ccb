# EFLAB grader: reader of KLayout's XML report database (.lyrdb), as written by the kit's DRC deck
# (sky130A_mr.drc).  Plain Tcl (runs in Magic and in tclsh).  The reader is strict: the file must
# exist, be complete well-formed XML of the subset KLayout writes (elements, text, the <?xml ?>
# declaration, comments), declare its categories, and every item must name a declared category.
# Anything else is an error, which the DRC check turns into a FAIL.
namespace eval eflab::klrdb {}

proc eflab::klrdb::unescape {s} {
    string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $s
}

# Parse XML text into a tree: each node is {tag children text}; returns the root node.
proc eflab::klrdb::parse_xml {xml} {
    set stack [list [list #document {} {}]]
    set pos 0
    set n [string length $xml]
    while {$pos < $n} {
        set lt [string first < $xml $pos]
        if {$lt < 0} { set lt $n }
        if {$lt > $pos} {
            set text [string range $xml $pos [expr {$lt-1}]]
            set top [lindex $stack end]
            lset stack end 2 "[lindex $top 2]$text"
        }
        if {$lt >= $n} break
        if {[string range $xml $lt [expr {$lt+3}]] eq "<!--"} {
            set e [string first --> $xml $lt]
            if {$e < 0} { error "unterminated comment at offset $lt" }
            set pos [expr {$e+3}]; continue
        }
        set gt [string first > $xml $lt]
        if {$gt < 0} { error "unterminated tag at offset $lt (file truncated?)" }
        set tag [string range $xml [expr {$lt+1}] [expr {$gt-1}]]
        set pos [expr {$gt+1}]
        if {[string index $tag 0] eq "?"} {
            if {[string index $tag end] ne "?"} { error "bad declaration <$tag>" }
            continue
        }
        if {[string index $tag 0] eq "!"} { error "unsupported XML construct <$tag>" }
        if {[string index $tag 0] eq "/"} {
            set name [string trim [string range $tag 1 end]]
            if {[llength $stack] < 2} { error "closing tag </$name> with no open element" }
            set node [lindex $stack end]
            if {[lindex $node 0] ne $name} { error "closing tag </$name> does not match <[lindex $node 0]>" }
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            lset stack end 1 [linsert [lindex $parent 1] end $node]
            continue
        }
        set selfclose [expr {[string index $tag end] eq "/"}]
        if {$selfclose} { set tag [string range $tag 0 end-1] }
        if {![regexp {^([A-Za-z_][-A-Za-z0-9_.]*)(\s.*)?$} $tag -> name attrs]} { error "bad tag <$tag>" }
        if {$selfclose} {
            set parent [lindex $stack end]
            lset stack end 1 [linsert [lindex $parent 1] end [list $name {} {}]]
        } else {
            lappend stack [list $name {} {}]
        }
    }
    if {[llength $stack] != 1} {
        error "file ends inside <[lindex $stack end 0]> (truncated)"
    }
    set doc [lindex $stack 0]
    if {[string trim [lindex $doc 2]] ne ""} { error "text outside the root element" }
    set roots [lindex $doc 1]
    if {[llength $roots] != 1} { error "expected one root element, found [llength $roots]" }
    return [lindex $roots 0]
}

proc eflab::klrdb::children {node tag} {
    set r {}
    foreach c [lindex $node 1] { if {[lindex $c 0] eq $tag} { lappend r $c } }
    return $r
}
proc eflab::klrdb::child {node tag} {
    set c [children $node $tag]
    if {[llength $c] != 1} { error "<[lindex $node 0]> has [llength $c] <$tag> elements, expected 1" }
    lindex $c 0
}
proc eflab::klrdb::text {node} { string trim [unescape [lindex $node 2]] }

# Category names, nested categories joined with "." as KLayout names them in items.
proc eflab::klrdb::category_names {catsnode prefix} {
    set r {}
    foreach c [children $catsnode category] {
        set name [text [child $c name]]
        if {$name eq ""} { error "category without a name" }
        set full [expr {$prefix eq "" ? $name : "$prefix.$name"}]
        lappend r $full
        foreach sub [children $c categories] { lappend r {*}[category_names $sub $full] }
    }
    return $r
}

# Read a .lyrdb file.  Returns a dict: top (the report's top cell), categories (list of names),
# counts (dict category -> number of items, each item weighted by its multiplicity),
# total (sum of counts).  Errors on a missing, truncated or unexpected file.
proc eflab::klrdb::read {file} {
    if {![file exists $file]} { error "report $file was not written" }
    set h [open $file]; fconfigure $h -encoding utf-8; set xml [::read $h]; close $h
    if {[string trim $xml] eq ""} { error "report $file is empty" }
    if {[catch {parse_xml $xml} root]} { error "report $file is not complete XML: $root" }
    if {[lindex $root 0] ne "report-database"} { error "report $file: root element is <[lindex $root 0]>, not <report-database>" }
    set top [text [child $root top-cell]]
    set cats [category_names [child $root categories] ""]
    if {![llength $cats]} { error "report $file lists no categories (deck ran no rule?)" }
    set counts [dict create]
    foreach c $cats { dict set counts $c 0 }
    set total 0
    foreach item [children [child $root items] item] {
        set raw [text [child $item category]]
        # 'li.3' or nested 'a'.'b'
        set parts {}
        foreach {- q} [regexp -all -inline {'((?:[^']|'')*)'} $raw] { lappend parts [string map {'' '} $q] }
        set cat [expr {[llength $parts] ? [join $parts .] : $raw}]
        if {![dict exists $counts $cat]} { error "report $file: item of undeclared category $raw" }
        set mult 1
        set m [children $item multiplicity]
        if {[llength $m] > 1} { error "report $file: item with [llength $m] multiplicities" }
        if {[llength $m] == 1} {
            set mult [text [lindex $m 0]]
            if {![string is integer -strict $mult] || $mult < 1} { error "report $file: bad multiplicity '$mult'" }
        }
        dict incr counts $cat $mult
        incr total $mult
    }
    dict create top $top categories $cats counts $counts total $total
}
