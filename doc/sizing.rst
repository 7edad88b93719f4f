========================
Sizer, models and ratios
========================

1 Design
========

The sizer reads the specification and the kit, extracts device parameters
from single-device ngspice runs, evaluates the models of the comparator and
simulates the netlist at the points it chooses. ``sizer/wavefront-sizer
ratios`` prints every predicted figure beside the simulated one, with their
ratio. The models follow *An 8-Bit 600-MSps Flash ADC Using Interpolating and
Background Self-Calibrating Techniques* (section 3.2) and Pelgrom's law with
the kit's mismatch data. Each model has one fitted factor, and the ratio
table prints every prediction with the factor at 1, so it shows how far the
equation alone gets. Choosing the sizes from the models, with the factors
set by a first simulation, is not written yet.

The commands are listed in the following table. Each runs from the
repository root with PDK_ROOT set.

============================  =====================================================
command                       what it does
============================  =====================================================
``wavefront-sizer mismatch``  prints the kit's mismatch coefficients with file and line
``wavefront-sizer devices``   prints the device parameters of every role at nine points
``wavefront-sizer ratios``    simulates the current sizes.tcl and prints the ratio table
============================  =====================================================

The noise testbench and its source sizes are described in README.md
section 5.3.

``ratios`` takes ``--sizes`` (comparator/sizes.tcl), ``--limits``
(signoff/comparator.limits.toml), ``--samples`` (40 offset samples a point)
and ``--folder`` (build/sizer/ratios).

2 Inputs
========

2.1 Specification
-----------------

The limits are read by sizer/limits.tcl, which accepts comments, key and
value pairs, strings, numbers, booleans, one-line arrays, inline tables and
arrays of tables, and refuses anything else with the file and line. The
supply and the common mode come from the corners, vdiff from the delay row,
fclk from the energy row and rsource from the kickback row. The nine points
are every corner at every temperature of the delay row. The output load of
10 fF is the testbenches' own.

The sizing targets lie inside the limits by the margins that extraction and
a 40-sample estimate need. They are listed in the following table.

============  =======  ======
row           target   limit
============  =======  ======
offset_sigma  4.0 mV   5.0 mV
noise         0.7 mV   1.0 mV
delay         400 ps   500 ps
energy        160 fJ   200 fJ
kickback      12 mV    15 mV
============  =======  ======

2.2 Mismatch coefficients
-------------------------

The coefficients are read from sg13g2_moslv_mismatch.lib in the kit's ngspice
model folder, never typed in. The kit applies the threshold and current-factor
coefficients per instance, divided by the square root of the gate area, and
the width and length spreads as absolute sigmas per instance. The values of
the installed kit are listed in the following table (``wavefront-sizer
mismatch``).

======  ===========  =========  ==========
type    threshold    current    W and L
======  ===========  =========  ==========
nmos    3.9 mV um    0.5 % um   4 nm, 2 nm
pmos    2.2 mV um    0.33 % um  4 nm, 2 nm
======  ===========  =========  ==========

3 Device parameters
===================

Each role of the comparator is one unit device at its own bias, with its own
sources, in one deck a point. The biases are listed in the following table.

=========  ======  ==============================  ===========================
role       device  drain, gate, source, bulk (V)   where the models use it
=========  ======  ==============================  ===========================
input      M1      0.75, vcm, 0, 0                 integration
clocked    M5      1.0, vdd, 0.75, 0               XP and clock charge
precharge  M7      1.0, vdd, vdd, vdd              XP, off while CLK is high
tail       M17     0.6, 0.8, vdd, vdd              turn-on of the second stage
latchp     M9      0.6, 0.6, vdd, vdd              metastable latch
latchn     M11     0.6, 0.6, 0, 0                  metastable latch
reset      M13     0.6, 0.8, 0, 0                  output at the trip point
=========  ======  ==============================  ===========================

Each run prints the model's operating point (ids, vth, vgt, gm, gds, cgg,
cjd, cjs, the drain overlap and fringe, and the oxide capacitance). The
sizer derives g_m/I_D, the current factor 2 I_D / V_gt^2 (left out below
50 mV of V_gt), the intrinsic gate, overlap and junction capacitance per um
of width, and the oxide capacitance per um2. The intrinsic gate figure holds
no overlap, so a gate adds both overlaps to it. The nine runs take about
1.3 CPU seconds and run on every core at once, one thread each. The table is
cached in build/sizer/devices under a key of the kit path, the sizer's
sources, the unit sizes and the conditions, so a change of any of them
rebuilds it.

A second method holds the run at one point. For the input unit at tt and
27 degC, g_m and g_ds from finite differences of the drain current agree
with the run (232.2 uS and 6.93 uS), and the gate capacitance from the AC
gate current at 100 MHz is 23.21 fF against 23.35 fF from the run
(tests/devices.test).

4 Models
========

4.1 Offset
----------

Each matched pair contributes, per side of n units of W by L, ::

    sigma = |weight| sqrt(2 / n) sqrt( (A_VT / sqrt(W L))^2
            + ((A_beta / sqrt(W L))^2 + (dW / W)^2 + (dL / L)^2) / (g_m/I_D)^2 )

and the pairs add in quadrature. The weight of M1 is 1. The weights of M5,
M13, M17, M9 and M11 are simulated at each point as the input shift that
cancels a 10 mV step on the device's gate. The step is a source in series
with the gate of every unit of one device, in a copy of the netlist, and the
shift is read by the offset testbench against a run without the step. The
precharge devices M7 and M8 are off while CLK is high and get no term.

4.2 Delay
---------

The delay is the reference paper's equation 15, first-stage integration and
then latch regeneration::

    t = 2 dV_X C_X / (beta (V_cm - V_th)^2)
        + tau / (A_inv - 1) ln( V_DD / 2 / (g_m2 r_out (g_m/I_D) dV_X v_in) )

dV_X is the fall of XP that turns M17 on (the magnitude of V_th of the tail role), C_X the
capacitance of XP, beta the current factor of one input side, g_m2 the
transconductance of M17 and M13 together from XP to the output, and r_out
the output resistance of M9, M11 and M13 at the metastable point. tau is
r_out times the output capacitance with the 10 fF load, and A_inv is the
latch inverter's g_m r_out. The first-stage gain (g_m/I_D) dV_X is the
reference paper's equation 13 and picks the point of lowest gain.

4.3 Kickback
------------

The kickback is the reference paper's equation 17, V = V_amp - R_out i. The
kick charge q is simulated (benches/comparator/kickcharge.sp) as the extreme
of the charge that an ideal source delivers to INP after each clock edge,
and its time t_q as q over the peak current. The input capacitance C_in
takes part of the charge while R_out C_in is not short::

    V = R_out (q / t_q) (1 - exp(-t_q / (R_out C_in)))

The worse edge is reported.

4.4 Energy
----------

The energy is the charge drawn in one decision times VDD. XP and XN fall to
VSS in every evaluation (2 C_X VDD), one output rises to VDD (C_out VDD), TP
and TN are restored from the magnitude of V_th of M9 (2 C_T (VDD - V_th)), and the clock
charges the gates of M5 to M8 (C_ox W L (VDD - V_th) plus both overlaps,
times VDD).

4.5 Noise
---------

The noise estimate adds the first stage and the reset noise of XP and XN::

    sigma^2 = 2 k T gamma V_ov / (C_X dV) + (2 k T / C_X) / A_1^2

V_ov is the input pair's overdrive at vcm, dV the fall of XP that turns M17
on, and A_1 the first-stage gain of equation 13. gamma is the kit's channel
noise of the input unit at its integration bias, sid / (4 k T g_m), which is
0.82 at tt and 27 degC and 0.84 at ff and 85 degC. The estimate holds no
latch noise.

5 Ratio table
=============

The table below was printed by ``sizer/wavefront-sizer ratios`` (40 samples
a point) on commit 1834f4e, on the schematic netlist of the first cut. The
sizer chose ss and 85 degC as slowest, ff and -40 degC as fastest, ff and
85 degC as the point of lowest first-stage gain (1.07, against 1.62 at tt
and 27 degC), and ff and 85 degC as the noisiest of the hottest points.

============  ===========  =========  =========  =====  =========  ========
figure        point        predicted  simulated  ratio  to target  to limit
============  ===========  =========  =========  =====  =========  ========
delay         ss, 85 C     156.6 ps   401.2 ps   0.39   -1.2       +98.8
delay         ff, -40 C    80.0 ps    238.0 ps   0.34   +162.1     +262.1
energy        ff, -40 C    114.8 fJ   153.8 fJ   0.75   +6.2       +46.2
energy        ss, 85 C     108.0 fJ   145.0 fJ   0.75   +15.0      +55.0
kickback      tt, 27 C     158.0 mV   132.6 mV   1.19   -120.6     -117.6
noise         ff, 85 C     1.16 mV    1.34 mV    0.87   -0.64      -0.34
offset_sigma  ff, 85 C     5.15 mV    5.61 mV    0.92   -1.61      -0.61
offset_sigma  tt, 27 C     4.05 mV    4.45 mV    0.91   -0.45      +0.55
============  ===========  =========  =========  =====  =========  ========

The run exits with 1, because the noise and the offset sigma at ff and
85 degC are past their limits on the schematic netlist. Section 6.3 shows
why the extracted netlist meets both. Kickback is a stretch row and does not
set the exit status. The sizer exits non-zero only for a run or prediction
that is missing or a binding row past its limit. A missed target is printed
with its margin. The noise estimate at ff and 85 degC is 0.92 mV from the
first stage and 0.70 mV from the reset noise over a gain of 1.07.

The offset terms at ff and 85 degC are listed in the following table, in mV.

======  ======  =========  =======  =====
device  weight  threshold  current  total
======  ======  =========  =======  =====
M1      1.000   2.419      1.122    2.666
M5      -0.117  0.896      0.124    0.905
M13     0.205   2.065      1.144    2.361
M17     0.645   2.005      0.499    2.066
M9      0.322   1.831      0.819    2.006
M11     0.205   2.065      0.693    2.178
======  ======  =========  =======  =====

At tt and 27 degC the weight of M13 is 0.029 against 0.205 at ff and
85 degC, so the second stage sets most of the offset at the point of lowest
gain. The weights are read from offsets bisected to 0.1 mV, so each weight
is known to about 0.01.

6 Terms the models lack
=======================

6.1 Delay
---------

The delay ratio is 0.34 to 0.39. The phase run of the same ``ratios`` command
(benches/comparator/phases.sp, +10 mV after two warm-up cycles) splits the
simulated delay at the crossing of XP through VDD minus the magnitude of V_th of M17 and at the
rise of the outputs' mean to V_th of M11, as listed in the following table.

=====================  ============  ============  =============  =============
term                   model ss 85   sim ss 85     model ff -40   sim ff -40
=====================  ============  ============  =============  =============
integration            81.2 ps       36.7 ps       37.3 ps        24.9 ps
output common rise     none          236.0 ps      none           117.8 ps
regeneration           75.4 ps       128.4 ps      42.7 ps        95.2 ps
latch imbalance        156.6 mV      38.9 mV       153.2 mV       25.6 mV
=====================  ============  ============  =============  =============

Equation 15 lacks the rise of both outputs from VSS to the threshold of the
latch's nmos pair, during which M17 and M9 charge the outputs against M13
and the latch has no gain. It is the largest single part of the delay (236
of 401 ps at ss and 85 degC). The regeneration then starts from 39 mV, a
quarter of the static gain g_m2 r_out that the model assumes, because the
second stage never settles before the latch takes over. The integration is
shorter than the model's, because XP shares its charge with DP as M5 turns
on. XP stands at 984 mV when CLK reaches VDD and passes the 806 mV trip
point 12 ps later, faster than I_D / C_X would take it.

6.2 Energy
----------

The energy ratio is 0.75. The same phase run splits the supply charge into
the evaluation and reset phases. The reset phase (45.8 fJ simulated against
44.9 fJ for 2 C_X VDD^2 at ss and 85 degC) is modelled well. The evaluation
phase draws 71.4 fJ against 40.3 fJ for the output and the tails. The
model lacks the rise of the losing output, which peaks at 459 mV before the
latch pulls it back, worth about 12 fJ (C_out times that peak times VDD).
The rest of the gap, about 19 fJ, is not split by this run. The clock draws
27.9 fJ against 22.8 fJ.

6.3 Kickback, noise and offset
------------------------------

The three ratios lie within 0.8 to 1.25.

Note that the offset sigma and the noise on the schematic netlist are higher
than on the extracted netlist. At ff and 85 degC the schematic gives an
offset sigma of 5.61 mV over seeds 1 to 40 and 5.75 mV over seeds 1 to 120,
while ``signoff run`` gave 4.45 mV on the extracted netlist, and the same
offset testbench on build/extracted/comparator.spice gave 4.42 mV over seeds
1 to 119. The noise at the same point is 1.34 mV on the schematic and
0.83 mV on the extracted netlist (README.md section 5.3). The extracted
netlist holds about 9.5 fF of wiring at the XP nodes, which the schematic
lacks. In a trial outside the committed runs (the schematic with capacitors
added inside the cell, seeds 1 to 40 at ff and 85 degC), 5 fF on XP and on
XN lowered the offset sigma from 5.61 to 4.57 mV, and 5 fF on each output
raised it to 6.00 mV. Both rows at the point of lowest gain therefore depend
on how long XP takes to reach the trip point against the latch's speed, and
the sizer's C_X must count the wiring once the sizing is written. Seed 39 of
the extracted netlist stopped with a singular-matrix warning at an isolated
VDD label node of a dummy, and the sizer's error screen counts that warning
as a failed run.

7 Cost of a ratios run
======================

One ``ratios`` run with 40 samples a point makes 101 testbench runs: one
noise run, two delay, two energy, two phase, one kickback and one
kick-charge run, six offset runs for the gate-step weights at each of the
two offset points, and 40 offset samples at each. The noise run needs four
static runs first, and the device table adds nine runs when it is not
cached. On commit 1834f4e, with an empty build/sizer, on six cores
(``taskset -c 2-7``) while a CI run used the other two, the run took
184.7 CPU seconds in its testbenches, 0.8 in its static runs and 1.6 in its
device runs, 63.8 s of wall time. The CPU time of each kind of run, summed
from the ``times`` line that each run's output keeps, is listed in the
following table.

==================  ====  ============
run                 runs  CPU seconds
==================  ====  ============
offset samples      80    62.1
noise               1     62.8
energy              2     30.7
gate-step weights   12    8.7
delay               2     8.3
phase               2     6.3
kickback            1     3.7
kick charge         1     2.2
noise static        4     0.8
==================  ====  ============

The noise run and the two energy runs set the wall time. The same run without
the noise row, on commit 2283c26 on an idle machine with eight cores, took
88.8 CPU seconds (44.3 in the offset samples and 22.6 in the energy runs) and
12.2 s of wall time, so the figures above run about 40 % high from the shared
machine.
