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
