Sizing study
============

1. Device characterisation
--------------------------

The sizing of the stage rests on gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt, one file for
each device and corner in data/gmid, written by ``sursig tables``. Each table is an ngspice
sweep of one device 5 um wide with a single finger, with the models of
combined/sky130.lib.spice at the tt, ss or ff corner. All tables are at 27 C. For the pfet every
voltage and every quantity is a magnitude, so VGS stands for VSG and VDS for VSD, and
VBS = -0.3 V puts the body 0.3 V above the source.

The grid of the tables is given below.

==========  ==========================================================
Axis        Values
==========  ==========================================================
L, nfet     0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um
L, pfet     0.35, 0.5, 0.75, 1, 1.5, 2, 3 and 4 um
VGS         0 V to 1.5 V in steps of 25 mV
VDS         0.05 V to 1.45 V in steps of 0.1 V
VBS         -0.6 V, -0.3 V and 0 V
==========  ==========================================================

Each table holds id, gm, gds and cgg per um of width, and vth and vdsat, at every point of the
grid. The cgg includes the overlap capacitances. The lookup, sursig.gmid.table, interpolates
linearly in all four axes and derives gm/ID, gm ro = gm/gds and fT = gm/(2 pi cgg) at each
lookup from the interpolated gm, id, gds and cgg. The inversion from gm/ID to VGS bisects 30
times over the part of the VGS axis where gm/ID falls, which begins at the greatest gm/ID. In
every table gm/ID falls at every step of VGS from 0 V to 1.5 V, at every L, VDS and VBS of the
grid, so that part is the whole axis. In weak inversion gm/ID is nearly flat, and for the nfet
at 0.5 um it moves only from 28.5 S/A to 28.3 S/A over the first 175 mV, so a VGS found there
depends on small differences.

At the grid's lengths a lookup agrees with a direct .op to the precision of the stored float32
values. Between them the linear interpolation is coarse. The test
tests/test_gmid_table.py::test_between_grid_lengths compares the tables at tt with a direct .op
at lengths halfway between grid values, with VDS = 0.45 V and VGS from 0.3 V to 1 V. The
nfet's gm/ID was within 2.9 % and its gm ro within 19.5 %. The pfet's gm/ID was within 1.0 %
and its gm ro within 11.8 % from 0.75 um up, but between 0.35 um and 0.75 um, where its
threshold moves fast with L, its gm/ID was off by up to 11.4 % and its gm ro by 18.1 %. Lengths
for sizing are therefore taken from the grid.

The table below compares one point of each table, at L = 0.5 um, VGS = 0.6 V, VDS = 0.45 V and
VBS = 0, with a direct .op of the same device in tests/test_gmid_table.py. The test allows 2 %,
and every point agreed within 0.001 %.

=============  ======  ===========
Device         Corner  gm/ID (S/A)
=============  ======  ===========
nfet_01v8_lvt  tt      15.71
nfet_01v8_lvt  ss      17.47
nfet_01v8_lvt  ff      14.00
pfet_01v8_lvt  tt      8.62
pfet_01v8_lvt  ss      11.94
pfet_01v8_lvt  ff      6.41
=============  ======  ===========

The gm ro on which the OTA's lengths rest is given below at tt, VDS = 0.45 V and VBS = 0, with
the VGS that sets each gm/ID and the fT there. ``python -m sursig.views.study_plots`` prints
these figures and those of the next table.

=============  ======  ===========  =======  =====  ========
Device         L (um)  gm/ID (S/A)  VGS (V)  gm ro  fT (GHz)
=============  ======  ===========  =======  =====  ========
nfet_01v8_lvt  0.15    10           0.770    13.2   38.9
nfet_01v8_lvt  0.15    15           0.691    15.2   23.1
nfet_01v8_lvt  0.5     10           0.692    50.6   4.70
nfet_01v8_lvt  0.5     15           0.608    68.0   2.64
nfet_01v8_lvt  1       10           0.657    63.9   1.24
nfet_01v8_lvt  1       15           0.572    77.1   0.69
pfet_01v8_lvt  0.35    10           0.458    11.0   2.15
pfet_01v8_lvt  0.35    15           0.310    11.6   0.77
pfet_01v8_lvt  0.5     10           0.554    18.6   1.09
pfet_01v8_lvt  0.5     15           0.412    18.7   0.42
pfet_01v8_lvt  1       10           0.609    43.0   0.28
pfet_01v8_lvt  1       15           0.479    47.0   0.12
=============  ======  ===========  =======  =====  ========

At their minimum lengths the nfet gives a gm ro of 13 to 15 and the pfet 11 to 12. The nfet
reaches 51 to 68 at 0.5 um, while the pfet gains little at 0.5 um and needs 1 um to reach 43 to
47. These figures are why the OTA's gain and cascode devices use an nfet L of 0.5 um or more and
a pfet L of about 1 um.

The weak-inversion limit of gm/ID, the greatest gm/ID on each table, is given below over the
whole table and over its part at VBS = 0. It is reached at VGS = 0, for the nfet at L = 4 um and
for the pfet at L = 1 um (1.5 um at ss). The 0.6 V of reverse body bias raises it. The inversion
cannot give more.

=============  ===========  =========  =========  =========
Device         Body bias    tt (S/A)   ss (S/A)   ff (S/A)
=============  ===========  =========  =========  =========
nfet_01v8_lvt  any on grid  34.4       34.4       34.4
nfet_01v8_lvt  VBS = 0      33.2       33.2       33.2
pfet_01v8_lvt  any on grid  29.5       29.5       29.4
pfet_01v8_lvt  VBS = 0      27.2       27.4       26.6
=============  ===========  =========  =========  =========

At VDS = 0.45 V and VBS = 0 at tt, the inversion reaches 28.5 S/A for the nfet
at 0.5 um and 27.2 S/A for the pfet at 1 um.

The figures below show gm/ID, gm ro and fT against VGS at VDS = 0.45 V and VBS = 0 for four
lengths, and gm ro and fT against gm/ID over the part where gm/ID falls, for each device and
corner. fT is drawn down to 1 MHz.

.. figure:: plots/gmid_nfet_01v8_lvt_tt.png
   :width: 100%

   nfet_01v8_lvt at tt, made by ``python -m sursig.views.study_plots``.

.. figure:: plots/gmid_nfet_01v8_lvt_ss.png
   :width: 100%

   nfet_01v8_lvt at ss, made by ``python -m sursig.views.study_plots``.

.. figure:: plots/gmid_nfet_01v8_lvt_ff.png
   :width: 100%

   nfet_01v8_lvt at ff, made by ``python -m sursig.views.study_plots``.

.. figure:: plots/gmid_pfet_01v8_lvt_tt.png
   :width: 100%

   pfet_01v8_lvt at tt, made by ``python -m sursig.views.study_plots``.

.. figure:: plots/gmid_pfet_01v8_lvt_ss.png
   :width: 100%

   pfet_01v8_lvt at ss, made by ``python -m sursig.views.study_plots``.

.. figure:: plots/gmid_pfet_01v8_lvt_ff.png
   :width: 100%

   pfet_01v8_lvt at ff, made by ``python -m sursig.views.study_plots``.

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
