# EFLAB cell template: the constants every cell, check and flow reads.
# Values from the EFLAB specification, sections 3.1 and 3.2, plus the project's own choices
# (rail width, implant bands, tap distance) documented in template/template.md.
# All lengths in microns; y = 0 is the VGND rail centre, y = row_h the VPWR rail centre.
namespace eval eflab::tpl {
    variable site_name   eflab15t
    variable site_w      0.46
    variable tracks      15
    variable track_pitch 0.34
    variable row_h       5.10
    variable grid        0.005

    # li1 pin grid (spec 3.2): x = 0.23 + 0.46k, y = 0.17 + 0.34k
    variable li1_x0 0.23
    variable li1_dx 0.46
    variable li1_y0 0.17
    variable li1_dy 0.34

    # Rails: met1 centred on y = 0 (VGND) and y = row_h (VPWR), full cell width.
    variable rail_met1_half 0.24 ;# met1 rail width 0.48
    variable rail_li1_half  0.17 ;# li1 rail width 0.34, under the met1 rail
    # mcon on each rail at every site centre x = 0.23 + 0.46k, y = rail centre
    variable rail_mcon 0.17

    # Well and implant bands, identical in every cell, full cell width (y ranges):
    #   psdm  ptap band   [0.00, 0.76]   p+ taps (tap cell only)
    #   nsdm  nmos band   [0.76, 2.55]   n-channel devices
    #   psdm  pmos band   [2.55, 4.34]   p-channel devices
    #   nsdm  ntap band   [4.34, 5.10]   n+ taps (tap cell only)
    #   nwell             [2.55, 5.10]
    #   lvtn  nmos band   [0.76, 2.55]   every n-channel device is sky130_fd_pr__nfet_01v8_lvt
    #                                    (the CoC bench's choice); the band is in every cell
    variable nwell_y   {2.55 5.10}
    variable bands     {psdm {0.00 0.76} nsdm {0.76 2.55} psdm {2.55 4.34} nsdm {4.34 5.10} lvtn {0.76 2.55}}

    # Tap policy: eflab__tap_1 at each row end and at most tap_max_dist_um between
    # the left edges of consecutive tap cells in a row.  Latch-up rules LU.2/LU.3 of the kit
    # (Magic tech: diffusion within 15.0 um of a tap), less the 0.02 um margin of spec 3.3,
    # allow 14.98 um; a distance of 27.6 um (60 sites) between tap cells keeps every diffusion
    # within 13.8 um + the tap cell's own width of a tap.  See template.md.
    variable tap_cell         eflab__tap_1
    variable tap_max_dist_um  27.60
    variable lu_dist_um       15.0

    variable fill_cells {eflab__fill_1}
}

proc eflab::tpl::on_grid {v {g 0.005}} {
    expr {abs($v/$g - round($v/$g)) < 1e-6}
}
# true if x is a li1 pin column and y a li1 pin row
proc eflab::tpl::on_li1_x {x} {
    variable li1_x0; variable li1_dx
    set k [expr {($x - $li1_x0)/$li1_dx}]
    expr {abs($k - round($k)) < 1e-6}
}
proc eflab::tpl::on_li1_y {y} {
    variable li1_y0; variable li1_dy
    set k [expr {($y - $li1_y0)/$li1_dy}]
    expr {abs($k - round($k)) < 1e-6}
}
