Design-review findings
======================

1. Scope
--------

This table holds the findings of the design review of the plan (R1 to R13), the cases of the
second review of the plan (S1 and S2), the findings of the first build's review (M and N
rows, numbered as in that review), the cases of the class-AB plan's review (C1 to C3), the
findings of one reviewer's read of the class-AB OTA (V1 to V8), the findings of one reviewer's
read of the CMFB (W1 to W7), the findings of the review of the drawn OTA and CMFB (P1 to P8)
and of its changed plan (Q1 to Q5), and the findings made while building the cells (B1 onward).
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
     - Found and fixed in the class-AB OTA's layout. In the extracted operating point each
       mirror's source sat off its rail, the tail 9.4 mV below vdd and the sinks 6.2 mV above
       vss, because each wide finger's source current crossed its li1 strip and then a
       single-cut column and a 0.8 um trunk. Sources on a supply now join their row's tap
       through met1 as wide as the device, each tap strip carries a 2 um met3 rail, and met4
       straps join the rails to the supply trunks. At tt_27 the extracted supply is now within
       0.4 % of the schematic and the gain within 2.1 dB, most of which is capacitance on the
       coupled nodes (signoff sim ota_ac, schematic against extracted, on the layout of that
       change).
     - signoff run signoff/mdac.toml (ota_ac supply and gain) and doc/corners.rst. The gain at
       +-0.4 V at ff_85 stays open: ``sursig:stretch:ota_dc_gain_stretch``.
   * - B10
     - At ss_m40 and ss_m40_rclow the extracted sized OTA is far from its other corners: f_u
       of 340 MHz, a loop crossover of 103 to 105 MHz, 146 to 149 uVrms of OTA noise and 6.0 to
       9.5 mV of step error in ota_loop, while its operating-point checks pass. The sizing
       tool predicted 76 mV of headroom for the sinks there, the least of any device.
     - high
     - Explained by B12. The nulling device, an nfet in triode with its gate at vdd and its source
       at the first-stage output, has a resistance that the tool now predicts at each corner: at
       ss_m40 its threshold with the body effect is near 0.8 V, so its resistance is several
       times the nominal one and the left-half-plane zero falls under the loop crossover, which
       gives the loop a shelf, the high crossover and the slow settling. The class-A form keeps
       that nulling device and is not chosen. The class-AB form biases its nulling devices by a
       twin (B12), and its ss_m40 ota_loop run gives 87.1 uVrms, 67.3 MHz and 0.06 mV on the
       schematic.
     - doc/corners.rst (ss_m40 and ss_m40_rclow).
   * - B11
     - The class-AB second stage replaces the class-A one as the plan's OTA (architecture section
       2.4). Each PMOS load's gate is coupled to its side's first-stage output by a MiM
       capacitor and refreshed to vbab in p1 by a transmission gate on p1e, the first stage folds
       half the pair's current, and the driver's sources are brought out as return_p and
       return_n. The sizing tool sizes both forms to the same budgets and ranks them: at the
       95 uVrms aim the class-A form needs 1.83 mA and the class-AB form 0.90 mA, and within the
       0.85 mA budget the class-AB form reaches 97.2 uVrms at ff_85 by the tool's count and the
       class-A form 103.9 uVrms at 1.41 mA.
     - high
     - The change had one reviewer's read, whose findings are rows V1 onward. Both forms are
       drawn and pass DRC, LVS and rc extraction (cells ota and ota_class_a).
     - doc/sizing.rst section 2, signoff run signoff/mdac.toml (drc, lvs, pex of ota, bias and
       ota_class_a), doc/study.rst section 3.
   * - C1
     - After a full-scale residue the p1 reset must restore the outputs and the first-stage
       outputs before the refresh opens on p1e, or the refresh stores the displacement. The first
       ota_loop with a previous period at -0.8 V found the 2 um reset gates left -91, -179, -17
       and -325 mV on the outputs and 16 to 54 mV on the first-stage outputs at the sampling
       instant at tt_27, ss_85, ff_85 and ss_m40 (schematic). At ss_m40 the output gate's nfet
       is off and its pfet has about 57 mV of overdrive.
     - high
     - The reset gates are 8 fingers of 5 um (nfet 0.15 um, pfet 0.35 um long). With the CMFB,
       after extraction the outputs are within 0.16 mV and the first-stage outputs within
       1.5 mV at the sampling instant at the CI corners, after the -0.8 V residue, and the
       rising step's p1 restores them from +0.8 V as well (the falling step's error is the
       rising one's within 0.2 mV). On the schematic at ss_m40 the outputs are left 0.70 mV
       apart. The first-stage outputs' 1.3 to 1.5 mV after extraction, against 0.005 mV on the
       schematic, is the drawn OTA's asymmetry (B23). The refresh opens on p1e, 0.2 ns before
       the reset releases. ota_refresh starts each coupled gate 0.3 V from its
       bias and reads 0.70 to 1.71 mV at the end of p1 at the CI corners (stretch row 2 mV);
       doc/corners.rst gives ss_m40.
     - ota_loop (reset_output_mv, reset_first_mv, second_p_ua and second_n_ua) and ota_refresh
       in signoff/mdac.toml and signoff/mdac_pvt.toml, tests/test_ota_loop_bench.py and
       tests/test_ota_refresh_bench.py.
   * - C2
     - The best exploratory point settled to 0.82 mV at ss_85 on the schematic, and extraction
       cost the first OTA 0.3 to 1 mV of step error.
     - high
     - Measured on the class-AB OTA's extraction: the step error is 1.01, 0.80 and 0.90 mV on
       the schematic and 0.64, 2.09 and 0.18 mV extracted at tt_27, ss_85 and ff_85, a penalty
       of -0.4 to +1.3 mV that does not follow the layout but the common-mode loop (B17). The
       sizing's settling model is held to the dynamic budget at ss_85. With the real CMFB (M10)
       the step error is 1.53, 0.14 and 0.19 mV after extraction at tt_27, ss_85 and ff_85, and
       tt_27's penalty is the drawn OTA's asymmetry (B23). The class-AB
       load's quiescent current is now predicted with its channel-length modulation against
       its refresh diode, 120 uA at tt_27 against 126 to 154 uA after the step in ota_loop.
     - signoff run signoff/mdac.toml (ota_loop). Open: ``sursig:sizing:ota_loop_step``.
   * - C3
     - Below the corner of a DC path on the coupled nodes the second stage works as class A,
       so a gain read at 1 Hz is 3 to 5 dB low.
     - medium
     - ota_ac gives each coupled node a noiseless 1 Gohm path to vbab (a corner near 70 Hz) and
       reads dc_gain_db at 1 kHz, as its header says.
     - ota_ac in signoff/mdac.toml; tests/test_ota_ac_bench.py.
   * - B12
     - The class-A nulling device's resistance spreads by a factor of about 8 over the corners
       (R gm2 of 1.17 at ff_85, 2.0 at tt_27, 2.64 at ss_85 and 8.9 at ss_m40 by the tool), so
       no size keeps its zero away from the crossover everywhere. A class-AB design with that
       device gave 5.3 mV of step error at ss_85 after extraction with 85 degrees of phase
       margin, the zero under the crossover.
     - high
     - The class-AB nulling devices' gate is one twin's VGS above a replica of the driver. The
       twin has the nulling devices' length and runs at 2 uA/um from a weakly inverted pfet
       mirror, so R gm2 follows the second stage, and the tool places the zero at 3 times
       1/gm2: 83 to 105 MHz at every corner it sizes for. The pfet that feeds the twin keeps
       64 mV of headroom at ss_m40.
     - sursig/predict.py (zero and third pole at every corner), make check-prediction
       (f_u and loop_crossover), ota_loop at every corner of doc/corners.rst.
   * - B13
     - The tables' least VDS is 50 mV, two thermal voltages, so a triode device's gds there is
       several times under its conductance at VDS = 0. Taking gm + gmbs in saturation instead,
       which holds for long channels, gave 1.48 mS for a nulling device whose ngspice gds was
       0.647 mS at L = 0.15 um.
     - medium
     - sursig.sizing.operating.channel_conductance_w fits the drain current through the origin
       to the two lowest VDS nodes, which gives 0.588 mS there.
     - tests/test_sizing.py (test_channel_conductance_against_ngspice, within 15 %).
   * - B14
     - Wider refresh gates recover a displaced coupled gate faster but kick it when they open:
       with 40 um pfets the coupled gates jumped 74 mV and the first-stage outputs 42 mV at
       p1e's fall at ff_85, and the step error rose to 2.7 and 2.9 mV at tt_27 and ff_85
       (schematic).
     - medium
     - The refresh gates are 8 um (nfet) and 16 um (pfet), which recover a 0.3 V displacement to
       7.2 mV at ss_m40 on the schematic and kick far less. Half-size dummies on the coupled
       gates would cancel the pfet's charge and are not tried yet.
     - ota_refresh and ota_loop (refresh_offset_mv) in both runs.
   * - B15
     - The OTA and bias current is judged per part, and the bias cell's single-finger reference
       diode sets the sinks' and the load's mirrors. A 40-sample mismatch run of ota_ac at
       tt_27 on the schematic gave 0.715 to 0.913 mA, a sigma of 36.3 uA about 0.807 mA, and on
       an earlier sizing the reference diode alone gave 32.6 uA of a 35.6 uA sigma.
     - high
     - Not fixed. The reference's area is set by the 10 uA reference current, the sinks' length
       and their gm/ID, so halving its sigma needs four times that area: a 40 uA reference
       (30 uA more) or sinks twice as long (0.03 mA more by the tool). At 3 sigma the OTA and
       bias reach about 0.92 mA, which still leaves 0.08 mA of the stage_current row for the
       rest of the stage.
     - signoff sim signoff/mdac.toml ota_ac --schematic --samples 40. Open:
       ``sursig:sizing:current_spread``.
   * - B16
     - Per part, the step error and phase margin spread widely: a 40-sample mismatch run of
       ota_loop at tt_27 on the schematic gave 0.06 to 2.77 mV (sigma 0.48 mV) and 57 to 84
       degrees. The twin and the replica are single small devices, and a few millivolts between
       their VGS and the nulling devices' moves the zero.
     - high
     - Not fixed. Larger twin and replica devices on a larger bias current would tighten the
       zero, at a cost in current that the budget does not leave yet.
     - signoff sim signoff/mdac.toml ota_loop --schematic --samples 40. Open:
       ``sursig:sizing:ota_loop_step``.
   * - B17
     - With the first stage folding half the pair's current, its two sides slew at different
       rates and the output common mode moves 38 to 50 mV during the step. The common-mode loop
       acts on the top sources, which also carry the slower side's slewing current, so its
       correction becomes a differential error: with the bench's behavioural loop at gains of
       1, 2 and 4 the step error at the CI corners ranged from 0.18 to 7.6 mV on the schematic.
     - high
     - The CMFB is designed with this OTA (M10, B18), and the paths by which the common mode
       becomes a differential error are B20. A fold share of 0.75 halves the common-mode slew
       but costs 0.98 mA by the tool.
     - ota_loop (cm_excursion_mv, output_cm_mv). Open: ``sursig:sizing:ota_loop_step``.
   * - M10
     - A real switched-capacitor CMFB on the class-AB OTA: sensing straight onto cmc latches,
       because cmc to the output common mode does not invert (V2), and an exploratory inverting
       stage left a common-mode loop that undershot by 51 to 80 mV and rang at about 40 ns, with
       step errors up to 1.81 mV at ss_85.
     - high
     - The cmfb cell (B18): MiM sense capacitors on the outputs, MiM refresh capacitors with both
       plates at vcm in p1 and across the sense capacitors in p2, a MiM divider from the sense
       node to vss, and an nfet pair on vbn that compares the sense node with vcm and drains into
       a cascoded pfet diode whose gate is cmc. cm_loop breaks the loop at cmc and measures it at
       every corner of both runs. ota_loop runs with the cell, two steps of opposite sign, each
       after the opposite full-scale residue.
     - cm_loop and ota_loop in signoff/mdac.toml and signoff/mdac_pvt.toml, ota_startup by make
       startup, doc/corners.rst, doc/study.rst section 3.7,
       tests/test_cm_loop_bench.py, tests/test_ota_loop_bench.py and tests/test_cmfb_cell.py.
       The start-up runs on the schematic only (``sursig:sizing:startup_extracted``).
   * - B18
     - The CMFB's pole at cmc sets how far its loop may reach. With the top sources at L = 1 um
       their gates put about 1 pF on cmc, and a diode of two top-source fingers (13 uA) gave a
       loop crossover of 19.7 MHz with 38 degrees of margin and a step error of 2.91 mV at tt_27
       (schematic).
     - high
     - The top sources are sized at L = 0.5 um (specs/stage.toml), which quarters their gate
       capacitance for the same gm and noise (the tool's gain at +-0.4 V falls 0.4 dB). The
       36 um divider sets the loop's crossover to 5.0 to 6.2 MHz after extraction, well under
       the diode's pole, and the margin is 65.9, 66.4 and 63.6 degrees at tt_27, ss_85 and
       ff_85 (signoff run signoff/mdac.toml), and 62.8 to 70.2 degrees on the schematic over
       the corners that doc/study.rst section 3.7 gives with each attempt. Extracted at every
       corner the least margin is 57.7 degrees, at ss_m40_rclow (doc/corners.rst).
     - cm_loop (cm_pm_deg, stretch row cm_loop_phase_margin, 60 degrees) in both runs. Open:
       ``sursig:sizing:cm_loop_margin``.
   * - B19
     - The CMFB balances where the sense side's diode carries what the top sources need. Sized
       from the tool's mirrored currents (V1), the diode was a fifth too narrow, and with a
       tail of twice the balance current the output common mode sat 31 to 74 mV low at the
       operating point.
     - medium
     - The CMFB's sizing takes each mirror's current at its own VDS from the tables (62.2 uA of
       top-source current at tt_27, within 5 % of ngspice, tested), and the diode has a cascode
       on vbpc so that it sits near the top sources' VDS. The offset left is +5.0, +11.3 and
       -14.6 mV at tt_27, ss_85 and ff_85 after extraction and +23.5 mV at ss_m40 on the
       schematic, from the pair's tail, which follows the sinks while the top sources follow the
       sinks less half the tail (W3). The fold-current error of the OTA's own prediction stays
       open under V1.
     - cm_loop (cm_offset_mv, and its operating-point check of 50 mV), ota_loop (output_cm_mv),
       tests/test_cmfb_cell.py (test_top_source_current_against_ngspice).
   * - B20
     - The common mode becomes a differential error by two paths. The CMFB corrects the common
       mode through the top sources, which during the step also carry each side's unequal
       slewing current (B17), and a faster common-mode loop gives a larger error: widening the
       divider from 18 um to an equivalent 31 um took the step error from 1.24 to 0.74 mV at
       tt_27 and from 0.61 to 0.23 mV at ff_85. The flip-around and DAC transmission gates have
       unequal resistance at the two outputs' levels, so the common mode's motion through Cf
       and Cs drops unequal voltages on them: ideal equal 200 ohm switches in their place took
       one design's step error from 1.60 to 0.98 mV at tt_27 (schematic).
     - high
     - The first path cannot be removed while cmc is the OTA's only common-mode control, since
       the top sources carry both the correction and the slewing current. It is made small by a
       slow, well damped common-mode loop, at the cost of the common mode at the read (up to
       38 mV at ss_m40 on the schematic). The second path belongs to the sampler's switches:
       gates balanced to 131 and 125 ohm at 0.35 and 1.15 V took tt_27 from 0.69 to 0.28 mV but
       ss_85 from 1.00 to 1.55 mV, because the wider pfets' capacitance moves the differential
       overshoot after the slew to the read, so the bench keeps its gates of two and four
       fingers.
     - ota_loop (step_error_mv, output_cm_mv, cm_excursion_mv). Open:
       ``sursig:sizing:ota_loop_step`` and the sampler in ``sursig:cells:*``.
   * - B21
     - cm_loop's loop gain is positive feedback below about 100 kHz: 37.5 dB at 180 degrees at
       1 Hz at tt_27. The bench's DC paths hold each summing node at its output less the p1
       voltage, so at DC the pair's input common mode follows the output common mode, and the
       tail's output conductance makes that a positive loop that the switched stage, whose
       summing nodes are reset every p1, does not have.
     - medium
     - cm_loop judges the loop's sign at 1 MHz, inside its band, where it must have at least
       6 dB and a phase above -180 degrees, and it takes the crossover at the last 0 dB
       crossing. The start-up run, without DC paths, shows no latch over 20 periods.
     - cm_loop's checks, tests/test_cm_loop_bench.py (synthetic loops by hand, a positive loop
       and the band gain just under and over 6 dB), ota_startup.
   * - B22
     - The assembler's met4 supply straps cross every row inside a side's outermost tap row, so
       a capacitor row placed inside a tap row would get a strap across its met4 top plate, a
       short that sursig layout does not report and only LVS finds. A narrow capacitor's
       terminal could also lose its only columns to switch columns placed before it.
     - medium
     - The CMFB's capacitors take the outer row, and a comment at its floorplan says why. The
       column allocator now moves a blocked terminal to the front and allocates again, and
       fails as before only if that terminal is still blocked. The drawn OTA, bias and class-A
       OTA are unchanged by it.
     - tests/test_layout_primitives.py (the retry and the error left), signoff's lvs of cmfb.
   * - B23
     - The drawn OTA is not symmetric in its channel. In the extracted netlist first_n has
       19.1 fF to outp and first_p 3.2 fF, because first_n's trunk lies beside outp's, and
       coupled_n has 15.5 fF to vbab against coupled_p's 8.8 fF. After extraction the p1 reset
       and refresh leave -1.3 mV between the first-stage outputs and -3.1 mV between the coupled
       gates at the sampling instant at tt_27 (0.005 mV on the schematic), each side's
       second-stage current at the read is 142 and 171 uA, and the step error is 1.53 mV against
       0.69 mV on the schematic.
     - high
     - Not fixed, and not the cause of the step error (P4): removing the first_n to outp and
       first_p to outn couplings from a copy of the extraction moved tt_27 from 1.53 to 1.51 mV.
       The error was vbn's recovery (P1). The channel's single stack of trunks still cannot keep
       every neighbour pair on one side.
     - signoff run signoff/mdac.toml (ota_loop reset_first_mv, refresh_offset_mv, second_p_ua,
       second_n_ua). Open: ``sursig:sizing:ota_loop_step``.
   * - B24
     - signoff/pending called settling_error unmeasured and doc/sizing.rst section 5 called
       settling met, while the extracted ota_loop step exceeds the row's 1.6 mV at ss_85 and
       ff_85_rchigh (signoff run signoff/mdac_pvt.toml of commit 9967deb).
     - medium
     - Both name the miss.
     - Open: ``mdac:spec:settling_error``, ``mdac_pvt:spec:settling_error``.
   * - W1
     - The common-mode margin holds only at the nominal corners. Over 29 mismatch samples of
       cm_loop at ss_m40 on the schematic, 4 gave 57.7 to 59.2 degrees, and ss_m40_rclow gave
       60.1 degrees without mismatch, with the divider of 30 um (reviewer's runs). At tt_27
       30 samples gave 63.9 to 70.8 degrees.
     - medium
     - The divider is 36 um, which takes the crossover to about 6 MHz and the nominal margin
       up by 3 to 5 degrees. Over 30 mismatch samples at ss_m40 on the schematic the margin is
       60.4 to 70.2 degrees (sigma 2.4 degrees), so every sample holds, with little to spare.
       The margin's row is judged without mismatch, and no mismatch run of cm_loop is in CI.
       Extracted, ss_m40_rclow has 57.7 degrees without mismatch (doc/corners.rst), under the
       row.
     - cm_loop in both runs, and ``signoff sim`` of cm_loop at ss_m40 with 30 samples
       (doc/study.rst section 3.7). Open: ``sursig:sizing:cm_loop_margin``.
   * - W2
     - One ss_m40 mismatch sample of cm_loop found no operating point but ngspice's transient
       fallback, with the outputs at 0 V and the sense node at 1.06 V, while ota_startup started
       up in all 30 samples.
     - medium
     - The bench's own positive common-mode loop (B21), which a CMFB without its cascode also
       latched on at ss_m40 without mismatch. Cf's DC path in cm_loop and ota_loop now follows
       the outputs' difference only, and all 30 samples at ss_m40 find their operating point.
       The same sample 24 then fails the bench's 50 mV check on the output common mode with
       +52.5 mV, which is W3's offset.
     - cm_loop and ota_loop at ss_m40 in signoff/mdac_pvt.toml. Open: ``sursig:sizing:cm_offset``.
   * - W3
     - The output common mode's offset does not track: +24.0 mV at ss_m40, +17.9 mV at ss_27 and
       -12.5 mV at ff_85 without mismatch, sigma 12.5 mV over 30 samples at tt_27 and up to
       +58.5 mV at ss_m40 (reviewer's runs, divider of 30 um). Shifting vcm by +83 mV at ss_m40
       moved the step error by 0.02 mV, so the cost is output swing and the next stage's input
       common mode, not settling.
     - medium
     - Not fixed. The pair's tail follows the sinks, and the top sources follow the sinks less
       half the tail, so the balance moves with the fold current (V1). A tail from a replica of
       the fold current, and a diode drawn with the top sources, would make it track.
     - cm_loop (cm_offset_mv) and ota_loop (output_cm_mv). Open: ``sursig:sizing:cm_offset``.
   * - W4
     - The diode's cascode leaves saturation at ff_85 (VSD 0.092 V against a VDSAT of 0.221 V)
       and tt_85, because the top sources' VSG there is only about 0.36 V, so the diode sits at
       0.270 V of VSD against the top sources' 0.328 V.
     - low
     - Kept. Without the cascode the offset rose to +48.9 mV at ss_m40 and -16.6 mV at ff_85
       (schematic, doc/study.rst section 3.7), against +24.0 and -12.5 mV with it. The cell's
       comment says where it leaves saturation.
     - cm_loop (cm_offset_mv).
   * - W5
     - The step error holds under 1.0 mV only without mismatch: two samples of ota_loop at ss_85
       gave 2.08 and 1.24 mV against 0.92 mV nominal (reviewer's runs).
     - high
     - The same cause and open item as V1 and B16: the folding current's mismatch and the
       nulling devices' bias. The CMFB's offset does not add to it (W3).
     - Open: ``sursig:sizing:ota_loop_step``.
   * - W6
     - The supply of the OTA, bias and CMFB meets 0.87 mA at ff_85 by a few microamperes without
       mismatch, and its mismatch sigma is about 46 uA (ota_startup at ss_m40, 30 samples), of
       which the CMFB's 14 uA tail is a small part.
     - medium
     - The same cause and open item as B15 and V6.
     - ota_loop (supply_ma). Open: ``sursig:sizing:current_spread``.
   * - W7
     - cm_loop holds p2 only, and its sign check at 1 MHz has about 45 degrees of room before it
       would call a healthy loop positive. In p1, with the reset on and the flip switches open,
       the margin was 79.7 to 85.5 degrees at 4.3 to 5.4 MHz, so the output common mode does not
       settle within one p1. The refresh capacitors recover the sense node by a factor of 0.906
       a period, about 10 periods, and their charge injection leaves the sense node within
       0.2 mV of vcm after 80 periods (reviewer's runs).
     - low
     - Noted. The p1 loop has more margin than the p2 loop, and ota_startup shows the periodic
       steady state after 20 periods from zero state, on the schematic. The same slow refresh sets the start-up:
       from zero state the outputs sit at the supply for seven periods after the ramp and the
       residue is valid from the 13th period at tt_27 on the schematic.
     - ota_startup by make startup (signoff/startup.toml, on the schematic). Open:
       ``sursig:sizing:startup_extracted``.
   * - V1
     - The folding current is the sinks' current less half the tail's, a small difference of two
       large mirrored currents. The tool predicts 77.5 uA at every corner, but the sinks sit at
       a VDS of 0.31 V against their reference diode's 0.69 V, so ngspice gives 53.5 to 71.9 uA,
       and its mismatch sigma is 6.4 to 7.2 uA. In the step the side that takes the whole tail
       drives its fold node out of saturation for about half the window. Over 59 to 60
       mismatch runs of ota_loop a side, the step error's mean was 0.90, 0.99 and 1.38 mV at
       tt_27, ss_85 and ff_85, and 35 to 45 % of runs exceeded 1.0 mV (reviewer's runs).
     - high
     - Not fixed in this design. The tool must compute each mirrored current at its own VDS
       and size the sinks for the planned folding current, and the settling budget must count
       the fold node's recovery and hold at 3 sigma. Three more sink fingers (+60 uA) brought
       ff_85's largest error from 5.0 to 2.8 mV in the reviewer's runs, so current alone does
       not close it.
     - Open: ``sursig:sizing:fold_current`` and ``sursig:sizing:ota_loop_step``.
   * - V2
     - cmc to the output common mode does not invert: with cmc held at 0.8790, 0.8797 and
       0.8804 V in ota_ac at tt_27 the output common mode was 0.017, 0.162 and 1.49 V. A
       passive switched-capacitor CMFB that makes cmc follow the output common mode is
       positive feedback and latches. cmc's DC range is 0.678 to 1.069 V over the corners, and
       the top sources keep 86 mV of headroom at ss_m40, 3 mV during the step there.
     - high
     - The CMFB inverts through an nfet pair into a cascoded diode at cmc (M10, B18). Its
       crossover is about a ninth of the differential loop's (B20).
     - cm_loop (its sign check at 1 MHz) and ota_loop with the cmfb cell in both runs.
   * - V3
     - The nulling devices sit 19 to 48 mV under their threshold, so their resistance is
       exponential in any voltage error. ngspice gives R gm2 of 1.58 to 2.89 against the tool's
       2.21 to 3.22, because the twin at 0.65 V of VDS has a lower threshold than the nulling
       devices at zero VDS, and the twin's feed delivers 3.1 to 6.1 uA instead of 4.4 uA. With
       mismatch the sigma of R gm2 is 0.4 to 0.57, and the phase margin follows it (57.6 to
       77.2 degrees at ff_85, 2 % of runs under 60).
     - medium
     - Not fixed. A higher twin density, multi-finger twin and replica devices interleaved with
       the nulling devices and drivers, and a longer or cascoded feed would each tighten it.
       check-prediction holds the effect through f_u and the loop crossover.
     - make check-prediction. Open: ``sursig:sizing:ota_loop_step``.
   * - V4
     - The nulling devices give 10 to 13 % of the output noise power (ngspice, tt_27, ff_85 and
       ss_m40), which the tool's second-stage factor leaves out, and at ss_m40 the tool predicts
       64.6 uVrms against 87.1 uVrms simulated.
     - medium
     - Not fixed. The nulling resistance's 4kTR belongs in the second stage's noise factor.
       ff_85 is still the noisiest corner in simulation.
     - doc/study.rst section 3.5 and doc/corners.rst.
   * - V5
     - ota_refresh displaces the two coupled gates in opposite directions and reads them against
       a vbab that moves with them. Displaced together by 0.3 V, they are left 44 to 242 mV
       from the operating point's vbab after one p1, because mirror_vbab's 10 uA discharges
       about 2.8 pF. At ss_m40 vbab sits at 0.72 V, where the refresh nfet is off and the pfet
       has about 4 mV of overdrive. From a VDD ramp with the clock running nothing latches, and
       the residue is valid after 5 periods at tt_27 and ff_85 and 9 at ss_m40.
     - medium
     - Not fixed in ota_refresh. ota_startup now ramps the supply from zero state with the
       clock running, the CMFB in place and the DAC's sign alternating, and the read of the last
       of 20 periods is within 0.03 mV of the read two periods before at ss_m40 and ff_85.
     - ota_startup by make startup, on the schematic, and doc/corners.rst section 4. Open:
       ``sursig:sizing:ota_refresh_error`` and ``sursig:sizing:startup_extracted``.
   * - V6
     - The supply's mismatch sigma is 33 to 36 uA over the reviewer's runs, and at ff_85, where
       the mean is 0.839 mA, 35 % of runs exceed the 0.85 mA budget (largest 0.94 mA).
     - high
     - The same cause and the same open item as B15.
     - Open: ``sursig:sizing:current_spread``.
   * - V7
     - When p1e falls, the refresh gates' charge kicks vbab by 112 mV at tt_27 and 305 mV at
       ff_85 and the coupled gates by 8 and 28 mV, so the second stage's quiescent current at
       the read is 7 to 12 % under its p1 value. ota_ac and ota_loop compute their operating
       point, loop gain and noise with the coupled gates at vbab, and so use the p1 value.
     - low
     - Noted. The quiescent current's mismatch sigma is about 6 % and nothing runs away.
       Half-size dummy gates on the coupled gates (B14) would cut the kick.
     - ota_loop (second_p_ua and second_n_ua, read in p2).
   * - V8
     - ota_loop reads one instant of a residue that still rings, so a corner's figure can fall on
       a zero crossing (ss_m40's 0.06 mV has a 0.29 mV peak after the read), and it runs
       without mismatch, with an ideal inverting common-mode loop and ideal sampling switches.
     - medium
     - ota_loop prints step_peak_mv, the largest deviation from the read to the settled value,
       beside step_error_mv. The mismatch run of ota_loop is in doc/study.rst section 3.6, and
       the real CMFB and sampler replace the bench's elements when they are built.
     - ota_loop in both runs. Open: ``sursig:sizing:ota_loop_step``.
   * - P1
     - During a full-scale step one side's NMOS cascode turns off and its fold node rises about
       600 mV for 10 ns. The swing reaches vbn through the sinks' Cgd and 6.9 fF a side of drawn
       coupling, and vbn, recovering with a 7 to 8 ns time constant, was still 1.9 mV off at the
       read. Its common-mode motion became 1.5 mV of differential error at the 27 C and -40 C
       corners after extraction.
     - high
     - The OTA has a 2 pF MiM from vbn to vss under the sinks ([decoupling] of specs/stage.toml),
       and the devices on vbn keep their gate strap 0.6 um further from their drain strap, which
       took the fold-to-vbn coupling from 12.0 to 8.6 fF. Most of what remains is the sinks' own
       gate poly beside their drain. vbn's offset at the read fell from 1.42 to 0.55 mV at tt_27,
       1.47 to 0.44 mV at tt_85 and 1.90 to 0.43 mV at ff_85_rchigh, and its kick from 8.4 to
       2.7 mV at tt_27 (ota_loop's vbn_read_mv and vbn_kick_mv, signoff sim on the extracted
       netlists). A bias branch of the sinks' own, tried on a copy of the extraction, made tt_27
       worse (1.61 against 1.40 mV), because the CMFB's tail on the same vbn offsets part of the
       common-mode motion, so vbn stays one node (doc/study.rst section 3.8, attempt 1).
     - ota_loop in signoff/mdac.toml and signoff/mdac_pvt.toml (vbn_read_mv, vbn_kick_mv,
       doc/corners.rst); tests/test_ota_loop_bench.py and tests/test_sizing_spec.py. Open:
       ``sursig:sizing:ota_loop_step_peak``.
   * - P2
     - At 85 C the read at 25 ns fell where the loop's overshoot cancelled the vbn tail, so a
       point read showed 0.11 to 0.19 mV while the error after the read reached 0.72 to 0.95 mV.
     - high
     - ota_loop holds both measured p2 phases to 100 ns after the sampling instant, and the
       project's aim row ota_loop_step_peak holds step_peak_mv, the largest error from the read to
       that instant, at 1.0 mV beside the point row. With vbn held, the overshoot after the slew
       is no longer cancelled: at ff_85_rchigh it reaches about 5 mV with the nulling devices as
       sized. Nulling ratios of 4.2 and 4.3 kept every corner run under 1.0 mV (doc/study.rst
       section 3.8, attempt 13), but the nulling resistance's prediction then misses
       check-prediction's crossover band (row P3).
     - ota_loop_step_peak in signoff/stage.toml, doc/corners.rst (step peak column). Open:
       ``sursig:sizing:ota_loop_step_peak``.
   * - P3
     - At ff_85_rchigh the MiM is 11.5 % high and the slew slowest, and the tool sized slewing at
       ss_85 with the nominal MiM, so the read fell on the linear approach with 4.05 mV.
     - high
     - The tool reads a corner's passives from its name (ff_85_rchigh takes ff_85's devices and
       the MiM high) and slews and settles at ff_85_rchigh, with the step's kick counted. The
       Miller capacitor fell from 2.32 to 1.92 pF and the OTA noise part rose to 103.9 uVrms by
       the tool's count at ff_85, where the noise aim pays (doc/sizing.rst). Met1 runs along the
       drain and source strips of every device on miller_p/n and first_p/n, which left 65 ohm on
       miller_p/n and 116 and 398 ohm on first_p/n between their farthest terminals, against 204,
       340 and 728 ohm. The nulling devices are not yet tuned with that resistance counted: the
       tool's nulling resistance reads about 50 % high at tt_27 (1180 against 784 ohm in
       ngspice), because the single-finger replica and twin, 1.48 and 2.5 um wide, sit 11 and
       8 mV above the tables' VGS of 5 um devices.
     - check-prediction (slew_time band, tests/test_prediction_check.py and
       tests/test_predict_step.py); ota_loop at ff_85_rchigh in signoff/mdac_pvt.toml. Open:
       ``sursig:sizing:ota_loop_step_peak`` and ``sursig:sizing:null_prediction``.
   * - P4
     - Row B23 named first_n's trunk beside outp as the extracted penalty, but removing that
       coupling changed tt_27 only from 1.53 to 1.51 mV.
     - low
     - B23 is corrected: the asymmetry is real but is not the cause of the step error, which was
       vbn's recovery (P1).
     - The review's copies of the extraction; B23.
   * - P5
     - The flip-around and DAC gates had 65 and 187 ohm at 0.35 and 1.15 V, so the common mode's
       motion through Cf and Cs dropped unequal voltages on them.
     - medium
     - ota_loop's gates are an nfet of 8 um x 2 and a pfet of 22 um x 4, 82 and 85 ohm at 0.35
       and 1.15 V at tt_27. The sampler's gates must be balanced the same way.
     - tests/test_network_gates.py; ota_loop. Open: ``sursig:cells:*`` (sampler).
   * - P6
     - CI with the OTA, bias and CMFB alone took 34 min wall and 84 CPU-min on 8 cores. pytest
       ran its 576 tests in one process in 18 min, ota_ac ran without KLU, and 21,651 of the
       OTA's 27,825 wiring resistors sat on vdd and vss.
     - high
     - pytest runs in one worker process a core (pytest-xdist), each test in a folder of its own,
       and its decks read a copy of the kit's library with only the lvt fets (sursig/kit.py),
       which ngspice reads in 0.3 s against 10 s. sampled_noise's operating point uses KLU.
       ota_ac stays on Sparse: with KLU its operating point at tt_27 on the final OTA sat 0.67 V
       off the servo's target after gmin and source stepping failed, which its op check caught,
       and Sparse took 243 CPU-s there. The supplies are drawn as rails and one strap a side with spaced contacts, and the
       OTA's extraction holds 7,870 wiring resistors (doc/parasitics.rst section 8). Each bench
       prints its run's CPU time, and CI prints pytest's time, each check's time and each bench
       run's CPU time. The OTA-level benches stay in CI until the stage's benches hold their rows.
     - .ci/run's time table (sursig/views/ci_time.py, tests/test_ci_time_view.py,
       tests/test_run_cpu.py, tests/test_kit.py); README section 4.
   * - P7
     - sursig size took 309 s on an idle core, 98 % of it in 708,674 scalar lookups.
     - medium
     - The lookup answers arrays of points from one stencil and steps whole arrays of
       bisections, and solve keeps repeated points. make size took 13.4 to 27 s on one core with
       byte-identical outputs, and the test that regenerates the sized files 11.6 s.
     - tests/test_gmid_table.py (array against scalar calls), tests/test_operating.py,
       tests/test_sizing.py::test_size_regenerates_the_committed_files.
   * - P8
     - 24 random one-token mutants of sursig/predict.py passed check-prediction 9 times, five of
       them changing figures it did not compare.
     - medium
     - check-prediction also holds the least gain at +-0.4 V (3 dB) and the tt_27 slew time
       (20 %). Hand mutants of the nine surviving kinds: c_load dropped from the second pole, the
       nulling resistance doubled and a gmbs term in cascode() are caught; the zero's sign and a
       pi for 2 pi in the zero, both swing-gain changes (within 1.1 dB), 1 ohm added in
       cascode() and a dataclass default still pass. The loop's phase margin is not compared,
       because the nulling resistance's prediction misses (P3).
     - tests/test_prediction_check.py. Open: ``sursig:sizing:null_prediction``.
   * - Q1
     - Section 2.1 ended p2 at the read, so the envelope from the read to the end of p2 was a
       single point.
     - high
     - ota_loop holds its measured p2 phases to 100 ns after the sampling instant; the settle
       bench will do the same.
     - ota_loop (step_peak_mv). Open: ``sursig:cells:*`` (settle).
   * - Q2
     - Ideal balanced switches or an ideal common-mode loop in ota_loop could pass the unrepaired
       OTA.
     - high
     - ota_loop keeps kit transmission gates and the drawn cmfb cell, and prints vbn_read_mv,
       which the decap brought from 1.42 to 0.55 mV at tt_27.
     - ota_loop in signoff/mdac.toml.
   * - Q3
     - At measured rates the whole stage's CI is at least 143 CPU-min.
     - high
     - CI now prints every bench run's CPU time. The OTA-level run is given in README section 4;
       the stage's benches are not built yet, so the whole stage's CPU is not measured.
     - .ci/run. Open: ``sursig:cells:*``.
   * - Q4
     - 0.9 mV at the slow MiM-high corner needs about 30 % more slew, which costs noise or
       current, and section 2.5 called the 95 uV aim met where 97.7 uV was measured.
     - high
     - The tool solves slew at ff_85_rchigh, noise at ff_85 and current together, and names the
       aim that pays in doc/sizing.rst: the OTA noise part of 103.9 uVrms at ff_85 by the tool's
       count, 8.9 uVrms over the 95 uVrms aim, at 0.820 mA for the OTA and bias.
     - doc/sizing.rst section 2; tests/test_sizing.py. Open: ``sursig:sizing:ota_loop_noise``.
   * - Q5
     - A slew time predicted at the slow corner and checked at tt_27 differs by 49 % for a correct
       design.
     - medium
     - predict.py gives the slew time at tt_27 and at ff_85_rchigh, and check-prediction holds
       the tt_27 figure to ota_loop's slew_time_ns on the schematic within 20 %: 5.37 ns
       predicted against 5.91 ns. At ff_85_rchigh the model reads 20 % fast (6.19 against
       7.74 ns on the schematic).
     - check-prediction; tests/test_prediction_check.py.
