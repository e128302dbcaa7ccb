# EFLAB relaxed-rule table (EFLAB specification, §3.3 and §3.4).
#
# One entry for each kit rule that the geometry of the project's cells touches (layers used:
# diff, tap, nwell, poly, licon, npc, nsdm, psdm, lvtn, li1, mcon, met1).  Each entry holds the kit's
# rule name, the kind of check, the GDS layers it reads, the kit's value, the margin and the
# relaxed value that the grader checks (grader/relaxed_check.py, grader/double_cut.py).
# Margins (§3.3): +0.02 um on every width, spacing, enclosure and extension rule; +20 % on every
# area rule; cut sizes (licon, mcon) stay exact (margin 0).  Lengths in um, areas in um^2.
#
# Rule names are those of the kit's KLayout deck sky130A.lydrc where it has the rule, else of the
# Magic tech file sky130A.tech (licon.5a, licon.5c, nsd.5a, ..., "licon.9 + psdm.5a").  The kit
# values are compared with the kit's own rule sources by tests/test_rules.tcl.
#
# Fields of an entry:
#   kind     width | space | enclosure | extension | area | exact_size
#   layers   list of layer expressions over GDS layer/datatype pairs:
#              A+B or, A&B and, A-B not, A@B polygons of A that overlap B, parentheses.
#            width, area, exact_size: every expression is checked on its own;
#            space: one expression = spacing within it; two = separation between them (an
#              overlap of the two also counts as a violation); opt "each": every expression
#              on its own;
#            enclosure: {outer inner} (inner outside outer also counts);
#            extension: {outer crossing}: outer must extend past every edge of (outer AND
#              crossing) that lies on the crossing layer's edge by at least the value
#              (poly.7: diffusion past the gate; poly.8: poly end-cap past the gate).
#   kit      the kit's value;  margin  0.02 (linear), 0.20 (area, a fraction), 0 (cut size)
#   relaxed  the value checked: kit + margin, kit * (1 + margin) for areas, kit for cut sizes
#   opt      comma list: projection (projection metric instead of euclidean), opposite (the
#            enclosure is needed on one pair of opposite sides only), gate_w (width of the
#            gate = diff AND poly along the poly edge, i.e. the transistor W), each,
#            touch_ok_at=EXPR (zero-distance pairs whose first edge lies on EXPR's edges are
#            not violations: poly over field touching its own gate),
#            outside=EXPR (width only: a marker of the width check counts where it reaches
#            outside EXPR; width inside EXPR is not this rule's: poly inside diffusion is the
#            gate), gate_zone=RULE|RULE... (with outside=, one layer: markers inside the
#            gate-continuation zone do not count either; its length E is the largest relaxed
#            value of the named rules of this table, read by the checker, never typed in).
#
# Gate length and poly.1a (EFLAB specification, §3.3, revision 2).  This project's reading of
# §3.3 revision 2, written down here and in template/template.md: gate length is not a drawing
# width; a transistor's channel length is its CoC length (never below the type's minimum L of
# §2.2) and the kit's DRC alone bounds it.  The relaxed poly width (poly.1a, kit 0.15 + 0.02)
# applies to field poly (poly outside diffusion), except the gate's own continuation past the
# diffusion it gates within a zone of length E = max(relaxed poly.4, relaxed poly.8) (0.15 um
# with this table) from the diffusion edge along the gate's direction, as wide as the gate: there the width
# measured is the gate length, which the kit's DRC bounds.  Beyond that zone, field poly
# narrower than the relaxed width fails, and so does poly beside the zone that is wider than the
# gate but narrower than the relaxed width.  Why a zone at all: read literally, "poly outside
# diffusion at least 0.17 wide" forbids every 0.15 um gate.  A 0.15 um gate whose poly widens to
# 0.17 exactly at the diffusion edge leaves a 0.01 um ledge of field poly touching the diffusion,
# which Magic's full DRC flags as poly.4 (poly spacing to diffusion < 0.075 um) and the relaxed
# poly.4 (0.095 um) flags too (the kit's KLayout deck passed it); so a gate-wide neck of at least
# the relaxed poly.4 spacing runs from the diffusion edge before the poly widens, and the end cap
# (poly.8, relaxed 0.15 um) is gate-wide.  The zone admits both and no more.  The conflict of
# the literal text with poly.4 is reported in the issue note.
#   How it is checked (grader/relaxed_check.py): the width markers of poly at 0.17 um are
#   clipped to outside diffusion and outside the zone; any remainder is a violation.  A corner
#   marker (the euclidean distance across the step where the gate-wide neck meets wider field
#   poly, its two edges not overlapping in projection) with one edge inside diffusion or the
#   zone is not a width of field poly and is not counted.  A gate drawn below the kit's minimum
#   length (0.145 um) passes this checker: the kit's DRC (poly.1a, §8.2) and the coc_length
#   check bound gate length.
#
# Not in the table: rules that are not a dimension (licon.4, licon.16, ct.4, n/psdm.8, nwell.4,
# ...), which the kit's DRC (§8.2) checks; the latch-up distance LU.2/LU.3, which the tap policy
# of template/template.tcl handles; rules for layers or devices the cells do not use (hvtp,
# areaid.sc/ce variants, resistors, via and above).  lvtn.3b (lvtn spacing to p-channel
# source/drain) is not in the table either: the kit's sky130A.lydrc checks 0.235 um (projection)
# under a message that says 0.18 um, so no single kit value can be read for it; the template keeps
# its LVTN band 0.35 um from the p-channel diffusion's band (template/template.md), above 0.235 um
# plus the margin; Magic's drc(full) (§8.2) checks its own lvtn.3b, 0.415 um between an lvt and
# a non-lvt transistor in the source/drain direction.

namespace eval eflab::rules {
    variable fields {name kind layers kit margin relaxed opt desc}
    variable kinds  {width space enclosure extension area exact_size}

    # name {kind layers kit margin relaxed opt desc}
    variable table {
        difftap.1   {width      {65/20 65/44}                 0.15   0.02 0.17   {}          "diffusion and tap width"}
        difftap.2   {width      {65/20 66/20}                 0.42   0.02 0.44   gate_w      "transistor width W (diff/tap.2, 01v8 devices outside areaid.sc)"}
        difftap.3   {space      {65/20+65/44}                 0.27   0.02 0.29   {}          "diffusion/tap spacing"}
        difftap.8   {enclosure  {64/20 65/20@94/20}           0.18   0.02 0.20   {}          "n-well enclosure of p+ diffusion"}
        difftap.9   {space      {65/20@93/44 64/20}           0.34   0.02 0.36   {}          "n+ diffusion spacing to n-well"}
        difftap.10  {enclosure  {64/20 65/44@93/44}           0.18   0.02 0.20   {}          "n-well enclosure of n+ tap"}
        difftap.11  {space      {65/44@94/20 64/20}           0.13   0.02 0.15   {}          "p+ tap spacing to n-well"}
        nwell.1     {width      {64/20}                       0.84   0.02 0.86   {}          "n-well width"}
        nwell.2a    {space      {64/20}                       1.27   0.02 1.29   {}          "n-well spacing"}
        poly.1a     {width      {66/20}                       0.15   0.02 0.17   {outside=65/20,gate_zone=poly.4|poly.8} "poly width outside diffusion (field poly), the gate-continuation zone excepted"}
        poly.2      {space      {66/20}                       0.21   0.02 0.23   {}          "poly spacing"}
        poly.4      {space      {66/20-65/20 65/20}           0.075  0.02 0.095  {projection,touch_ok_at=65/20&66/20} "field poly spacing to diffusion"}
        poly.5      {space      {66/20-65/20 65/44}           0.055  0.02 0.075  {}          "field poly spacing to tap"}
        poly.6      {space      {65/20&66/20 65/44}           0.30   0.02 0.32   projection  "gate spacing to tap"}
        poly.7      {extension  {65/20 66/20}                 0.25   0.02 0.27   {}          "diffusion extension past the gate (source/drain length)"}
        poly.8      {extension  {66/20 65/20}                 0.13   0.02 0.15   {}          "poly extension past the gate (end-cap)"}
        licon.1     {exact_size {66/44}                       0.17   0    0.17   {}          "licon cut size"}
        licon.2     {space      {66/44}                       0.17   0.02 0.19   {}          "licon spacing"}
        licon.5a    {enclosure  {65/20 66/44@65/20}           0.04   0.02 0.06   {}          "diffusion enclosure of licon"}
        licon.5c    {enclosure  {65/20 66/44@65/20}           0.06   0.02 0.08   opposite    "diffusion enclosure of licon on one pair of opposite sides"}
        licon.7     {enclosure  {65/44 66/44@65/44}           0.12   0.02 0.14   opposite    "tap enclosure of licon on one pair of opposite sides"}
        licon.8     {enclosure  {66/20 66/44@66/20}           0.05   0.02 0.07   {}          "poly enclosure of licon"}
        licon.8a    {enclosure  {66/20 66/44@66/20}           0.08   0.02 0.10   opposite    "poly enclosure of licon on one pair of opposite sides"}
        licon.9+psdm.5a {space  {66/44@66/20 65/20@94/20}     0.235  0.02 0.255  {}          "poly licon spacing to p+ diffusion (Magic: licon.9 + psdm.5a)"}
        licon.11    {space      {66/44@(65/20+65/44) 65/20&66/20} 0.055 0.02 0.075 {}        "diffusion/tap licon spacing to gate"}
        licon.13    {space      {66/44@(65/20+65/44) 95/20}   0.09   0.02 0.11   {}          "diffusion/tap licon spacing to npc"}
        licon.14    {space      {66/44@66/20 65/20+65/44}     0.19   0.02 0.21   {}          "poly licon spacing to diffusion/tap"}
        licon.15    {enclosure  {95/20 66/44@66/20}           0.10   0.02 0.12   {}          "npc enclosure of poly licon"}
        npc.1       {width      {95/20}                       0.27   0.02 0.29   {}          "npc width"}
        npc.2       {space      {95/20}                       0.27   0.02 0.29   {}          "npc spacing"}
        npc.4       {space      {95/20 65/20&66/20}           0.09   0.02 0.11   {}          "npc spacing to gate"}
        nsdm.1      {width      {93/44}                       0.38   0.02 0.40   {}          "nsdm width"}
        psdm.1      {width      {94/20}                       0.38   0.02 0.40   {}          "psdm width"}
        n/psdm.1    {space      {93/44 94/20}                 0.38   0.02 0.40   each        "nsdm spacing and psdm spacing"}
        nsd.5a      {enclosure  {93/44 65/20@93/44}           0.125  0.02 0.145  {}          "nsdm enclosure of n+ diffusion"}
        psd.5a      {enclosure  {94/20 65/20@94/20}           0.125  0.02 0.145  {}          "psdm enclosure of p+ diffusion"}
        nsd.5b      {enclosure  {93/44 65/44@93/44}           0.125  0.02 0.145  {}          "nsdm enclosure of n+ tap"}
        psd.5b      {enclosure  {94/20 65/44@94/20}           0.125  0.02 0.145  {}          "psdm enclosure of p+ tap"}
        n/psdm.7    {space      {(65/20+65/44)&93/44 (65/20+65/44)&94/20} 0.13 0.02 0.15 {}  "n+ diffusion/tap spacing to p+ diffusion/tap"}
        n/psdm.10a  {area       {93/44}                       0.265  0.20 0.318  {}          "nsdm area"}
        n/psdm.10b  {area       {94/20}                       0.265  0.20 0.318  {}          "psdm area"}
        nsd.10b     {area       {65/44@93/44}                 0.07011 0.20 0.084132 {}       "n+ tap area"}
        psd.10b     {area       {65/44@94/20}                 0.07011 0.20 0.084132 {}       "p+ tap area"}
        lvtn.1a     {width      {125/44}                      0.38   0.02 0.40   {}          "lvtn width"}
        lvtn.2      {space      {125/44}                      0.38   0.02 0.40   {}          "lvtn spacing"}
        lvtn.3a     {space      {125/44 (65/20&66/20)-125/44} 0.18   0.02 0.20   {}          "lvtn spacing to a gate outside it"}
        lvtn.4b     {enclosure  {125/44 (65/20&66/20)@125/44} 0.18   0.02 0.20   {}          "lvtn enclosure of its gates"}
        li.1        {width      {67/20}                       0.17   0.02 0.19   {}          "li1 width"}
        li.3        {space      {67/20}                       0.17   0.02 0.19   {}          "li1 spacing"}
        li.5        {enclosure  {67/20 66/44}                 0.08   0.02 0.10   opposite    "li1 enclosure of licon on one pair of opposite sides"}
        li.6        {area       {67/20}                       0.0561 0.20 0.06732 {}         "li1 area"}
        ct.1        {exact_size {67/44}                       0.17   0    0.17   {}          "mcon cut size"}
        ct.2        {space      {67/44}                       0.19   0.02 0.21   {}          "mcon spacing"}
        m1.1        {width      {68/20}                       0.14   0.02 0.16   {}          "met1 width"}
        m1.2        {space      {68/20}                       0.14   0.02 0.16   {}          "met1 spacing"}
        m1.4        {enclosure  {68/20 67/44}                 0.03   0.02 0.05   {}          "met1 enclosure of mcon"}
        m1.5        {enclosure  {68/20 67/44}                 0.06   0.02 0.08   opposite    "met1 enclosure of mcon on one pair of opposite sides"}
        m1.6        {area       {68/20}                       0.083  0.20 0.0996 {}          "met1 area"}
    }
}

# Names in table order.
proc eflab::rules::names {} {
    variable table
    dict keys $table
}

# The entry of rule NAME as a dict with the keys of $fields; error when there is none.
proc eflab::rules::get {name} {
    variable table
    variable fields
    if {![dict exists $table $name]} { error "no relaxed rule named '$name'" }
    set e [dict get $table $name]
    if {[llength $e] != [llength $fields] - 1} { error "malformed relaxed rule entry '$name'" }
    set d [dict create name $name]
    foreach f [lrange $fields 1 end] v $e { dict set d $f $v }
    return $d
}

# Write the table as TSV for the checkers: a header line, then one line per rule with
# name, kind, layers (space separated), kit, margin, relaxed, opt ("-" when empty).
proc eflab::rules::write_tsv {file} {
    variable kinds
    set s "name\tkind\tlayers\tkit\tmargin\trelaxed\topt\n"
    foreach n [names] {
        set e [get $n]
        if {[dict get $e kind] ni $kinds} { error "rule $n: unknown kind [dict get $e kind]" }
        set opt [dict get $e opt]
        if {$opt eq ""} { set opt - }
        append s [join [list $n [dict get $e kind] [join [dict get $e layers] " "] \
            [dict get $e kit] [dict get $e margin] [dict get $e relaxed] $opt] \t] \n
    }
    file mkdir [file dirname [file normalize $file]]
    set h [open $file w]
    puts -nonewline $h $s
    close $h
    return $file
}
