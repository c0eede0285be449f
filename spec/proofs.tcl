# Which CI checks prove which row of the client's brief (spec/brief.md, a copy of
# ../shared/BRIEF.md). flow/brief_check.tcl (run by tests/t_90_openfig.tcl, after every other test)
# reads it with this run's results (build/tests/results.json, written by tests/run.tcl).
#
# proofs: brief ID -> list of "<test file>:<check name pattern>" (string match glob on the check
# name as the test prints it; the file is the test's name without .tcl). An ID is proved when every
# pattern matched at least one check of this run, every matched check passed and no mapped test
# file ended badly. A damaged-copy check passes when the gate caught the damage (t::must_fail).
# List only what is built and proved; every other ID of the brief is a row under "Not built yet"
# in OPEN-FIGURES.md.
set proofs {
    C-etl2_1 {
        {t_10_drc_cell:drc wl_etl2_1: real cell, --max 0}
        {t_10_drc_cell:magic drc wl_etl2_1: real cell}
        {t_11_lvs_cell:lvs wl_etl2_1: real cell}
        {t_12_abut:abut_wl_etl2_1}
        {t_13_notkit:notkit_wl_etl2_1}
        {t_14_lef:lef_wl_etl2_1}
        {t_15_libcheck:libcheck_typ}
        {t_15_libcheck:libcheck_slow}
        {t_15_libcheck:libcheck_fast}
        {t_17_extract:wl_etl2_1_rc_equals_c}
        {t_18_gds_labels:gdstexts wl_etl2_1: real export}
        {t_20_func:func_wl_etl2_1_typ}
        {t_20_func:func_wl_etl2_1_slow}
        {t_30_char:libsane_typ}
        {t_30_char:libsane_slow}
        {t_30_char:libsane_fast}
        {t_30_char:verilog_register_specify}
        {t_31_views:views_real}
        {t_40_resim:resim_real_wl_etl2_1_typ}
        {t_40_resim:resim_real_wl_etl2_1_slow}
        {t_40_resim:resim_real_wl_etl2_1_fast}
        {t_50_block:block_orfs_sr8}
        {t_50_block:block_lvs_sr8}
        {t_50_block:block_drc_sr8}
    }
    F-footer {
        {t_21_swing:swing_wl_etl2_1_footer_found}
        {t_21_swing:swing_wl_etl2_1_typ_footer_bridged}
        {t_21_swing:swing_wl_etl2_1_slow_footer_bridged}
        {t_21_swing:swing_wl_etl2_1_fast_footer_bridged}
        {t_21_swing:func_wl_etl2_1_typ_footer_bridged}
    }
    F-hold {
        {t_15_libcheck:libcheck_typ_hold_halved}
        {t_15_libcheck:libcheck_slow_hold_halved}
        {t_15_libcheck:libcheck_fast_hold_halved}
        {t_15_libcheck:libcheck_tiny_hold_halved}
        {t_40_resim:resim_damage_hold_halved}
    }
    F-space {
        {t_10_drc_cell:drc wl_etl2_1: M1 space 0.17 caught, --max 0}
        {t_10_drc_cell:drc wl_etl2_1: M1 space 0.17, --max * (its count)}
        {t_10_drc_cell:drc wl_etl2_1: M1 space 0.17, --max * (one below)}
        {t_10_drc_cell:magic drc wl_etl2_1: M1 space 0.17 caught}
    }
    F-contact {
        {t_11_lvs_cell:lvs-netgen wl_etl2_1: only contact of the footer gates (MNF1-9) removed}
        {t_11_lvs_cell:lvs-klayout wl_etl2_1: only contact of the footer gates (MNF1-9) removed}
    }
    F-swap {
        {t_11_lvs_cell:lvs-netgen wl_etl2_1: D and CLK labels swapped}
        {t_11_lvs_cell:lvs-klayout wl_etl2_1: D and CLK labels swapped}
    }
    F-cut {
        {t_11_lvs_cell:lvs-netgen wl_etl2_1: CKD wire cut in two}
        {t_11_lvs_cell:lvs-klayout wl_etl2_1: CKD wire cut in two}
    }
    F-lefpin {
        {t_14_lef:lef_wl_etl2_1_pin_0p5_sideways}
        {t_14_lef:lef_wl_etl2_1_pin_0p01_out}
        {t_14_lef:lef_wl_etl2_1_pin_0p01_in}
    }
    F-delay {
        {t_15_libcheck:libcheck_typ_clkq_halved}
        {t_15_libcheck:libcheck_slow_clkq_halved}
        {t_15_libcheck:libcheck_fast_clkq_halved}
        {t_15_libcheck:libcheck_tiny_clkq_halved}
        {t_40_resim:resim_damage_delay_x0.5}
    }
    P-xcheck {
        {t_42_energy_xcheck:*}
        {t_42_energy_xcheck:xcheck_real}
        {t_42_energy_xcheck:xcheck_ours_*}
        {t_42_energy_xcheck:xcheck_kit_*}
        {t_42_energy_xcheck:xcheck_miswired}
    }
}
