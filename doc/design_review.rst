Design-review findings
======================

1. Scope
--------

This table holds the findings of the design review of the plan (R1 to R13), the cases of the
second review of the plan (S1 and S2), the findings of the first build's review (M and N
rows, numbered as in that review), and the findings made while building the cells (B1 onward).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A row whose part is not built yet names the open item in signoff/pending
that stands for it.

2. Findings
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - The input-referred noise exceeds 120 uVrms at ff_85 when the capacitors are small, the
       second OTA stage is left out and the kit's gamma is used.
     - high
     - The OTA has a PMOS input pair and long-L current sources. The noise budget of all three
       terms comes with the sizing and the noise bench.
     - Open: ``mdac:spec:input_noise`` and ``sursig:sizing:*``.
   * - R2
     - The sampled noise omits the summing-node parasitic Cp, about 8 % of the noise.
     - high
     - The Cp term is coded as an addition to eq. 5, 2kT (Cs + Cf + Cp)/(Cs + Cf)^2 referred to
       the input, beside eq. 5's own sampled term.
     - tests/test_equations.py (test_sampled_input_noise_with_parasitic and
       test_sampled_input_noise_without_parasitic_is_eq5_over_gain_squared). Its check against
       the extracted capacitances waits for the noise bench (``mdac:spec:input_noise``).
   * - R3
     - An OTA that just meets 66 dB leaves 1.75 mV of settling error against 1.6 mV.
     - high
     - The OTA uses nfet L of 0.5 um or more and pfet L of 1 um in the gain and cascode roles
       (the input pair is at 0.35 um). ota_ac measures the gain at the common mode and at
       +-0.4 V a side. For the sized OTA the least is 70.3 dB at ff_85 after extraction with wire
       resistance (signoff run signoff/mdac_pvt.toml, doc/corners.rst), above the 66 dB row and
       under the 73.5 dB that the 0.4 mV static budget needs (design review B9).
     - ota_ac through signoff/mdac.toml (row ota_dc_gain) and signoff/mdac_pvt.toml
       (doc/corners.rst). The settling split waits for the settle bench
       (``mdac:spec:settling_error``).
   * - R4
     - Without a reset in p1, p2 starts from a railed OTA.
     - high
     - Transmission gates on p1 join the two first-stage outputs and the two outputs.
     - Open: the settle bench (``mdac:spec:settling_error``).
   * - R5
     - Ratioed comparator inputs on VREFN sit below the lvt threshold.
     - high
     - Not built yet.
     - Open: ``mdac:spec:comparator_threshold``.
   * - R6
     - The boosted gate over a substrate body fails the stress row by construction.
     - high
     - Not built yet.
     - Open: ``mdac:spec:switch_stress``.
   * - R7
     - A node held only by capacitors lands at an arbitrary voltage in .op, and the figures are
       still judged.
     - high
     - ota_ac drives both inputs, holds the output common mode with a bench loop, prints the
       input and output common modes and ends its run with an error when either is more than
       50 mV from 0.5 V or 0.75 V.
     - tests/test_ota_ac_bench.py (input at 0.1 V and 0.449 V fails, 0.46 V passes, an output
       common mode off target fails). The whole-stage benches are open with their rows.
   * - R8
     - Fixed settle inputs 5 mV from the nominal threshold never cross the real one.
     - high
     - Not built yet.
     - Open: ``mdac:spec:residue_range``.
   * - R9
     - The plan carried one planted fault, aimed at the wrong check.
     - high
     - The input-pair guard ring removed (caught by make check-guard) and a poly spacing cut in
       the MOS primitive (caught by drc) are planted in signoff/mdac.toml. The others come with
       their parts.
     - signoff run signoff/mdac.toml (faults). Open: ``sursig:cells:*``, ``sursig:proof:*`` and
       ``sursig:next:family_check``.
   * - R10
     - A 20 % band hides a dropped 2kT/C term, and a swapped beta does not move f_u.
     - high
     - The equations return the sampled term and the two OTA terms apart. The proof's bands
       and faults come with the sizing.
     - tests/test_equations.py (test_stage_noise_keeps_terms_apart) for the split. Open:
       ``sursig:proof:*``.
   * - R11
     - Nine corners with sample_fft take 85 to 150 min on 2 cores.
     - high
     - CI runs tt_27, ss_85 and ff_85, and signoff/mdac_pvt.toml runs every corner outside CI.
       .ci/run prints the time of each check of the run.
     - .ci/run.
   * - R12
     - The gm/ID tables are 38 to 50 MB as float64.
     - medium
     - Not built yet.
     - Open: ``sursig:tables:gmid``.
   * - R13
     - Threshold, offset and aperture leave 10 mV of the 200 mV redundancy.
     - medium
     - Not built yet.
     - Open: ``mdac:spec:comparator_offset_high`` and ``mdac:spec:residue_range``.
   * - S1
     - A settle bench with open outputs passes while the stage fails in a pipeline, because the
       next stage's load moves the second pole down.
     - high
     - ota_ac loads each output with 2.7 pF, more than the next stage's 1.6 pF and the 0.8 pF of
       the feedback network. The settle, loop_gain and noise benches are to load each output
       with 1.6 pF.
     - ota_ac. Open for the stage benches: ``mdac:spec:settling_error``.
   * - S2
     - The residue range row at 0 mV leaves no room for comparator offset.
     - high
     - The project is to hold range_margin_mv at 120 mV or more at every corner beside the
       locked row.
     - Open: ``mdac:spec:residue_range``.
   * - B1
     - The hand-sized OTA's second pole, read where the open-loop phase reaches -135 degrees,
       was 74 to 123 MHz after extraction against the 155 MHz of the settling budget, and its
       crossover at beta = 0.45 was 57 to 87 MHz against 70 MHz.
     - medium
     - The sizing tool now sets the second stage from the second pole and the slew condition
       (B7) at the settling corner. The sized OTA's second pole in ota_ac is 79 to 288 MHz, but
       at 1.21 to 1.32 mA (doc/corners.rst), and its loop crossover in ota_loop falls 15 to
       20 % after extraction (B9).
     - doc/sizing.rst, doc/corners.rst. Open: ``sursig:sizing:current``.
   * - B2
     - The fold nodes sit low, so the folding sinks run near the edge of saturation with gm ro
       of 12.7 at tt_27, and only 74 % of the pair's current reaches the cascode.
     - medium
     - The first-stage output sits at the driver's VGS, which leaves little room under it. A
       higher cascode bias lifts the fold nodes but starves the cascodes at the fast corners.
       The gain still has 13 dB of margin, and the sizing tool revisits the split.
     - tests/test_ota_gain_hand.py::test_hand_gain_matches_ota_ac_within_3_db prints both
       figures and holds the hand gain, with the fold-node current division, within 3 dB of
       ota_ac (87.05 against 87.06 dB). Open: ``sursig:sizing:*``.
   * - B3
     - In the input pair's finger-level ABBA order, side A's drains take both end strips, so
       its drain area and perimeter differ from side B's.
     - low
     - End dummies would even the two sides. They are not drawn yet. The generated netlist now
       carries the difference (side A 2.163 um2 of drain a finger, side B 1.96 um2), so every
       simulation of the schematic sees it as extraction does.
     - tests/test_netlist_geometry.py (test_pair_sides_share_the_diffusion and
       test_ota_geometry_matches_magic_extraction).
   * - B4
     - Extraction with wire resistance lowers the OTA and bias supply current from 0.780 mA on
       the schematic to 0.725 mA at tt_27 (signoff sim signoff/mdac.toml ota_ac, with and
       without --schematic), and the f_u from 150 to 127 MHz. Capacitance alone had left the
       current at 0.780 mA. A drop in the wiring shifts a mirror's gate or source voltage, but
       which wire is not found yet.
     - medium
     - Not fixed. The sizing tool sizes against the schematic, so the loss is a gap between its
       predictions and the extracted stage that the layout must close.
     - doc/corners.rst. Open: ``sursig:sizing:*``.
   * - M4
     - Extraction without wire resistance: the least OTA gain is 79.2 dB at ff_85 with
       capacitance only and 77.4 dB with wire resistance.
     - medium
     - Every cell is extracted with parasitics = "rc", set once in [library] of
       signoff/stage.toml, which both runs include. The spec check of the CI run took 51 s
       with rc against about 7 s with capacitance only, and the whole CI run of signoff 66 s.
     - signoff run signoff/mdac.toml (pex, spec: least gain 77.4 dB at ff_85) and
       signoff/mdac_pvt.toml (doc/corners.rst, which names the extraction from the run's pex
       items).
   * - M7
     - The generated schematics carry no ad, as, pd or ps, so the kit draws no diffusion
       area, and schematic-level predictions are optimistic.
     - high
     - The generator writes each device's drain and source area and perimeter from the finger
       plan that the layout draws, each strip shared equally by the fingers beside it and its
       perimeter including the gate edges, as Magic reports them. The input pair's two sides
       get their own values.
     - tests/test_netlist_geometry.py::test_ota_geometry_matches_magic_extraction compares
       every OTA device's drain and source area and perimeter, summed over its fingers, with
       ``signoff extract`` of the drawn OTA, within 1 %. Hand values for one to four fingers
       and the pair are held by the tests beside it. LVS passes with the new lines.
   * - M9
     - The kit scales an instance's mismatch by mult, not by m, so schematics written with m
       alone overstate mismatch by sqrt(m).
     - high
     - The generator writes mult equal to m on every transistor.
     - tests/test_netlist_geometry.py::test_multi_finger_spread_is_single_finger_over_root_m.
       With 48 instances each at seed 7, the current spread of the generated 16-finger nfet
       (W = 8 um, L = 1 um) is 0.464 % against 1.742 % for one finger, a ratio of 0.266
       against 0.250, and the test allows 0.1875 to 0.3125.
   * - M5
     - The gm/ID lookup interpolated linearly across 0.3 V steps of VBS and 0.1 V steps of
       VDS, so 11 of 24 random points off the nodes missed 2 % in gm/ID, ID/W or fT or 5 % in
       gm ro, while the study claimed float32 precision at the grid's lengths.
     - high
     - The grid's VBS step is 0.2 V and its VDS step 25 mV to 50 mV below 0.45 V, and the
       lookup is a piecewise cubic in VBS, VDS and VGS through the logarithms of id, gm, gds,
       cgg and gamma, linear in L as before. Section 1 of doc/study.rst says what was compared
       and where it holds.
     - tests/test_gmid_offnode.py draws 48 points a device at tt_27 and 24 at each other corner
       (fixed seeds) and compares each with a direct .op. None of the 240 points missed, and
       the worst error was 1.16 % in gm ro (nfet, tt_27). A miss is listed and does not fail CI.
   * - N3
     - The tables were at 27 C only, while the budgets bind at ss_85, ff_85 and ss_m40, and
       they held no noise for the per-device count.
     - medium
     - One ngspice run a process corner steps the temperature, and the tables exist at tt_27,
       ss_85, ff_85 and ss_m40. Each point stores gamma = sid/(4kT gm) of the drain's thermal
       noise from the kit's .noise at 1 MHz less its flicker generator. The eight tables take
       3.37 MB.
     - tests/test_gmid_table.py::test_committed_table_against_a_single_device (sid and gamma
       within 0.027 % of a single device's .noise at one point of each table),
       tests/test_gmid_sweep.py::test_committed_tables_are_under_5_mb, and the off-node test
       above, which covers every table.
   * - B5
     - The first sizing predicted the loop crossover from the pair's whole gm. The fold node
       keeps part of the pair's signal current, because the wide 0.35 um pair and the sinks
       load it with gds beside the NMOS cascode's gm, so the predicted crossover was 57.5 MHz
       against 47.7 MHz in ota_loop on the schematic at tt_27, and the design settled to
       2.4 mV.
     - medium
     - sursig.predict.fold_division gives the share that reaches the cascode, and f_u, the
       crossover and the gain all use it. The same design then predicted 100.4 MHz of f_u
       against 99.6 MHz in ota_ac and 49.8 MHz of crossover against 47.7 MHz.
     - make check-prediction (f_u and loop_crossover bands).
   * - B6
     - With sinks that carry less than the tail (folding current 0.6 of the pair's), the side
       that takes the whole tail current in slewing drives its fold node out of saturation,
       and the step recovered with an overshoot: 8.9 mV of step error at 25 ns in ota_loop on
       the schematic at tt_27.
     - high
     - specs/stage.toml keeps currents.fold_share at 1, and the sizing tool refuses a value
       under 1 with a message that names it.
     - tests/test_sizing_spec.py (the spec reader's bounds) and ota_loop.
   * - B7
     - A class-A second stage whose load current slews the output more slowly than the first
       stage slews Cc cuts the driver off on the rising side. The first-stage output then falls
       to about 0.1 V and recovers with an overshoot of up to 0.24 V. On one design at 110 uVrms
       (ota_loop, schematic, tt_27), the step error was 11.4 mV with the load at the first
       stage's slew rate, 0.65 mV at 1.2 times it and 0.058 mV at 1.5 times it.
     - high
     - The sizing tool gives the second stage budget.slew_margin (1.3) times the first stage's
       slew rate on the load and Cc. In class A this costs 1.3 (1 + C_L/Cc) times the pair's
       current in each second-stage half, which is the main reason the class-A form exceeds its
       current budget (B8).
     - ota_loop in signoff/mdac.toml and doc/corners.rst.
   * - B8
     - The sizing tool, held to 2 % of ngspice in f_u, crossover and noise at tt_27, finds that
       this topology cannot meet the OTA noise aim within its current. At 95 uVrms of OTA noise
       at ff_85 the class-A OTA draws 1.91 mA, and at the 103.9 uVrms that the input_noise row
       leaves beside the sampled budget it draws 1.41 mA, against the 0.85 mA budget. The noise
       factor of the first stage is 3.2, with the NMOS sinks' gamma of 1.8 to 1.95 from the
       tables, and the second stage's slew condition (B7) costs the most current.
     - high
     - The tool sizes to the least OTA noise that the current budget affords, up to the
       input_noise row, and reports the current budget as missed (doc/sizing.rst). The class-AB
       second stage of the plan (architecture section 2.4) moves the slewing current out of the
       second stage and is the next option.
     - doc/sizing.rst, doc/study.rst section 3. Open: ``sursig:sizing:current`` and
       ``sursig:sizing:class_ab``.
   * - M6
     - A proof fault that writes 1/beta for beta moves the crossover by a factor of about 5 and
       shows nothing about the band's tightness.
     - medium
     - The planted fault beta_input_share uses (Cs + Cp)/(Cs + Cf + Cp). On the sized design it
       moves the predicted crossover by +37.7 % against the 12 % band. The factor-2 fault moves
       f_u by +67.7 % against 20 %, and the dropped sampled term moves the sampled part by
       -100 % against 10 %.
     - signoff run signoff/mdac.toml (faults: f_u_factor_2, sampled_term_dropped,
       beta_input_share, each with command = "make check-prediction") and
       tests/test_prediction_check.py (each band just inside and just past, both signs).
   * - N2
     - A noisy 1 Gohm DC path on the summing nodes swept from 1 Hz adds about 330 uV at the
       input and reads the DC loop gain low.
     - medium
     - ota_loop gives every capacitor-held node a noiseless DC path (noisy=0, which ngspice 45
       accepts and which then adds no generator), integrates from 1 kHz, and reads the loop gain
       by Tian's method above the paths' corner.
     - tests/test_ota_loop_bench.py and ota_loop in signoff/mdac.toml.
   * - B9
     - Extraction with wire resistance costs the sized OTA far more than it cost the hand-sized
       one. At tt_27 the supply falls from 1.402 mA on the schematic to 1.276 mA extracted, and
       the gain at the common mode from 85.6 dB to 77.1 dB (ota_ac). The step error in ota_loop
       rises from 0.32 mV to 2.39 mV and the crossover falls from 56.3 MHz to 47.3 MHz. The least
       gain over every corner is 70.3 dB at ff_85 at +-0.4 V, under the 76 dB stretch row. The
       extracted OTA has 17383 wiring resistors against 4401 before.
     - high
     - Not fixed. B4's current loss grows with the wider devices and longer straps, and the
       wire that loses it is not found yet. The layout of the class-AB OTA must keep the supply
       and mirror-source wiring short and wide, and the sizing should be checked against the
       extracted penalty (design review C2).
     - doc/corners.rst (signoff run signoff/mdac_pvt.toml). Open:
       ``sursig:stretch:ota_dc_gain_stretch`` and the ota_loop stretch rows.
   * - B10
     - At ss_m40 and ss_m40_rclow the extracted sized OTA is far from its other corners: f_u
       of 340 MHz, a loop crossover of 103 to 105 MHz, 146 to 149 uVrms of OTA noise and 6.0 to
       9.5 mV of step error in ota_loop, while its operating-point checks pass. The sizing
       tool predicted 76 mV of headroom for the sinks there, the least of any device.
     - high
     - Not analysed yet. A device leaving saturation under the wiring's drops at the cold slow
       corner would fit, and it is the first thing to check with the class-AB OTA's layout.
     - doc/corners.rst. Open: the ota_loop stretch rows.
