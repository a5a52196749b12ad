Sizing study
============

1. Device characterisation
--------------------------

The sizing of the stage rests on gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt, one file for
each device and corner in data/gmid, written by ``sursig tables`` through ``make tables``. A
corner is a process corner of combined/sky130.lib.spice at one temperature, and the file is
named after both, as in nfet_01v8_lvt_ss_85.npz or nfet_01v8_lvt_ss_m40.npz for -40 C. Each
table is an ngspice sweep of one device 5 um wide with a single finger. One ngspice run loads
the models of a process corner once, steps the temperature with ``option temp`` in its control
loop, and writes the tables of every temperature of that process corner. For the pfet every
voltage and every quantity is a magnitude, so VGS stands for VSG and VDS for VSD, and
VBS = -0.2 V puts the body 0.2 V above the source.

The corners of the tables are given below.

======  ===============  ================  ==================
Corner  Process corner   Temperature (C)   Run that makes it
======  ===============  ================  ==================
tt_27   tt               27                tt
ss_85   ss               85                ss
ff_85   ff               85                ff
ss_m40  ss               -40               ss
======  ===============  ================  ==================

1.1 Grid and contents
~~~~~~~~~~~~~~~~~~~~~

The grid of the tables is given below. The drain axis is finest below 0.15 V, where gds
changes fastest.

==========  ==============================================================================
Axis        Values
==========  ==============================================================================
L, nfet     0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um
L, pfet     0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um
VGS         0 V to 1.5 V in steps of 50 mV
VDS         0.05, 0.075 and 0.1 V, then 0.15 V to 0.45 V in steps of 50 mV, then 0.5 V to 1.5 V
            in steps of 0.1 V
VBS         -0.6 V, -0.4 V, -0.2 V and 0 V
==========  ==============================================================================

Each table holds the arrays below at every point of the grid, with each axis stored as
float32. The cgg includes the overlap capacitances cgso, cgdo and cgbo.

=======  ===========  =======  ==============================================================
Array    Unit         Stored   Content
=======  ===========  =======  ==============================================================
id_w     A/um         float32  drain current per um of width
gm_w     S/um         float32  transconductance per um of width
gds_w    S/um         float32  output conductance per um of width
cgg_w    F/um         float32  gate capacitance with overlaps per um of width
vth      V            float16  threshold voltage
vdsat    V            float16  saturation voltage
gamma    none         float16  drain thermal noise over 4 k T gm
=======  ===========  =======  ==============================================================

The noise comes from an ngspice noise analysis at 1 MHz at every point of the grid. The drain
of each device is held through a 0 V source, and a unit transresistance passes its current to
the output, so the output noise is the drain's short-circuit noise current density sid. The
thermal part is every noise generator of the device less its flicker generator, and the
table stores it as gamma = sid/(4 k T gm) at the table's temperature T. Both models use
tnoimod = 1. gamma changes far less across the grid than sid, and float16 holds it to 0.05 %.

The lookup, sursig.gmid.table, gives the stored quantities and derives four more from the
interpolated ones, which are given below.

========  =========  =================
Quantity  Unit       Derivation
========  =========  =================
gm_id     S/A        gm_w/id_w
gm_ro     none       gm_w/gds_w
ft_hz     Hz         gm_w/(2 pi cgg_w)
sid_w     A^2/Hz/um  4 k T gamma gm_w
========  =========  =================

The eight files of the last ``make tables`` take 3.37 MB together, under the 5 MB that
tests/test_gmid_sweep.py::test_committed_tables_are_under_5_mb allows. An nfet table takes
490 kB to 496 kB and a pfet table 347 kB to 354 kB. That run took the times below, with its
three ngspice processes running at once. Each table's meta records the time of the run that
made it.

==============  =================  ========
Run             Tables             Time (s)
==============  =================  ========
tt              tt_27              35.8
ss              ss_85 and ss_m40   67.2
ff              ff_85              35.6
==============  =================  ========

1.2 Lookup and inversion
~~~~~~~~~~~~~~~~~~~~~~~~

The lookup interpolates linearly in L, and in VBS, VDS and VGS it follows a piecewise cubic
curve through the nodes whose slope at each node is that of the parabola through the node and
its two neighbours. id_w, gm_w, gds_w, cgg_w and gamma are interpolated as logarithms, vth and
vdsat as values. The lookup and the inversion take scalars or numpy arrays that broadcast.

The inversion from gm/ID to VGS bisects 30 times over the part of the VGS axis where gm/ID
falls, which begins at the node of the greatest gm/ID. ``python -m sursig.views.study_plots``
counts the VGS steps between nodes that raise gm/ID, and in every table it finds none at any L,
VDS and VBS of the grid, so that part is the whole axis.
tests/test_gmid_table.py::test_committed_gm_id_falls_between_its_nodes shows that gm/ID also
falls between the nodes, at eight points in each VGS step, at every length, at VDS = 0.1 V,
0.45 V and 1 V and VBS = 0. In weak inversion gm/ID is nearly flat, and for the nfet at 0.5 um
at tt_27 the same command gives 28.46 S/A at VGS = 0 and 28.33 S/A at 0.15 V, so a VGS found
there depends on small differences.

1.3 Accuracy
~~~~~~~~~~~~

The checks of the tables are listed below.

==========================  ===================================================  =====================================================
File                        Test                                                 Comparison
==========================  ===================================================  =====================================================
tests/test_gmid_offnode.py  test_committed_tables_off_their_nodes                lookups off the nodes against a direct .op and .noise
tests/test_gmid_table.py    test_committed_table_against_a_single_device         one grid point of each table against one device alone
tests/test_gmid_sweep.py    test_one_length_rebuild_matches_the_committed_table  the nfet at tt_27 and 0.5 um swept again
tests/test_gmid_table.py    test_between_grid_lengths                            lengths halfway between grid values against a sweep
==========================  ===================================================  =====================================================

The off-node test draws 48 points per device at tt_27 and 24 at each other corner, with the
seed 130 plus the number, 0 to 7, of the device and corner in the test's list. Each point lies
at a grid length, with VGS above the table's Vth - 0.1 V, VDS from 0.1 V to 1.5 V and VBS from
-0.6 V to 0, and each voltage at least 5 mV from its nearest node. One deck for each device and
corner holds all of its points as separate devices, written by sursig.gmid.sweep.points_deck
with the sweep's models, temperature step, options, bias mirrors and drain ammeters, and
ngspice runs its .op and one noise analysis at 1 MHz. The limits are 2 % in gm/ID, id/W and fT
and 5 % in gm ro, sid and gamma. A point past a limit is listed as a miss with its figures and
does not fail the test, which fails only when ngspice fails, an output is missing or garbled,
or an error is not finite. The worst error of each quantity is given below. No point missed a
limit.

=============  ======  ======  =======  =======  =======  =======  =======  =======
Device         Corner  Points  gm/ID    id/W     fT       gm ro    sid      gamma
=============  ======  ======  =======  =======  =======  =======  =======  =======
nfet_01v8_lvt  tt_27   48      -0.11 %  +0.14 %  -0.15 %  -1.16 %  +0.38 %  +0.33 %
nfet_01v8_lvt  ss_85   24      -0.07 %  +0.15 %  +0.15 %  +0.49 %  -0.18 %  +0.09 %
nfet_01v8_lvt  ff_85   24      +0.06 %  +0.20 %  +0.20 %  -0.86 %  +0.36 %  +0.18 %
nfet_01v8_lvt  ss_m40  24      +0.17 %  +0.15 %  +0.26 %  -1.08 %  -0.64 %  -0.64 %
pfet_01v8_lvt  tt_27   48      +0.18 %  -0.20 %  +0.23 %  -0.23 %  +0.53 %  +0.31 %
pfet_01v8_lvt  ss_85   24      -0.16 %  +0.19 %  -0.25 %  -0.32 %  -0.42 %  -0.20 %
pfet_01v8_lvt  ff_85   24      +0.17 %  -0.12 %  +0.25 %  +0.32 %  +0.46 %  +0.22 %
pfet_01v8_lvt  ss_m40  24      -0.56 %  +0.37 %  +0.74 %  +0.53 %  +1.03 %  +0.48 %
=============  ======  ======  =======  =======  =======  =======  =======  =======

The single-device test puts one device alone in a deck of its own, with ``.temp`` at the
table's temperature and, for the pfet, the source at 1.5 V, and compares the table at
L = 0.5 um, VGS = 0.6 V, VDS = 0.45 V and VBS = 0, a node of the grid. It allows 0.01 % in
id/W, gm/ID, gm ro and fT, where every table agreed within 0.0004 %, and 0.2 % in sid and
gamma, from a .noise of that device at 1 MHz less its flicker generator, where every table
agreed within 0.027 %. The flicker noise was 1.4 % to 7.8 % of the nfet's drain noise at
1 MHz and 14.0 % to 36.1 % of the pfet's. The table's values at that point are given below.

=============  ======  ===========  =====
Device         Corner  gm/ID (S/A)  gamma
=============  ======  ===========  =====
nfet_01v8_lvt  tt_27   15.71        1.743
nfet_01v8_lvt  ss_85   14.02        1.846
nfet_01v8_lvt  ff_85   11.39        1.901
nfet_01v8_lvt  ss_m40  23.52        1.370
pfet_01v8_lvt  tt_27   8.62         0.824
pfet_01v8_lvt  ss_85   7.87         0.848
pfet_01v8_lvt  ff_85   4.71         0.871
pfet_01v8_lvt  ss_m40  19.05        0.479
=============  ======  ===========  =====

The rebuild test, which CI runs, sweeps the nfet at tt_27 and 0.5 um again and holds every
float32 array to 1e-5 of the committed table and every float16 array to one float16 step.

Between the grid's lengths the linear interpolation in L is coarse. The test
tests/test_gmid_table.py::test_between_grid_lengths compares the tt_27 tables with a direct
sweep at lengths halfway between grid values, with VDS = 0.45 V and VGS from 0.3 V to 1 V. The
nfet's gm/ID was within 2.3 % and its gm ro within 16.9 %. The pfet's gm/ID was within 0.5 %
and its gm ro within 2.7 % from 0.75 um up, and between 0.35 um and 0.75 um, where its
threshold moves fast with L, within 3.9 % and 4.0 %. Lengths for sizing are therefore taken
from the grid.

1.4 Device figures
~~~~~~~~~~~~~~~~~~

The gm ro on which the OTA's lengths rest is given below at tt_27, VDS = 0.45 V and VBS = 0,
with the VGS that sets each gm/ID and the fT and gamma there. ``python -m sursig.views.study_plots``
prints these figures and those of the next two tables.

=============  ======  ===========  =======  =====  ========  =====
Device         L (um)  gm/ID (S/A)  VGS (V)  gm ro  fT (GHz)  gamma
=============  ======  ===========  =======  =====  ========  =====
nfet_01v8_lvt  0.15    10           0.771    13.2   39.2      1.60
nfet_01v8_lvt  0.15    15           0.693    15.2   23.5      1.70
nfet_01v8_lvt  0.5     10           0.693    50.7   4.72      1.78
nfet_01v8_lvt  0.5     15           0.610    68.1   2.69      1.76
nfet_01v8_lvt  1       10           0.658    64.0   1.25      1.86
nfet_01v8_lvt  1       15           0.573    77.2   0.69      1.73
pfet_01v8_lvt  0.35    10           0.459    11.0   2.16      0.79
pfet_01v8_lvt  0.35    15           0.312    11.6   0.78      0.59
pfet_01v8_lvt  0.5     10           0.554    18.6   1.10      0.81
pfet_01v8_lvt  0.5     15           0.414    18.7   0.43      0.63
pfet_01v8_lvt  1       10           0.610    43.1   0.28      0.83
pfet_01v8_lvt  1       15           0.480    47.0   0.12      0.69
=============  ======  ===========  =======  =====  ========  =====

At their minimum lengths the nfet gives a gm ro of 13 to 15 and the pfet 11 to 12. The nfet
reaches 51 to 68 at 0.5 um, while the pfet gains little at 0.5 um and needs 1 um to reach 43 to
47. These figures are why the OTA's gain and cascode devices use an nfet L of 0.5 um or more and
a pfet L of about 1 um. The kit's nfet model gives a gamma of 1.6 to 1.9 at these biases, about
twice the pfet's 0.6 to 0.8.

The table below gives the nfet at 0.5 um and the pfet at 1 um at gm/ID = 15 S/A, VDS = 0.45 V
and VBS = 0 at every corner.

=============  ======  =======  ============  =====  ========  =====
Device         Corner  VGS (V)  id/W (uA/um)  gm ro  fT (GHz)  gamma
=============  ======  =======  ============  =====  ========  =====
nfet_01v8_lvt  tt_27   0.610    3.325         68.1   2.69      1.76
nfet_01v8_lvt  ss_85   0.582    2.173         69.9   1.83      1.80
nfet_01v8_lvt  ff_85   0.534    2.324         68.0   1.93      1.80
nfet_01v8_lvt  ss_m40  0.694    4.979         67.3   3.87      1.66
pfet_01v8_lvt  tt_27   0.480    0.146         47.0   0.12      0.69
pfet_01v8_lvt  ss_85   0.428    0.091         46.3   0.08      0.66
pfet_01v8_lvt  ff_85   0.240    0.073         44.6   0.06      0.67
pfet_01v8_lvt  ss_m40  0.751    0.373         51.4   0.29      0.76
=============  ======  =======  ============  =====  ========  =====

At this gm/ID the nfet's gm ro stays between 67 and 70 at every corner and the pfet's between
45 and 51. The current density and fT at -40 C are well above those at 85 C, because the same
gm/ID sits further into inversion where kT/q is smaller.

The weak-inversion limit of gm/ID, the greatest gm/ID on each table, is given below over the
whole table and over its part at VBS = 0, in the corner order tt_27, ss_85, ff_85 and ss_m40.
It is reached at VGS = 0, for the nfet at L = 4 um and for the pfet at L = 1 um, or 1.5 um at
ss_85 and ss_m40. The 0.6 V of reverse body bias raises it, and it rises as the temperature
falls. The inversion cannot give more.

=============  ===========  =========  =========  =========  ==========
Device         Body bias    tt_27      ss_85      ff_85      ss_m40
=============  ===========  =========  =========  =========  ==========
nfet_01v8_lvt  any on grid  34.4       28.8       28.8       44.3
nfet_01v8_lvt  VBS = 0      33.2       27.8       27.7       42.8
pfet_01v8_lvt  any on grid  29.5       24.7       24.2       38.0
pfet_01v8_lvt  VBS = 0      27.2       22.6       20.7       35.3
=============  ===========  =========  =========  =========  ==========

The values are in S/A. At tt_27, VDS = 0.45 V and VBS = 0, the inversion reaches 28.5 S/A for
the nfet at 0.5 um.

The first two figures below show, for each device at tt_27, VDS = 0.45 V and VBS = 0 and four
lengths, gm/ID, gm ro and fT against VGS, and gm ro, fT and gamma against gm/ID. The third
compares the corners for the nfet at 0.5 um and the pfet at 1 um. Curves against gm/ID cover
the part where gm/ID falls and VGS exceeds Vth - 0.1 V, where the tables are checked. fT is
drawn down to 1 MHz.

.. figure:: plots/gmid_nfet_01v8_lvt_tt_27.png
   :width: 100%

   nfet_01v8_lvt at tt_27, made by ``python -m sursig.views.study_plots``.

.. figure:: plots/gmid_pfet_01v8_lvt_tt_27.png
   :width: 100%

   pfet_01v8_lvt at tt_27, made by ``python -m sursig.views.study_plots``.

.. figure:: plots/gmid_corners.png
   :width: 100%

   Both devices at every corner, made by ``python -m sursig.views.study_plots``.

2. Equations
------------

The stage is sized from the equations of "A 14-bit, 30 MS/s Pipeline ADC Model with 1.2 V
Supply, >72 dB Dynamic Range, and >65 dB Peak SNDR in 45 nm CMOS" (sections 2.1 to 2.3 and
3.2). Each is coded once under sursig/equations and tested in tests/test_equations.py.

2.1 Convention
~~~~~~~~~~~~~~

Frequencies are in hertz and omega = 2 pi f. GBW means the open-loop unity-gain frequency f_u
of the OTA in hertz. The closed loop settles with the time constant tau = 1/(2 pi beta f_u).
The exponent of eq. 13 is 2 pi f T_clk/2, a settling window of half a clock period, so the f
that eq. 13 returns is the closed-loop bandwidth, and the OTA must reach f_u = f/beta. The
transconductance that drives the load C_Ltot is then Gm = 2 pi f_u C_Ltot. The test
test_settling_over_half_a_period_returns_eps_d puts f_u, beta and the window back into
exp(-t/tau) and gets eps_d again, while the same loop written with pi in place of 2 pi
leaves the square root of eps_d, 45 times too much at 0.05 %.

2.2 The equations
~~~~~~~~~~~~~~~~~

The table below lists each equation with its number in the report, its module and the figure
that the tests compute from it.

=========================================================  =========  ==========  =============================================
Equation                                                   Report     Module      Figure or hand value, and its test
=========================================================  =========  ==========  =============================================
DR = 6.02 ENOB + 1.76 - 3                                  eq. 1      adc         70 dB gives 11.83 bits,
                                                                                  test_enob_for_70_db_is_11_83_bits
Stage 0 output noise G^2 NT1 (2 Vref/2^N)^2/12             eq. 4      adc         test_stage0_budget_eq4
C_i = C_0/2^i                                              eq. 3      scaling     test_stage_capacitance_eq3
C_Ltot,i = 2 Cf,i+1 + (1 - beta) Cf,i                      eq. 7      scaling     2.325 pF, test_load_capacitance_eq7
2kT/Cf (1 + Cs/Cf) + 2 gamma N1 kT/(beta Cc)               eq. 5, 6   noise       1.105e-8, 1.473e-8 and 8.629e-9 V^2,
+ 2 (gamma N2 + 1) kT/C_Ltot                                                      test_sampled_output_noise_eq5,
                                                                                  test_ota_output_noise_eq5,
                                                                                  test_stage_noise_keeps_terms_apart
Cf,0 from the second OTA stage's share NC2                 eq. 8      noise       10.69 pF, test_feedback_capacitance_eq8,
                                                                                  test_eq8_follows_from_eq7_with_halved_next_stage
A_req = 1/(beta eps_s)                                     eq. 12     settling    6000, test_required_gain_is_6000
f = -ln(eps_d)/(pi T_clk)                                  eq. 13     settling    72.6 MHz,
                                                                                  test_closed_loop_bandwidth_is_72_6_mhz
G = (G_ideal - eps_c)(1 - (eps_s + eps_d))                 eq. 14     gain_error  test_stage_gain_eq14
eps_c = 3 sqrt(2) sigma_cu                                 eq. 15     gain_error  7.28e-4 for 750 um2,
                                                                                  test_capacitor_mismatch_eq15_for_750_um2
=========================================================  =========  ==========  =============================================

Each noise term is returned on its own, so that later checks compare the sampled and OTA
parts separately. Eq. 8 is coded as printed. It divides by the whole output noise, where the
report's text calls NC2 a share of the OTA noise.

Two terms are added to the report, and each is stated as an addition in its module. The
sampled noise includes the summing-node parasitic Cp, because the frozen charge has variance
kT (Cs + Cf + Cp) on each side. Referred to the input it is 2kT (Cs + Cf + Cp)/(Cs + Cf)^2,
which equals eq. 5's sampled term over the stage gain squared when Cp is zero. The capacitor
mismatch of eq. 15 takes sigma_cu from the kit's mismatch coefficient for cap_mim_m3_1,
sw_mm_cmim = 4.7e-3 over the square root of the capacitor's area in um2, rather than the
report's 1 %, and test_mim_coefficient_matches_kit reads that coefficient from the kit. A
1.5 pF capacitor of 750 um2 has sigma_cu = 0.017 %, so eps_c = 0.073 %. The Cp term is tested
against a hand value in test_sampled_input_noise_with_parasitic (3.037e-9 V^2 at 300 K with
Cs = Cf = 1.5 pF and Cp = 0.3 pF) and against eq. 5 at Cp = 0 in
test_sampled_input_noise_without_parasitic_is_eq5_over_gain_squared.

2.3 The report's Table 1 is 2 pi low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The report's eq. 11 gives the required transconductance as GBW C_Ltot/beta, without 2 pi, and
its Table 1 follows it. The table below repeats stage 1 of Table 1 with the report's own
inputs, eps_d = 0.05 % at 30 MS/s, beta = 1/3, Cf,0 = 2735 pF and Cf,1 = 1368 pF, so that
C_Ltot = 2 Cf,1 + (1 - beta) Cf,0 = 4559 pF.

=======================================  ============  ====================
Quantity                                 Value         Source
=======================================  ============  ====================
Closed-loop bandwidth f, eq. 13          72.58 MHz     eq. 13
Table 1's Gm, GBW C_Ltot/beta            992.8 mS      eq. 11 as printed
Table 1's Gm as printed                  992.6 mS      the report
OTA unity-gain frequency f_u = f/beta    217.7 MHz     the convention above
Gm = 2 pi f_u C_Ltot                     6.238 S       the convention above
=======================================  ============  ====================

Table 1's 992.6 mS is reproduced only without 2 pi, and the transconductance that the
convention gives is 2 pi times larger. The report's Table 1 is therefore 2 pi low in Gm and
in the OTA current that eq. 10 draws from it, which matches the report's own remark in
section 5.2 that its total current looks suspiciously low. The test test_table1_gm_lacks_2_pi
computes every value of this table.


3. The OTA's trade
------------------

3.1 Two forms of the OTA
~~~~~~~~~~~~~~~~~~~~~~~~

``make size`` sizes two forms of the two-stage folded-cascode Miller OTA from the
specification's limits and the choices of specs/stage.toml, and doc/sizing.rst gives every
budget, device and predicted figure of both. The class-A form has an NMOS common-source
second stage with a PMOS current-source load, and its load must carry 1.3 times the first
stage's slew rate on the load and Cc (design review B7). In the class-AB form each load's gate
is coupled to its side's first-stage output and refreshed to vbab in p1, so the push-pull load
carries the rising output, the second stage needs only the gm of its second pole, and the
first stage may fold half the pair's current (design review B11). The tool counts every
device's drain noise from the tables' gamma at its bias, sizes Cc so that the first stage takes
what the second leaves of the OTA noise budget at ff_85, and sizes the pair for the loop
crossover at ss_85.

The table below gives the two forms at the 95 uVrms aim and within the 0.85 mA budget, as the
tool sized them.

=====================  ================  ==============================  ============================
Form                   Current at 95 uV  OTA noise within 0.85 mA        Least gain at +-0.4 V (dB)
=====================  ================  ==============================  ============================
Class-A second stage   1.80 mA           103.5 uVrms, at 1.39 mA         75.0
Class-AB second stage  0.90 mA           96.8 uVrms, at 0.849 mA         77.6
=====================  ================  ==============================  ============================

The class-AB form ranks first and is the design in specs/ota.toml. The tool's OTA noise is
its own count at ff_85, and the simulated part is lower (section 3.3). Both forms now have their
top sources at L = 0.5 um, for the CMFB's pole at cmc (section 3.7), and count 0.2 pF of the
CMFB's capacitors on each output. The class-A form of
specs/ota_class_a.toml is drawn and passes DRC, LVS and extraction, but no bench runs it now.
An earlier sizing of it at the same 103.9 uVrms, with its driver at 12 S/A, ran through the
flow in the previous build (``signoff run signoff/mdac_pvt.toml`` at commit 2ae0c42): after
extraction its OTA part was 91.5, 97.2 and 107.5 uVrms and its step error 2.39, 2.60 and
2.29 mV at tt_27, ss_85 and ff_85, at 1.28 to 1.32 mA.

3.2 Noise against current
~~~~~~~~~~~~~~~~~~~~~~~~~

The figure below draws each form's current against the OTA noise part at the noise corner, each
point a whole sizing at that noise budget, from ``python -m sursig.views.trade``. The class-A
current falls roughly as the inverse square of the noise, since Cc falls with the noise power
and the pair's gm and the second stage's slewing current both scale with Cc. The class-AB
current is about half of it at every budget, because its second stage no longer carries the
slewing current.

.. figure:: plots/trade.png
   :width: 80%

   OTA and bias current against the OTA noise part at ff_85 for both forms, made by
   ``python -m sursig.views.trade``.

The plot was made before the top sources moved to L = 0.5 um and the outputs' load grew by the
CMFB's capacitors, which moved the class-AB point within the budget from 97.2 uVrms at 0.838 mA
to 96.8 uVrms at 0.849 mA by the tool's count. It has not been made again.

3.3 The chosen design in simulation
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below sets ota_loop on the schematic (``signoff sim signoff/mdac.toml ota_loop
--schematic``, and the same on signoff/mdac_pvt.toml at ss_m40) beside the extracted run of
``signoff run signoff/mdac.toml``, with wire resistance. ota_loop runs a period that ends at the
opposite full-scale residue, a full p1 with the reset and the refresh, and two measured 0.8 V
steps of opposite sign, with the OTA's CMFB (section 3.7). The step error is the larger of the
two.

======  ================  =================  ===============  ================  =============  =================
Corner  Noise, schematic  Noise, extracted   Step, schematic  Step, extracted   PM, extracted  Supply, extracted
======  ================  =================  ===============  ================  =============  =================
tt_27   80.0 uVrms        84.2 uVrms         0.69 mV          1.53 mV           70 deg         0.828 mA
ss_85   84.9 uVrms        88.7 uVrms         1.00 mV          0.14 mV           68 deg         0.834 mA
ff_85   90.9 uVrms        94.5 uVrms         0.25 mV          0.19 mV           67 deg         0.865 mA
======  ================  =================  ===============  ================  =============  =================

At ss_m40 on the schematic the OTA part is 85.4 uVrms and the step error 0.49 mV, and
doc/corners.rst gives that corner extracted. The supply is that of the OTA, its bias and the
CMFB with the 10 uA reference.

The OTA part meets the 95 uVrms aim at the CI corners after extraction, with 0.5 uVrms to spare
at ff_85, where the sampled part is 53.5 uVrms. The phase margin is at least 67 degrees and the
current at most 0.865 mA. The step error misses its 1.0 mV aim at tt_27 after extraction, and
sections 3.4 and 3.7 give why. The least gain at +-0.4 V is 74.0 dB at ff_85 after extraction,
under the 76 dB stretch row and over the 66 dB ota_dc_gain row. doc/corners.rst gives every
corner of signoff/mdac_pvt.toml.

``make check-prediction`` holds the tool's figures to ngspice at tt_27 on the schematic: 87.36
against 87.26 dB of gain, f_u 153.1 against 132.1 MHz (+15.9 %, band 20 %), loop crossover 64.58
against 58.15 MHz (+11.1 %, band 12 %), OTA noise 79.94 against 79.98 uVrms, sampled noise
48.1 against 44.55 uVrms and current 0.834 against 0.818 mA. The crossover's error is the
fold node's pole, which the tool does not count, and it is near its band.

3.4 Attempts on the step error
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The step error is the aim that the class-AB OTA misses after extraction. Each attempt below
was run in ota_loop with the previous full-scale residue, on the schematic unless it says
extracted.

1. The class-AB form as first sized, with the class-A nulling device (gate at vdd, R gm2 = 2 at
   tt_27) and 2 um reset and refresh gates, gave 1.16, 5.12, 1.27 and 14.4 mV at tt_27, ss_85,
   ff_85 and ss_m40. The reset left -91 to -325 mV on the outputs at the sampling instant
   (design review C1), and at ss_m40 the nulling device's zero fell under the crossover
   (B10, B12). Extracted at ss_85 the step error was 5.3 mV with 85 degrees of margin.
2. With reset gates of 40 um the outputs were restored within 0.5 mV at every corner. With
   refresh gates of 40 um as well, the refresh gates' charge kicked the coupled gates by 74 mV
   at ff_85 and the step error was 2.7, 0.80, 2.9 and 0.15 mV (B14).
3. With refresh gates of 8 and 16 um and the nulling devices biased by a twin (B12), the step
   error is 1.01, 0.80, 0.90 and 0.06 mV on the schematic and 0.64, 2.09 and 0.18 mV extracted
   at tt_27, ss_85 and ff_85. This is the committed design.

The remaining error followed the bench's common-mode loop, not the differential one. The first
stage folds half the pair's current, so during the step one side slews at the pair's current and
the other at the top sources', and the output common mode moves 38 to 50 mV. The bench's loop
corrected it through cmc, the top sources' gate, which also carries the slower side's current,
and that correction appeared as a differential error of 1 to 3 mV that the differential loop was
still removing at the read. With the bench loop's gain at 1, 2 and 4 the same design gave step
errors from 0.18 to 7.6 mV at the CI corners. A fold share of 0.75 would halve the common-mode
slew but costs 0.98 mA by the tool, over the budget. Section 3.7 designs the CMFB with this OTA
and records its attempts, and the best figure after extraction is 1.53 mV at tt_27
(``sursig:sizing:ota_loop_step``).

3.5 Where the noise comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives each device group's share of the OTA cell's output noise power at tt_27.
The ngspice column is the integrated noise of each device in the schematic ota_loop run, read
by ``python -m sursig.views.noise_shares``. The tool's column counts the first stage's devices
by gamma gm over the pair's gm and the second stage by the terms of the report's eq. 7, whose
added 1 is given under other.

===========  =======  ======
Group        ngspice  Tool
===========  =======  ======
pair         14.4 %   17.0 %
sinks        37.6 %   48.0 %
top sources  7.7 %    6.9 %
cascodes     2.4 %    none
drivers      19.2 %   13.0 %
loads        6.0 %    4.0 %
nulling      12.7 %   none
refresh      0.0 %    none
other        0.0 %    11.1 %
===========  =======  ======

The NMOS sinks still give the largest share. The nulling devices, biased near their threshold
by the twin, give 12.7 %, which the tool counts only through its eq. 7 term.

3.6 Spread over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

A 40-sample mismatch run of ota_loop at tt_27 on the schematic (``signoff sim
signoff/mdac.toml ota_loop --corner tt_27 --schematic --samples 40``) gave the spread below.

============  ===================  ==========
Figure        Range                Sigma
============  ===================  ==========
Supply        0.715 to 0.913 mA    36.3 uA
OTA noise     77.9 to 89.0 uVrms   2.55 uVrms
Crossover     53.2 to 67.3 MHz     2.92 MHz
Phase margin  57 to 84 deg         6.5 deg
Step error    0.06 to 2.77 mV      0.48 mV
============  ===================  ==========

The supply's spread comes from the bias cell's single-finger reference diode (design review
B15), and the step error's and phase margin's from the twin and replica that bias the nulling
devices (B16). Both are open.

3.7 The common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~

The OTA's cmc sets its top sources, and a higher cmc lowers their current, the drivers turn off
and the outputs rise, so the CMFB must invert between its sense node and cmc (design review V2
and M10). The cmfb cell senses the outputs on two MiM capacitors, keeps the sense node at the
output common mode with two refresh capacitors that sit at vcm in p1 and across the sense
capacitors in p2, and divides the loop's gain with a MiM from the sense node to vss. An nfet pair
on vbn compares the sense node with vcm, and its sense side drains into a cascoded pfet diode
whose gate is cmc, so a higher output common mode lowers cmc and raises the top sources' current.
cm_loop breaks the loop at cmc by Tian's method, and ota_loop runs the cell with two steps of
opposite sign.

Each attempt below was run on the schematic with ``signoff sim ... --schematic`` at the corners
named. The phase margin is cm_loop's, the step error ota_loop's, and the offset is the output
common mode less 0.75 V at the operating point.

1. The first form had the top sources at L = 1 um, a pair of 2/1 um in strong inversion on four
   sink fingers and a plain diode of two top-source fingers, without a divider. At tt_27 the
   loop crossed at 19.7 MHz with 38 degrees of margin and the step error was 2.91 mV. The
   top sources' gates put about 1 pF on cmc, and the diode's pole sat near 10 MHz (B18).
2. With the top sources at L = 0.5 um, which the sizing tool gives the same gm and noise at a
   quarter of the gate capacitance and 0.4 dB less gain, the same CMFB gave 49.6 degrees at
   25.2 MHz and 2.01 mV at tt_27, with the outputs 62 mV low because the diode no longer matched
   the top sources and the tail sat in triode.
3. A pair of 5/0.5 um with five fingers a side in moderate inversion, on four sink fingers, with
   no divider and with dividers of 15 and 21 um, gave margins of 41 to 49, 61 to 65 and 68 to 71
   degrees at tt_27, ss_85 and ff_85, and step errors of 0.10 to 0.95, 0.45 to 1.24 and 0.17 to
   1.09 mV. The tail carried twice the balance current, so the outputs sat 31 to 74 mV low (B19).
4. With cascoded diodes on two sink fingers and a divider of 15 um, the margin was 53 to 58
   degrees and the step error 0.66 to 1.60 mV. A pair of six fingers on the sense side and two
   on the reference side kept 57 to 64 degrees, but the output common mode sat 54 mV low at ff_85.
5. With the diode sized from the top sources' current at each mirror's VDS, a pair of 8/0.5 um
   with six fingers a side, sense and refresh capacitors of 7 and 5 um and a divider of 18 um,
   the margin was 65.3, 65.9, 60.9 and 67.7 degrees and the step error 1.24, 0.03, 0.61 and
   1.21 mV at tt_27, ss_85, ff_85 and ss_m40, with offsets of -0.2 to +15.6 mV at tt_27 and
   ss_m40 and -18.9 mV at ff_85.
6. Extra MiM on the sense node, for dividers of an equivalent 22, 27 and 31 um, took the step
   error at tt_27 to 1.03, 0.86 and 0.74 mV and at ff_85 to 0.42, 0.30 and 0.23 mV, with
   margins of 69 to 74 degrees at tt_27. A slower common-mode loop gives a smaller
   differential error, which shows the path of B20: the correction flows through the top
   sources, which also carry each side's unequal slewing current.
7. With refresh capacitors of 7 um, so that the sense node's charge converges within about
   eight periods, a divider of 26 um, and the tool counting 0.2 pF of sense and refresh
   capacitance on each output, the step error was 0.91, 0.84, 0.34 and 0.76 mV, but the supply
   of the OTA, bias and CMFB reached 0.873 mA at ff_85.
8. With a tail as wide as 1.5 sink fingers (14.1 uA) and a divider of 30 um, the margin was
   67.0, 67.3, 64.8 and 62.6 degrees and the step error 0.81, 0.92, 0.30 and 0.58 mV, with
   0.868 mA at ff_85. Extracted (``signoff run signoff/mdac.toml``) the margin was 62.2, 62.9
   and 59.6 degrees and the step error 1.63, 0.16 and 0.12 mV at tt_27, ss_85 and ff_85. At
   tt_27 the output common mode was still falling by about 1.7 mV/ns at the read, and the
   differential error followed its slope (B20).
9. Without the diode's cascode, whose pfet leaves saturation at ff_85 (W4), and with a divider of
   36 um, the margin rose to 69.5 to 71.4 degrees at tt_27, ss_85 and ff_85, but the offset
   grew to +48.9 mV at ss_m40, where the operating point latched on the bench's own positive
   loop until Cf's DC path was made to follow the outputs' difference only (B21, W2).
10. With the cascode, the divider of 36 um, and flip-around and DAC gates balanced to 131 and
    125 ohm at 0.35 and 1.15 V (one nfet and six pfet fingers), the step error was 0.28, 1.55,
    0.15 and 0.23 mV. With eight pfet fingers it was 0.22 and 1.69 mV at tt_27 and ss_85, and
    with two nfet and twelve pfet fingers 0.36, 1.48 and 0.11 mV at tt_27, ss_85 and ff_85. The
    wider gates' capacitance moves the differential overshoot after the slew, +6.2 mV at 72 ns at
    ss_85, to the read, so the gates keep two and four fingers, and their balance is left to
    the sampler's switches.
11. The committed design has the cascode, the divider of 36 um and the gates of two and four
    fingers.

The table gives the committed design on the schematic at four corners and after extraction at
the CI corners (``signoff run signoff/mdac.toml``). The supply is that of the OTA, its bias and
the CMFB with the 10 uA reference. doc/corners.rst gives every corner extracted.

======  ============  ============  ===========  ==========  ==========  ===========  ===========
Corner  Margin, sch.  Margin, ext.  Cross., ext  Step, sch.  Step, ext.  Offset, ext  Supply, ext
======  ============  ============  ===========  ==========  ==========  ===========  ===========
tt_27   70.1 deg      65.9 deg      6.2 MHz      0.69 mV     1.53 mV     +5.0 mV      0.828 mA
ss_85   70.2 deg      66.4 deg      5.0 MHz      1.00 mV     0.14 mV     +11.3 mV     0.834 mA
ff_85   68.4 deg      63.6 deg      5.8 MHz      0.25 mV     0.19 mV     -14.6 mV     0.865 mA
ss_m40  64.6 deg      -             -            0.49 mV     -           -            -
======  ============  ============  ===========  ==========  ==========  ===========  ===========

At ss_m40_rclow the schematic margin is 62.8 degrees. Over 30 mismatch samples of cm_loop at
ss_m40 on the schematic (``signoff sim ... cm_loop --corner ss_m40 --schematic --samples 30``)
the margin was 60.4 to 70.2 degrees, sigma 2.4 degrees, and the offset 0.4 to 52.5 mV, sigma
13.5 mV. One sample's offset fails cm_loop's 50 mV check (design review W2 and W3).

After extraction the step error misses its 1.0 mV aim at tt_27 among the CI corners. Over every
corner of signoff/mdac_pvt.toml it misses at each corner at 27 C and -40 C, with 1.49 to 1.69
mV, and at ff_85_rchigh, with 4.05 mV, and meets at the other 85 C corners with 0.11 to 0.19 mV
(doc/corners.rst). Why the hot corners settle better is not found. At tt_27 the p1 reset and
refresh leave 1.3 mV between the first-stage outputs and 3.1 mV between the coupled gates, where
the schematic leaves 0.005 mV, because the drawn OTA's channel puts first_n's trunk beside
outp's (19.1 fF, against 3.2 fF from first_p) and couples coupled_n more to vbab (design review
B23). That asymmetry is the OTA's layout's. Slowing the common-mode loop moved tt_27's schematic
error between 1.24 and 0.69 mV (attempts 5 to 8 and 11), but its extracted error only from 1.63
to 1.53 mV (attempts 8 and 11), so the common-mode loop alone does not set it. The best figure
after extraction is 1.53 mV (``sursig:sizing:ota_loop_step``).

Ideal equal switches of 200 ohm in place of the flip-around and DAC transmission gates took the
step error of attempt 4 from 1.60 to 0.98 mV at tt_27. The gates' resistance differs at the two
outputs' levels, and the common mode's motion through Cf and Cs drops unequal voltages on them,
which is the second path of B20 and belongs to the sampler's switches.

The operating point starts the sense node at the output common mode, where the refresh
capacitors hold it over the periods, so ota_loop's three periods stand for the periodic steady
state. ota_startup checks that from zero state on the schematic (``make startup``; on the
extracted netlists ngspice advanced about 3.6 ns in 4 minutes, so that run is open): after a 200
ns supply ramp with the clock running and the DAC's sign alternating, the read of the last of 20
periods differed from the read two periods before by 0.029 mV at ss_m40 and 0.026 mV at ff_85 on
the schematic. The start-up is slow: at tt_27 on the schematic the outputs sit at the supply for
the first seven periods after the ramp, because the sense node starts at 0 V and reads a low
common mode until the refresh capacitors bring it to the outputs, and the residue is valid from
the 13th period. Its last read, a +0.8 V step after a -0.8 V residue, was 0.79952 and 0.79964 V
at ss_m40 and ff_85.

3.8 Settling after extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The review of the drawn OTA (design review P1 to P5) traced the extracted step error to the sinks'
bias, vbn, which the fold nodes kick during the step, to a read that at 85 C fell on a zero
crossing of the loop's overshoot, and to the slowest slew at ff_85_rchigh. ota_loop now holds
its p2 phases to 100 ns after the sampling instant and prints step_peak_mv, the largest error
from the read to that instant, vbn_read_mv, vbn's offset at the read from its value at 100 ns,
and slew_time_ns. The project's own aim holds step_peak_mv at 1.0 mV.

The attempts below were run on copies of the extracted netlists, each edit made by hand in a copy
of ota_loop's run folder. Attempts 1 to 9 used the OTA of commit b0211d7 with each supply's
wiring merged into one node, which moved tt_27's step error from 1.53 to 1.41 mV and
ff_85_rchigh's from 4.05 to 3.04 mV. The figure is step_peak_mv unless a step error is named.

1. A bias branch of the sinks' own, with a second 10 uA diode for the CMFB's tail and the
   nulling bias, gave 1.61 mV at tt_27 against 1.40 mV. The CMFB's tail on the same vbn partly
   offsets the common-mode motion, so vbn stays one node.
2. A capacitor from vbn to vss of 1, 2 and 4 pF gave 0.64, 0.57 and 0.59 mV at tt_27, and vbn's
   offset at the read fell from -1.75 to -0.78 mV at 2 pF. A cap_mim_m3_1 of 31.6 um square gave
   the same as an ideal 2 pF. At tt_85 it gave 1.99 mV against 0.90 mV, because the loop's own
   overshoot after the slew, 3.6 mV, was no longer cancelled by vbn's recovery.
3. The reference diode at twice and four times its current gave 0.96 and 0.58 mV at tt_27, for
   10 and 30 uA more supply, which takes tt_85 over the 0.87 mA aim.
4. An ideal unity buffer on vbn gave 1.04 mV at tt_27.
5. A diode-connected nfet from each fold node to vss as a clamp kept the operating point but
   drove the output common mode 71 mV off in the step and left 22 mV of overshoot.
6. Removing the fold-to-vbn coupling capacitors of the extraction gave 0.87 mV at tt_27 and
   0.63 mV at tt_85.
7. Flip-around and DAC gates balanced to 82 and 85 ohm at 0.35 and 1.15 V (nfet 8 um x 2, pfet
   22 um x 4) gave 0.85 mV at tt_27 and 0.55 mV at tt_85, and with 2 pF on vbn 0.62 and 2.38 mV.
8. Shorting the wire resistance of miller_p/n, first_p/n and null_gate gave 0.87 mV at
   ff_85_rchigh against 2.97 mV, but 1.52 and 1.18 mV at tt_27 and tt_85.
9. Nulling devices 30 % narrower with 2 pF and the short gave 0.85, 0.57 and 0.38 mV at tt_27,
   tt_85 and ff_85, but 4.45 mV at ff_85_rchigh, where the slew ended near 24 ns. 20 % more
   reference current or a 20 % smaller Miller capacitor gave 1.6 to 20 mV there.

The sizing tool then slewed and settled at ff_85_rchigh with the MiM high (doc/sizing.rst
section 2), which gave a Miller capacitor of 1.92 pF against 2.32 pF and an OTA noise part of
103.9 uVrms at ff_85 by the tool's count against 96.8 uVrms. The OTA noise aim pays, because
95 uVrms would cost 0.97 mA. On the schematic the resized OTA gave 0.75, 0.90 and 1.86 mV at
tt_27, ss_85 and ff_85_rchigh, against 0.69, 0.95 and 1.17 mV before. The drawn OTA now has a
2 pF MiM from vbn to vss under the sinks, met1 along the drain and source strips of every device
on miller_p/n and first_p/n, and the sinks' gate strap 0.6 um further from their drain strap,
which took the fold-to-vbn coupling from 12.0 to 8.6 fF. Most of what remains is the sinks'
gate poly beside their drain strips. Attempts 10, 12, 13 and 14 ran on that drawn OTA.

10. With the nulling device as sized (null_ratio 3.0), the step peak was 0.21, 0.91 and 5.18 mV
    at tt_27, tt_85 and ff_85_rchigh, where vbn's offset at the read was 0.55, 0.44 and 0.43 mV
    against 1.42, 1.47 and 1.90 mV without the decap. At ff_85_rchigh the output overshot its
    settled value by about 5 mV.
11. On copies of the resized OTA's extraction before the decap and straps were drawn, with an
    ideal 2 pF on vbn, the wire resistance of the five nets shorted and the nulling devices
    from 0.5 to 1.2 times as wide, ff_85_rchigh held 1.0 mV only from 0.575 to 0.64 times, with
    0.38 mV at 0.6 times, and tt_m40 set the lower edge with 0.97 mV at 0.575 times. The OTA
    noise part rose from 85.9 to 93.4 uVrms at tt_27 at 0.625 times.
12. With the nulling devices drawn for null_ratio 3.6, 4.0, 4.6, 5.0 and 5.6, ff_85_rchigh gave
    2.15, 0.93, 1.52, 1.56 and 3.59 mV on the drawn straps, which leave 65 ohm on miller_p/n,
    116 and 398 ohm on first_p/n and 343 ohm on null_gate between the farthest drain and source
    terminals.
13. The nulling ratio of 4.3 on the drawn OTA gave 0.95 mV at ss_85 and 0.58 mV at
    ff_85_rchigh, and 4.2 gave 0.99, 0.76, 0.56, 0.31, 0.41 and 0.34 mV at ss_85, tt_85, ff_85,
    tt_m40, ss_m40 and ss_27 with 0.56 mV at ff_85_rchigh, and 0.34 mV at tt_27 at 4.0, each
    from one extracted ota_loop run. The OTA noise part rose by about 2 to 3 uVrms at tt_27,
    tt_85 and ff_85, to 97.9 uVrms at tt_85 and 102.5 uVrms at ff_85, and was 105.0 uVrms at
    ss_m40. At 4.3 check-prediction fails its
    loop crossover band, 78.5 MHz predicted against 67.4 MHz at tt_27, because the tool's
    nulling resistance reads about 50 % high (1180 against 784 ohm in ngspice). The
    single-finger replica and twin, 1.48 and 2.5 um wide, sit 11 and 8 mV above the tables'
    VGS, which come from 5 um devices, and the nulling devices sit near threshold.
14. A replica and a twin at least 5 um wide remove that error. At the driver's density the
    replica's branch then carries 16.9 uA instead of 5 uA, its pfet diode and mirror run at
    gm/ID 14 instead of 20 to stay within 11 fingers, and check-prediction's crossover fell
    within 2 % of ngspice at null_ratio 2.75 and 3.0. On the drawn OTA the step peak at
    ff_85_rchigh was 1.98, 0.84, 0.72, 1.24 and 2.27 mV at null_ratio 2.5, 2.75, 3.0, 3.3 and
    3.6, and at ss_85 1.71, 1.55, 1.56, 1.21 and 0.97 mV, each side over the aim where the other
    meets it, and the supply reached 0.872 mA at ff_85_rchigh. With the replica at the driver's
    density the nulling zero moves from 148 MHz at ff_85_rchigh to 190 MHz at ss_85 by the
    tool's count, more than the narrow replica let it. This form was not kept either.

The committed design therefore keeps the narrow replica and twin and the nulling ratio of 3.0,
where check-prediction holds, and the step's aim is missed at ff_85_rchigh. The nulling ratio
of 4.3, which met the aim at every corner tried, waits for a prediction of the narrow devices'
VGS, from gm/ID tables with a width axis, so that the tool can tune the nulling device with the
drawn resistance counted and check-prediction can hold the loop's margin.

The table gives the committed design after extraction at every corner (``signoff run
signoff/mdac_pvt.toml`` at commit 9967deb, doc/corners.rst) beside the step error of commit
b0211d7 before this work. vbn stays within 0.41 to 0.64 mV of its settled value at the read,
against 1.4 to 1.9 mV before the decap.

============  ==============  ===============  ==============  ===========  ===========
Corner        b0211d7 (mV)    Step error (mV)  Step peak (mV)  Noise (uV)   Supply (mA)
============  ==============  ===============  ==============  ===========  ===========
tt_27         1.53            0.21             0.21            88.0         0.797
tt_m40        1.49            0.18             0.30            81.3         0.770
tt_85         0.11            0.93             0.90            96.0         0.818
ss_85         0.14            1.88             1.85            92.5         0.803
ff_85         0.19            0.33             1.07            100.5        0.834
ff_85_rchigh  4.05            5.23             5.18            89.7         0.834
============  ==============  ===============  ==============  ===========  ===========

The other five corners gave step peaks of 0.21 to 0.67 mV. At ss_85 and ff_85_rchigh the output
overshoots its settled value after the slew, by about 1.5 and 5 mV at the read, which the
nulling ratio of 4.3 removed (attempt 13).

The common-mode loop's margin at ss_m40_rclow on the resized OTA was 55.3 degrees with the
divider of 36 um, and 58.4, 59.9 and 59.7 degrees with dividers of 44, 52 and 60 um, with the
loop's crossover falling from 7.6 to 3.3 MHz (``signoff sim signoff/mdac_pvt.toml cm_loop
--corner ss_m40_rclow``, before the vbn decap). The margin stops rising near 60 degrees, so the
divider stays at 36 um and the item stays open. The output common mode sat 22.2 mV above vcm
there in each run (design review W3).
