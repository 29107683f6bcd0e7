# Every item of the brief (../shared/reference/brief.txt), named in our own words, with the tests that prove
# it. `chimla unmet` prints an item that is not built, or whose tests did not all pass in the last pytest run
# (build/junit.xml, written by `make test`). A test id without brackets stands for all its parametrisations.
# section: the brief's bulleted lists as <list>#<bullet> (spec, benches, phase2, faults; tests/test_ledger.py
# holds that each bullet has an item), or a free name for items of the brief's running text.
# Whether a measured figure meets its limit is the ledger's business (spec/unmet.yaml, test_ledger.py).
items:
  # ---- the specification table: each row measured for every rival, both views, the short corners -------------
  - id: row-noise
    section: spec#1
    what: input-referred noise measured for every rival in both views at the short corners and over the VCM range
    tests:
      - tests/test_check.py::test_every_row_measured_at_every_short_corner
      - tests/test_check.py::test_every_row_measured_after_extraction
      - tests/test_noise.py::test_short_noise_is_a_measurement_at_tt
      - tests/test_vcm.py::test_noise_measured_over_the_vcm_range
      - tests/test_ledger.py::test_ledger_holds_exactly_the_unmet_figures
  - id: row-offset
    section: spec#2
    what: offset (rms of the MC trip points, kit mismatch, fixed seed) for every rival in both views
    tests:
      - tests/test_check.py::test_every_row_measured_at_every_short_corner
      - tests/test_check.py::test_every_row_measured_after_extraction
      - tests/test_ledger.py::test_ledger_holds_exactly_the_unmet_figures
  - id: row-delay
    section: spec#3
    what: CLK-Q delay at 5 mV for every rival in both views
    tests:
      - tests/test_check.py::test_every_row_measured_at_every_short_corner
      - tests/test_check.py::test_every_row_measured_after_extraction
      - tests/test_decide.py::test_resolves_5mv_at_tt
      - tests/test_ledger.py::test_ledger_holds_exactly_the_unmet_figures
  - id: row-energy
    section: spec#4
    what: energy per decision for every rival in both views
    tests:
      - tests/test_check.py::test_every_row_measured_at_every_short_corner
      - tests/test_check.py::test_every_row_measured_after_extraction
      - tests/test_ledger.py::test_ledger_holds_exactly_the_unmet_figures
  - id: row-kickback
    section: spec#5
    what: kickback on the floating 50 fF match line for every rival in both views
    tests:
      - tests/test_check.py::test_every_row_measured_at_every_short_corner
      - tests/test_check.py::test_every_row_measured_after_extraction
      - tests/test_ledger.py::test_ledger_holds_exactly_the_unmet_figures
  - id: row-area
    section: spec#6
    what: bounding box of each laid-out cell, taps and pins included
    tests:
      - tests/test_layout.py::test_rival_is_clean
      - tests/test_ledger.py::test_ledger_holds_exactly_the_unmet_figures
  - id: row-margin
    section: spec#7
    what: match versus one-mismatch margin on an 8-cell NOR row, in units of the SA's offset and noise
    tests:
      - tests/test_check.py::test_every_row_measured_at_every_short_corner
      - tests/test_check.py::test_every_row_measured_after_extraction
      - tests/test_ledger.py::test_ledger_holds_exactly_the_unmet_figures
  - id: limits-fixed-after-milestone-1
    section: milestone-1
    what: every row of the brief kept, its figure printed beside the limit in force, a revision only with a reason
    tests:
      - tests/test_spec.py::test_every_brief_row_with_its_figure
      - tests/test_spec.py::test_bad_spec_files

  # ---- the benches ----------------------------------------------------------------------------------------
  - id: noise-by-decision-counts
    section: noise-method
    what: ΔVin swept with trnoise-driven device noise sources, decisions counted, a Gaussian CDF fitted (scipy)
    tests:
      - tests/test_noise.py::test_cdf_fit_is_unbiased_and_its_error_is_honest
      - tests/test_noise.py::test_short_noise_is_a_measurement_at_tt
      - tests/test_noise.py::test_halving_nt_keeps_sigma
  - id: noise-sources-against-dot-noise
    section: noise-method
    what: the trnoise source sizing checked against .noise on a static case
    tests:
      - tests/test_noise.py::test_static_check_trnoise_sources_match_dot_noise
  - id: energy-versus-dvin
    section: benches#1
    what: energy per decision over the ΔVin sweep, every rival, both views
    tests:
      - tests/test_check.py::test_delay_and_energy_curves_over_dvin
  - id: delay-per-decade
    section: benches#2
    what: CLK-Q delay against log ΔVin and its slope in ps per decade
    tests:
      - tests/test_check.py::test_delay_and_energy_curves_over_dvin
  - id: noise-versus-common-mode
    section: benches#3
    what: noise over the VCM range with the ML on one input and VREF on the other, both views
    tests:
      - tests/test_vcm.py::test_noise_measured_over_the_vcm_range
  - id: sizing-arithmetic
    section: sizing
    what: chimla size prints Ctail from 2·Ctail/Cp, the energy formulas and the AVT/sqrt(WL) offset estimate
    tests:
      - tests/test_size.py::test_arithmetic_is_shown
      - tests/test_size.py::test_offset_estimate_follows_the_kit_slope
      - tests/test_size.py::test_size_is_repeatable_and_matches_committed
  - id: energy-against-extracted-cp
    section: sizing
    what: energy against 2·Cp·VDD² (double tail) and 2·Cp·VDD² − VDD·Cp·(VD1+VD2) (dynamic bias), Cp extracted
    tests:
      - tests/test_cp_check.py::test_preamp_energy_from_extracted_cp

  # ---- the head to head -------------------------------------------------------------------------------------
  - id: compare-both-views
    section: compare
    what: chimla compare prints every row of every rival from the schematic and from the extracted layout, and area
    tests:
      - tests/test_compare.py::test_compare_on_the_short_form
      - tests/test_compare.py::test_report_files_from_a_result_set

  # ---- layout and sign-off ---------------------------------------------------------------------------------
  - id: layout-three-rivals-clean
    section: release-1
    what: all three rivals laid out whole, 0 on the kit's full DRC deck, LVS match with pins and device sizes
    tests:
      - tests/test_layout.py::test_rival_is_clean
      - tests/test_layout.py::test_layout_follows_sizes
  - id: layout-extracted-and-resimulated
    section: release-1
    what: each rival extracted (R and C) and every row re-simulated from the extraction
    tests:
      - tests/test_layout.py::test_pex_netlist_swaps_in
      - tests/test_check.py::test_every_row_measured_after_extraction

  # ---- the array ------------------------------------------------------------------------------------------
  - id: tcam-8x8-laid-out
    section: array
    what: 8x8 NOR TCAM of 16T cells, precharge, search-line drivers, one SA per row, logic rules, DRC 0, LVS match
    tests:
      - tests/test_tcam_layout.py::test_array_layout_is_drc_clean_and_lvs_matches
      - tests/test_tcam.py::test_netlist_holds_only_kit_transistors
  - id: tcam-write-then-search
    section: array
    what: transistor-level write-then-search on the corner words, schematic and extracted, short corners
    tests:
      - tests/test_tcam.py::test_walk1_and_corner_words_pass_on_8x8
      - tests/test_tcam_layout.py::test_pattern_passes_on_extracted_array
  - id: tcam-write-and-read
    section: array
    what: a read of every written word (bit-line precharge, word line, bit-line sense) in the pattern test
    built: false
    issue: 19

  # ---- phase 2 ------------------------------------------------------------------------------------------
  - id: phase2-selective-precharge
    section: phase2#1
    what: selective precharge of the match lines
    built: false
  - id: phase2-16x16
    section: phase2#2
    what: a 16x16 array
    built: false
  - id: phase2-ml-length-sweep
    section: phase2#3
    what: a sweep of ML length against area
    built: false

  # ---- planted faults -----------------------------------------------------------------------------------
  - id: fault-ctail-third
    section: faults#1
    what: Ctail cut to a third in the dynamic bias makes the noise row fail
    tests:
      - tests/test_noise.py::test_planted_fault_ctail_third_pushes_noise_over_limit
  - id: fault-half-width-input
    section: faults#2
    what: one input device at half width makes the offset row fail
    tests:
      - tests/test_check.py::test_planted_half_width_input_fails_offset
  - id: fault-ml-sl-short
    section: faults#3
    what: ML shorted to a search line in the layout, caught by LVS and by the pattern test
    tests:
      - tests/test_tcam.py::test_planted_ml_sl_short_is_caught
      - tests/test_tcam_layout.py::test_planted_ml_sl_short_is_caught_by_lvs_and_by_the_pattern
  - id: fault-poly-spacing
    section: faults#4
    what: a poly spacing cut caught by the kit's DRC deck
    tests:
      - tests/test_layout.py::test_fault_poly_space_fails_drc
  - id: fault-layout-open-short-size
    section: ci
    what: a net shorted and a net opened in the layout and a key device mis-sized, each caught by LVS
    tests:
      - tests/test_layout.py::test_fault_short_or_open_fails_lvs
      - tests/test_layout.py::test_fault_width_gives_property_error

  # ---- the stack ----------------------------------------------------------------------------------------
  - id: stack-laygo2
    section: stack
    what: layout placed with laygo2 templates and grids, signed off with Magic, netgen and the KLayout deck
    tests:
      - tests/test_layout.py::test_layout_follows_sizes
  - id: stack-spicelib
    section: stack
    what: spicelib reads ngspice's binary raw file in the independent decision check
    tests:
      - tests/test_decide.py::test_resolves_5mv_at_tt
