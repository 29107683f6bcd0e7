# Chimla MLSA specification: the one source of limits.
# brief_limit: the figure in ../shared/reference/brief.txt; limit: the limit in force after milestone 1
# (docs/milestone1.md). A row whose limit differs from the brief carries the engineering reason.
# sense: max -> measured must be <= limit; min -> measured must be >= limit.
name: mlsa
conditions:
  vdd_v: 1.8
  vdd_tolerance: 0.10            # supply corners 1.62 V and 1.98 V
  f_strobe_hz: 1.0e+8            # 10 ns period, 50 % duty: reset 5 ns, evaluate 5 ns
  c_ml_f: 50.0e-15               # match-line capacitance on INP, floating while the SA evaluates
  vref_v: 0.8                    # nominal VREF on INN; ML precharges to VDD, one mismatch pulls it below VREF
  vcm_range_v: [0.7, 1.0]        # common mode over which every row holds
  dvin_delay_v: 5.0e-3
  t_search_s: 2.0e-9             # search-line edge to SA strobe (margin row): ML precharge 3 ns, search 2 ns
  cells_per_row: 8               # NOR row of 16T cells on the ML (margin row)
  c_load_f: 2.0e-15              # bench-only load on each of OUTP/OUTN: the next latch's input
  temp_c: 27
ci:                              # what CI holds (tests/conftest.py, chimla unmet): every rival, both views, the
  mc_runs:                       # short corners; a PEX transient costs ~10x a schematic one, hence fewer runs
    schematic: 30
    extracted: 10
  seed: 1
  vcm_views: [schematic]         # the noise row's VCM condition in CI: on the extracted layouts it took CI to
                                 # 58 min on 2 cores; `chimla compare` measures it, `chimla unmet` lists it
rows:
  noise:
    title: input-referred noise
    brief_limit: 1.0
    limit: 1.0
    unit: mV rms
    sense: max
    conditions: VCM = VREF, ΔVin swept, device noise sources checked against .noise, Gaussian CDF fit
    verdict: confirmed
  offset:
    title: offset sigma
    brief_limit: 10.0
    limit: 10.0
    unit: mV
    sense: max
    conditions: >-
      kit mismatch (<corner>_mm), fixed seed, VCM = VREF, ML floating on 50 fF; the figure is the rms of the
      sample trip points about zero, sqrt(σ² + μ²), so a systematic offset (kick, asymmetry) counts too
    verdict: confirmed
  delay:
    title: CLK-Q delay at 5 mV
    brief_limit: 1.5
    limit: 1.5
    unit: ns
    sense: max
    conditions: ΔVin = 5 mV at VCM = VREF, CLK 50 % edge to |OUTP-OUTN| = VDD/2, 2 fF per output
    verdict: confirmed
  energy:
    title: energy per decision
    brief_limit: 200.0
    limit: 200.0
    unit: fJ
    sense: max
    conditions: VDD charge over one full 10 ns cycle (evaluate + reset) times VDD, ΔVin = 5 mV
    verdict: confirmed
  kickback:
    title: kickback on the match line
    brief_limit: 20.0
    limit: 20.0
    unit: mV
    sense: max
    conditions: peak |ΔV| on the floating 50 fF ML from the CLK edge to the end of evaluation, ΔVin = ±5 mV at VREF
    verdict: confirmed
  area:
    title: sense-amplifier area
    brief_limit: 120.0
    limit: 120.0
    unit: µm²
    sense: max
    conditions: bounding box of the laid-out cell, taps and pins included
    verdict: confirmed
  margin:
    title: match versus one-mismatch margin
    brief_limit: 3.0
    limit: 3.0
    unit: sigma
    sense: min
    conditions: >-
      margin = min(V_ML,match(t_strobe) - VREF, VREF - V_ML,1mis(t_strobe)) over 8-cell NOR rows of 16T cells,
      expressed in units of sqrt(σos² + σn²) of the sense amplifier
    verdict: confirmed
