# EFLAB routed block: the block's own settings, read by every block script (tclsh, openroad, Magic).
# Values of the EFLAB specification are not copied here except where a script must name them;
# tests/test_block.tcl compares those (corner_rc, sim corners) with the specification's values.
namespace eval eflab::block {
    variable top        ring29_inv
    variable stages     29
    variable core_rows  4
    variable core_sites 100          ;# 46.0 um: two met4 straps at the sky130hd pitch fit
    variable core_margin_sites 10    ;# die margin around the core: 4.6 um
    variable core_margin_rows  1     ;# 5.1 um
    variable density    0.5
    variable seed       42
    variable strap_w_um      1.6
    variable strap_pitch_um  27.14
    variable strap_offset_um 13.57
    # Corner and RC pairs for extraction and timing (EFLAB specification §4.3):
    # corner name -> {model corner, temperature C, OpenRCX rules file in libs.tech/openlane,
    #                 Liberty file under lib/}
    variable corners {
        tt_025C_0v20 {tt 25  rules.openrcx.sky130A.nom.calibre eflab_tt_025C_0v20.lib}
        ss_n40C_0v20 {ss -40 rules.openrcx.sky130A.max.calibre eflab_ss_n40C_0v20.lib}
    }
    variable vdd 0.20
}
namespace eval eflab::block {
    # OpenSTA: the stage whose A->Y arc is disabled to open the ring (block/sta.tcl)
    variable sta_break_stage x0
}
namespace eval eflab::block {
    # Simulation (block/sim.tcl): periods discarded as start-up, periods measured, first tstop per
    # corner (s; longer runs follow from the crossings seen), most runs per corner, swing limit
    # as a fraction of VDD from each rail (EFLAB specification §8.4).
    variable sim_skip_periods 2
    variable sim_periods      5
    variable sim_tstop_guess  {tt_025C_0v20 0.025 ss_n40C_0v20 15.0}
    # first stop time of the kit ring of §6.4(a) at the typical corner (block/kitring.tcl, s)
    variable kit_tstop_guess  1.0
    variable sim_tries        3
    variable sim_polls        2400    ;# block/run.tcl waits at most 2400 x 0.5 s for them
    variable swing_frac       0.10
    # Relative limit of |f_sim - 1/T_sta| / (1/T_sta) (EFLAB specification §9.3 figure)
    variable sta_vs_sim_tol   0.10
}
