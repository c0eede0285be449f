# The written spec of wordlatch: corners, block constraints, Liberty template.
# Tests compare the flow's files (SDC, config, Liberty headers) with these values.
set spec [dict create \
  corners {
    typ  {models mos_tt vdd 1.20 temp 25  lib wordlatch_typ_1p20V_25C  rcx ihp-sg13g2.nom.magic.rules kitlib sg13g2_stdcell_typ_1p20V_25C}
    slow {models mos_ss vdd 1.08 temp 125 lib wordlatch_slow_1p08V_125C rcx ihp-sg13g2.max.magic.rules kitlib sg13g2_stdcell_slow_1p08V_125C}
    fast {models mos_ff vdd 1.32 temp -40 lib wordlatch_fast_1p32V_m40C rcx ihp-sg13g2.min.magic.rules kitlib sg13g2_stdcell_fast_1p32V_m40C}
  } \
  characterised {typ slow fast} \
  extraction {recipe rc other c extresist_tolerance 10 sidewall_scale 0.5} \
  targets {
    clk_charge_fF 0.70 clkq_rise_ps 1.10 clkq_fall_ps 1.10
    energy_idle_fJ 0.60 energy_act50_fJ 0.75 energy_act100_fJ 0.85
    d_charge_fF 2.00 area_um2 0.85
    repath_margin_ps 100 block_hold_cells_per_stage 1
  } \
  sdc {
    clock_name clk clock_period 2.0
    uncertainty_setup 0.10 uncertainty_hold 0.05
    input_delay 0.40 output_delay 0.40
    input_transition 0.10 output_load 0.010
  } \
  char_accuracy {clk_q_ps 1.0 transition_pct 3.0 constraint_ps 10.0 energy_pct 1.0 capacitance_pct 1.0 leakage_pct 1.0} \
  derates {late 1.05 early 0.95} \
  limits {max_transition 0.50 max_capacitance 0.20 max_fanout 16} \
  liberty {
    delay_index_1 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
    delay_index_2 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
    constraint_index {0.0186 0.51636 1.263 2.5074}
    delay_threshold_pct 50 slew_lower_pct 20 slew_upper_pct 80
    time_unit 1ns capacitive_load_unit {1 pf} leakage_power_unit 1pW voltage_unit 1V
  } \
]
# extraction: the kind of Magic netlist (flow/magic/extract.tcl) every figure comes from (Liberty,
# datasheet, comparison, OPEN-FIGURES): rc = extresist R networks + all capacitance once; the other
# kind (c = capacitance only) is printed beside it in the comparison; sidewall_scale: the factor on
# the kit's Magic sidewall coefficients (flow/lib/extraction.tcl, wl::extract_tech, says why).
# Units: V, C, ns, pF. Liberty index_1 of delay tables is input transition (ns), index_2 load (pF);
# constraint tables are 4x4 on (related pin transition x constrained pin transition).
# char_accuracy: how far the characterisation may be from a reference run of the same cell and
# corner by the previous method at a 5 ps step and 12 bisection steps (flow/char/accuracy.tcl):
# CLK->Q and constraints in ps, the rest in % of the reference.
# targets: the client's figures for each register (issue 6). The first eight are factors on the kit
# register sg13g2_dfrbpq_1's figure on the same bench (flow/compare.tcl; at most this many times);
# repath_margin_ps: the least register -> mux -> register hold margin at typ, slow and fast
# (flow/repath.tcl); block_hold_cells_per_stage: the most hold cells the flow may put in one sr8 stage.
