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
``wavefront-sizer wiring``    writes the wiring table from an extracted netlist
``wavefront-sizer ratios``    simulates the current sizes.tcl and prints the ratio table
============================  =====================================================

The noise testbench and its source sizes are described in README.md
section 5.3.

``ratios`` takes ``--sizes`` (comparator/sizes.tcl), ``--wiring``
(comparator/wiring.tcl, or ``none``), ``--limits``
(signoff/comparator.limits.toml), ``--samples`` (40 offset samples a point),
``--fit`` (a fit.tcl of another run, section 4.1) and ``--folder``
(build/sizer/ratios).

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

2.3 Wiring
----------

The schematic has no wiring, and the first cut's layout adds about 9.5 fF on
each of XP and XN, 3.5 fF on each output and 1.5 fF on TP and TN. The wiring
table comparator/wiring.tcl holds the capacitance of XP, XN, DP, DN, TP, TN,
OUTP and OUTN to every other net, summed over the capacitors of the
extracted netlist (``signoff extract``), with the pieces of each net joined.
DP and DN carry no label in the layout, so they are found as the nets that a
device gated by INP (INN) shares with a device gated by CLK. The table also
records the sizes that it was extracted from, and ``ratios`` prints whether
they are the sizes it runs.

The models add each node's total to the node capacitance. The sizer's own
testbench decks add every entry as a capacitor between hierarchical nodes of
the comparator instance (xdut.xp) or the nets on its ports, each pair once,
with DP and DN split evenly over their units (xdut.dpa, xdut.dpb).
comparator.spice never holds them, so LVS still sees the devices alone.

The schematic copy that takes the wiring sets pre_layout=0 on every device,
as the extracted netlist does. With the kit's default of 1 the models add a
gate fringe and a longer overlap, which the extracted wiring already holds.
The delay testbench at ss and 85 degC (the slowest point) on each netlist
is listed in the following table. The figures come from runs on the code of
commit b7bc474 outside the committed tests. tests/wiring.test
(wiring-delay-extracted) holds the wired schematic with pre_layout=0 within
3 % of the extracted netlist.

=====================================================  =========
netlist                                                delay
=====================================================  =========
schematic                                              401.2 ps
schematic with the wiring                              540.0 ps
schematic with the wiring and pre_layout=0             473.5 ps
the same, with the drawn junction areas of M1 and M5   479.8 ps
extracted netlist                                      472.5 ps
=====================================================  =========

The drawn junction areas move the delay by about 1 %, so the copy keeps the
schematic's. A node has moved when its total changes by more than the
larger of 20 % and 0.5 fF of its figure in the table. DP and DN carry about
0.05 fF, so a relative bound alone would fire on any change there.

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

The second stage responds while the first stage goes on integrating, so a
weight depends on the integration time T = C_X dV / I_1. Each weight is
therefore simulated at two integration times, the design's own T0 and
T1 = 1.5 T0, made by a capacitor of half the predicted C_X from XP and from
XN to ground in the testbench deck. It is taken as linear in ln T through
the two::

    w(T) = w(T0) + (w(T1) - w(T0)) ln(T / T0) / ln(T1 / T0)

The weights run at the offset points and at every point of the hottest
temperature, where the noise estimate needs them. ``ratios`` writes the fits
to fit.tcl in its folder, and ``ratios --fit FILE`` predicts the offset with
the weights of FILE at the design's own T instead of its own, so the fit of
one design predicts the offset of another.

4.2 Delay
---------

The delay model has three terms: the first-stage integration of the reference
paper's equation 15, the rise of both outputs to the threshold of the latch's
nmos pair, and the regeneration from the split that the rise leaves::

    t = 2 dV_X C_X / (beta (V_cm - V_th)^2) + t_rise
        + tau / (A_inv - 1) ln( 2 (V_DD / 2 - V_th11) / v_split )

dV_X is the fall of XP that turns M17 on (the magnitude of V_th of the tail
role), C_X the capacitance of XP, beta the current factor of one input side.
The first term is the integration time T = C_X dV_X / I_1. tau is r_out
times the output capacitance with the 10 fF load, r_out the output
resistance of M9, M11 and M13 at the metastable point, and A_inv the latch
inverter's g_m r_out. The rising output reads the decision at half the
supply while the outputs' mean stays near V_th of M11, so the split grows to
twice their difference.

The rise t_rise and the split v_split come from a step-by-step integration
of both sides in 0.5 ps steps, bounded at 20,000 steps. From the trip, XP
falls on at I_1 / C_X and stops at VSS. XN stays above it by the difference
that the integration left, (g_m/I_D) dV_X v_in (equation 13). The difference
is held rather than grown, because TP's faster rise pulls XP back through
the gate-drain capacitance of M17 once M17 conducts. The phase run at ss and
85 degC shows it growing from 16 to 22 mV over the whole rise, where I_1 / C_X
alone would take it to about 50 mV. M17 charges TP from the magnitude of
V_th of M9, where reset leaves it. M9, cross-coupled to the other output,
passes the charge to the output against M13 (in triode while XP is high) and
M11. The device currents are read from a drain-current grid of each unit
(gate and drain from 0 to VDD in 50 mV steps) that the device runs write at
every point. The rise ends when the outputs' mean reaches V_th of M11.

Because XP's ramp stops at VSS, the rise splits into a ramp part, up to the
time XP reaches VSS, which scales with T, and a full-drive part after it,
set by M17 and M18 against the output load. The report prints both. A
closed form taken where XP passes the threshold of M17 divides by a current
well under 1 uA and gives nanoseconds, so the model integrates instead.

Equation 15 alone (the first term and tau / (A_inv - 1) ln(V_DD / 2 /
(g_m2 r_out (g_m/I_D) dV_X v_in)), with g_m2 the transconductance of M17 and
M13) stays in the ratio table as delay_eq15.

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
VSS in every evaluation (2 C_X VDD), one output rises to VDD (C_out VDD), the
losing output rises to its peak V_lose before the latch pulls it back
(C_out V_lose), TP and TN are restored from the magnitude of V_th of M9
(2 C_T (VDD - V_th)), and the clock charges the gates of M5 to M8 (C_ox W L
(VDD - V_th) plus both overlaps) and the wiring on CLK (its capacitance to
every node of the wiring table times VDD). V_lose is the peak of the losing
output in the rise integration of section 4.2, run on to the decision.

4.5 Noise
---------

The noise estimate has three terms::

    sigma^2 = 2 k T gamma V_ov / (C_X dV) A_1 w_X + (2 k T / C_X) w_X^2
              + S_out / (2 t_rise g_mX^2) w_X^2

V_ov is the input pair's overdrive at vcm, dV the fall of XP that turns M17
on. gamma is the kit's channel noise of the input unit at its integration
bias, sid / (4 k T g_m), which is 0.82 at tt and 27 degC and 0.84 at ff and
85 degC. w_X is the input shift per volt of a differential step held on XP
and XN, the sum of the gate-step weights of M17 and M13 (section 4.1), since
XP drives both gates. It is smaller than the inverse of the first-stage gain
A_1 of equation 13, because the first stage goes on integrating while the
second stage responds. The signal is therefore integrated for T / (A_1 w_X)
rather than T, and the input noise is averaged over the same time, which
gives the factor A_1 w_X of the first term. The reset step that M7 and M8
leave on XP and XN reaches the decision through w_X. S_out is the differential current density of the outputs where
regeneration starts, from a static .noise case with CLK high, the outputs at
V_th of M11 and XP where the rise integration places it then. g_mX is the
mean of XP's transconductance to the outputs at the trip and at that moment,
from the same case with XP at the trip voltage, and t_rise the rise of
section 4.2. The two latch cases run at each point of the hottest
temperature. Where no weights were simulated, the estimate keeps the first
two terms with the reset step over the first-stage gain of equation 13, and
that estimate picks the noisiest of the hottest points.

5 Ratio table
=============

The table below was printed by ``sizer/wavefront-sizer ratios`` (40 samples
a point) on commit e519ea4, on the schematic netlist of the first cut with
the committed wiring table (comparator/wiring.tcl, extracted from these
sizes). Every prediction is the model with its factor at 1. The sizer chose
ss and 85 degC as slowest, ff and -40 degC as fastest, ff and 85 degC as the
point of lowest first-stage gain (1.07, against 1.62 at tt and 27 degC), and
ff and 85 degC as the noisiest of the hottest points. The margins are the
target and the limit less the simulated figure.

============  ===========  =========  =========  =====  =========  ========  ====================
figure        point        predicted  simulated  ratio  to target  to limit  mark
============  ===========  =========  =========  =====  =========  ========  ====================
delay         ss, 85 C     517.6 ps   473.5 ps   1.09   -73.5      +26.5     past target
delay         ff, -40 C    285.3 ps   264.6 ps   1.08   +135.4     +235.4
delay_eq15    ss, 85 C     218.4 ps   473.5 ps   0.46   -73.5      +26.5     past target
delay_eq15    ff, -40 C    107.8 ps   264.6 ps   0.41   +135.4     +235.4
energy        ff, -40 C    168.9 fJ   176.9 fJ   0.96   -16.9      +23.2     past target
energy        ss, 85 C     161.2 fJ   170.8 fJ   0.94   -10.8      +29.2     past target
kickback      tt, 27 C     150.2 mV   130.9 mV   1.15   -118.9     -115.9    stretch, past limit
noise         ff, 85 C     0.94 mV    0.98 mV    0.96   -0.28      +0.02     past target
offset_sigma  ff, 85 C     4.34 mV    4.13 mV    1.05   -0.13      +0.87     past target
offset_sigma  tt, 27 C     3.46 mV    3.42 mV    1.01   +0.58      +1.58
============  ===========  =========  =========  =====  =========  ========  ====================

The run exits with 0. The three-term delay, the energy and the noise
estimate lie within 0.8 to 1.25 of the simulation at every point of the
table. Equation 15 alone gives 0.41 to 0.46 of the delay. The noise figure
is one probit fit (seed 1). Over seeds 1 to 4 the same point reads 0.976,
0.996, 0.912 and 0.901 mV (``sizer/wavefront-sizer noise --corner ff --temp
85 --wiring comparator/wiring.tcl --seed N`` on commit a0ba5e2), a mean of
0.946 mV and a ratio of 0.99.

The noise terms at the three hottest points are listed in the following
table, in mV. w_X is the weight of a step held on XP.

=========  =====  ===========  =====  =====  =====
point      w_X    first stage  reset  latch  total
=========  =====  ===========  =====  =====  =====
ff, 85 C   0.667  0.626        0.403  0.569  0.937
tt, 85 C   0.570  0.588        0.351  0.392  0.789
ss, 85 C   0.461  0.537        0.289  0.287  0.674
=========  =====  ===========  =====  =====  =====

At ff and 85 degC the model gives the first stage 45 % of the variance, the
reset 18 % and the latch 37 %, where the noise testbench with the source
groups switched off in turn gave 30, 12 and 59 % on the extracted netlist
(README.md section 5.3). The total is right, and the split is not.

The offset terms at ff and 85 degC are listed in the following table, in mV.

======  ======  =========  =======  =====
device  weight  threshold  current  total
======  ======  =========  =======  =====
M1      1.000   2.419      1.122    2.666
M5      -0.100  0.766      0.106    0.773
M13     0.169   1.698      0.941    1.941
M17     0.498   1.550      0.386    1.598
M9      0.232   1.318      0.590    1.444
M11     0.155   1.563      0.524    1.648
======  ======  =========  =======  =====

At tt and 27 degC the weight of M13 is 0.039 against 0.169 at ff and
85 degC, so the second stage sets most of the offset at the point of lowest
gain. The weights are read from offsets found to 0.1 mV, so each weight
is known to about 0.01. The weights at the two integration times are listed
in the following table. Every weight falls as T grows except that of M13.

=========  ========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
point      T0, T1    M5              M13             M17             M9              M11
---------  --------  --------------  --------------  --------------  --------------  --------------
\          ps        T0      T1      T0      T1      T0      T1      T0      T1      T0      T1
=========  ========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
ff, 85 C   72, 107   -0.100  -0.078  0.169   0.174   0.498   0.413   0.232   0.158   0.155   0.111
tt, 27 C   90, 134   -0.100  -0.074  0.039   0.061   0.435   0.391   0.220   0.159   0.092   0.077
tt, 85 C   97, 145   -0.084  -0.072  0.100   0.113   0.470   0.405   0.219   0.153   0.123   0.090
ss, 85 C   130, 196  -0.088  -0.074  0.039   0.053   0.422   0.377   0.207   0.148   0.085   0.068
=========  ========  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

6 Phase split
=============

6.1 Delay
---------

The phase run of the same ``ratios`` command (benches/comparator/phases.sp,
+10 mV after two warm-up cycles) splits the simulated delay at the crossing
of XP through VDD minus the magnitude of V_th of M17 and at the rise of the
outputs' mean to V_th of M11. The terms of the three-term model and of
equation 15 are listed against it in the following table.

======================  ============  ============  =============  =============
term                    model ss 85   sim ss 85     model ff -40   sim ff -40
======================  ============  ============  =============  =============
integration             130.3 ps      91.1 ps       58.1 ps        42.8 ps
output common rise      272.0 ps      268.9 ps      139.0 ps       136.7 ps
regeneration            115.2 ps      113.5 ps      88.2 ps        84.7 ps
regeneration, eq. 15    88.1 ps       113.5 ps      49.7 ps        84.7 ps
latch imbalance         68.6 mV       55.9 mV       42.8 mV        38.4 mV
imbalance, eq. 15       156.6 mV      55.9 mV       153.2 mV       38.4 mV
======================  ============  ============  =============  =============

The rise is the largest single part of the delay and the model follows it
within 2 %. At ss and 85 degC XP reaches VSS 267 ps after the trip, so the
ramp part takes 267 ps and the full-drive part 5 ps. The latch then starts
from 38 to 56 mV, a quarter to a third of what the static gain g_m2 r_out of
equation 15 gives, because the second stage never settles before the latch
takes over. The model's split lies 11 to 23 % high. The integration term is 36 to 43 % long. XP shares its charge with DP
as M5 turns on, and the clock couples into it through the wiring, so it
stands at 1132 mV when CLK reaches VDD and falls faster than I_1 / C_X from
there. The charge-sharing estimate of XP at the clock edge (910 mV) misses
the coupling.

6.2 Energy
----------

The same phase run splits the supply charge into the evaluation and reset
phases, as listed in the following table.

============  ============  ============  =============  =============
phase         model ss 85   sim ss 85     model ff -40   sim ff -40
============  ============  ============  =============  =============
reset         72.2 fJ       69.0 fJ       76.1 fJ        69.5 fJ
evaluation    60.3 fJ       69.0 fJ       62.0 fJ        72.7 fJ
clock         28.7 fJ       32.9 fJ       30.8 fJ        34.6 fJ
losing peak   412 mV        441 mV        430 mV         455 mV
============  ============  ============  =============  =============

The losing output's rise adds 12.2 fJ at ss and 85 degC, and the wiring on
CLK 5.9 fJ. The evaluation still lacks about 9 fJ, of which the losing
output's peak accounts for about 1 fJ (the rise integration places it 29 mV
low). A scratch run of the same deck with the device currents saved shows
two more draws that the model lacks, the crowbar current of M11 and M13
while the outputs rise, and TP falling below the magnitude of V_th of M9
during the integration (to 0.34 V at ss and 85 degC). The phase run does not
split them.

6.3 Kickback, noise and offset
------------------------------

The kickback, noise and offset ratios lie within 0.8 to 1.25.

Without the wiring the schematic read an offset sigma of 5.61 mV and a
noise of 1.34 mV at ff and 85 degC (commit 1834f4e), against 4.45 and
0.83 mV on the extracted netlist. With the wiring and pre_layout=0 the
offset sigma is 4.13 mV, 0.93 of the extracted figure.

On commit a862439, before the noise testbench's window was shortened, the
noise read 1.16 mV, 1.40 times the extracted 0.83 mV. The cause was the
spread of the measurement, not the netlist. The noise of the same point
over seeds 1 to 4 (``sizer/wavefront-sizer noise --corner ff --temp 85
--seed N`` on commit a862439) is listed in the following table. The level
step follows each netlist's predicted sigma, 0.99 mV on the wired schematic
and 1.19 mV on the extracted netlist, whose prediction counts no wiring.

=======  =====================  ===================
seed     schematic with wiring  extracted netlist
=======  =====================  ===================
1        1.163 mV               0.833 mV
2        0.941 mV               0.784 mV
3        0.850 mV               0.942 mV
4        1.002 mV               0.858 mV
mean     0.989 mV               0.854 mV
=======  =====================  ===================

The means differ by 16 %. The wired schematic spreads by 0.13 mV from seed
to seed, against a standard error of 0.08 to 0.09 mV that the fit gives for
each run, so a single seed reads the noise less exactly than its error
suggests. With seed 1 and one level step of 0.7 mV for both netlists
(``--params "level_step 0.0007"``), the wired schematic gives 0.830 mV and
the extracted netlist 0.828 mV. Note that the extracted netlist at
ff and 85 degC ranges from 0.78 to 0.94 mV over the four seeds, so the
noise row meets its 1.0 mV limit there by less than the single sign-off
figure suggests. Seed 39 of the extracted netlist stopped with a
singular-matrix warning at an isolated VDD label node of a dummy, and the
sizer's error screen counts that warning as a failed run.

7 Cost of a ratios run
======================

One ``ratios`` run with 40 samples a point makes 143 testbench runs: one
noise run, two delay, two energy, two phase, one kickback and one
kick-charge run, 48 gate-step runs (a run without a step and one for each
of the five devices, at two integration times, at each of the four weight
points), two latch noise cases at each of the three hottest points, and 40
offset samples at each of the two offset points. The noise run needs four
static runs first, and the device table adds nine runs when it is not
cached. The run prints the count and the CPU seconds on its last line. On
commit e519ea4 on eight cores, while a CI run shared them, the run of
section 5 took 165.8 CPU seconds in its testbenches, 1.3 in its static runs
and 3.8 in its device runs, 44.0 s of wall time. The CPU time of each kind
of run, summed from the ``times`` line that each run's output keeps, is
listed in the following table.

==================  ====  ============
run                 runs  CPU seconds
==================  ====  ============
offset samples      80    53.1
noise               1     38.5
gate-step weights   48    34.3
energy              2     17.3
phase               2     9.6
delay               2     5.4
kick charge         1     3.4
kickback            1     2.5
latch noise cases   6     1.7
noise static        4     1.3
==================  ====  ============

The second integration time and the weights at the hottest points add 36
runs to the 101 of commit f028cd0, about 26 CPU seconds at this run's rate,
and the latch cases six runs and 2 CPU seconds. The rise integration adds
about 0.1 s of Tcl a point. The same run on commit 8e6304c, before the
delay, energy and kickback testbenches stepped at 3 ps, took 215.8 CPU
seconds, 52.0 of them in the energy runs.

8 Variants of the first cut
===========================

Three variants of the first cut show which sizes move the figures. Their
sizes and their extracted wiring tables are in tests/cases/variants. Each
table was written by ``sizer/wavefront-sizer wiring`` from the extraction of
the variant's own layout (``make netlist extracted wiring`` in a copy with
the variant as comparator/sizes.tcl).

=======  ====================================================================
variant  change from the first cut
=======  ====================================================================
A        M9 to M18 at twice their units
B        M1, M2, M5 and M6 at twice their units
C        M1 and M2 at 1.2 um by 2.2 um, M5 and M6 at 1.2 um wide
=======  ====================================================================

The first cut was run with ``sizer/wavefront-sizer ratios --samples 200``,
and its fit (tests/cases/variants/first_cut_fit.tcl, written by that run)
predicted the offset of each variant at the variant's own integration time.
Each variant was run with ``sizer/wavefront-sizer ratios --samples 200
--sizes tests/cases/variants/X.tcl --wiring tests/cases/variants/X_wiring.tcl
--fit tests/cases/variants/first_cut_fit.tcl``, all on the code of commit
e4c22fd. The noise was measured again over seeds 1 to 4 at ff and 85 degC
with ``sizer/wavefront-sizer noise`` on each wired netlist (commit a0ba5e2,
the same noise code), because one probit fit spreads by about 10 %. Each
change is the figure of the variant over that of the first cut, less one,
the predicted change from the models with factors at 1 and the simulated
change from the runs. The changes are listed in the following table.

=====================  ===========  ===========  ===========  ===========  ===========  ===========
figure                 A predicted  A simulated  B predicted  B simulated  C predicted  C simulated
=====================  ===========  ===========  ===========  ===========  ===========  ===========
delay, ss 85 C         +11.2 %      +7.8 %       -15.4 %      -14.9 %      +69.5 %      +54.1 %
delay, ff -40 C        +7.3 %       +3.8 %       -12.9 %      -10.8 %      +58.3 %      +42.2 %
energy, ff -40 C       +47.6 %      +44.3 %      +25.0 %      +26.0 %      -7.6 %       -7.6 %
energy, ss 85 C        +46.3 %      +41.5 %      +25.3 %      +26.4 %      -7.6 %       -14.1 %
offset, ff 85 C        -22.4 %      -20.8 %      +3.0 %       +49.7 %      -15.7 %      -3.0 %
offset, tt 27 C        -14.5 %      -17.2 %      -6.6 %       +31.3 %      -9.5 %       -7.5 %
noise, ff 85 C         -35.1 %      -42.4 %      +13.8 %      +53.2 %      -28.7 %      -33.0 %
=====================  ===========  ===========  ===========  ===========  ===========  ===========

The figures behind the changes are listed in the following table. Offsets
are over 200 samples, noise is the mean of four seeds, and the predicted
noise is that of each ``ratios`` run.

=====================  ====================  ====================  ====================  ====================
figure                 first cut             A                     B                     C
=====================  ====================  ====================  ====================  ====================
delay, ss 85 C         517.6 / 473.5 ps      575.4 / 510.3 ps      437.9 / 403.1 ps      877.5 / 729.5 ps
delay, ff -40 C        285.3 / 264.6 ps      306.2 / 274.7 ps      248.7 / 236.0 ps      451.6 / 376.4 ps
energy, ff -40 C       168.9 / 176.9 fJ      249.3 / 255.2 fJ      211.2 / 222.9 fJ      156.1 / 163.4 fJ
energy, ss 85 C        161.2 / 170.8 fJ      235.8 / 241.7 fJ      201.9 / 215.8 fJ      148.9 / 146.7 fJ
offset, ff 85 C        4.34 / 4.33 mV        3.37 / 3.43 mV        4.47 / 6.48 mV        3.66 / 4.20 mV
offset, tt 27 C        3.46 / 3.61 mV        2.96 / 2.99 mV        3.23 / 4.74 mV        3.13 / 3.34 mV
noise, ff 85 C         0.937 / 0.946 mV      0.608 / 0.545 mV      1.074 / 1.449 mV      0.666 / 0.634 mV
integration time T     71.6 ps               112.8 ps              44.5 ps               186.5 ps
=====================  ====================  ====================  ====================  ====================

Each pair is predicted / simulated, and T is the predicted C_X dV / I_1 at
ff and 85 degC. A straight line through the four delays at ss and 85 degC
against T over the first cut's T (1, 1.54, 0.63 and 2.57 there) gives
293 ps plus 165 ps times T / T0 for the simulation and 280 ps plus 224 ps
times T / T0 for the model. The part that does not scale with T is right
within 5 %, and the part that does is 36 % high, as equation 15's
integration term is (section 6.1). The models predict the direction and the size within a
factor of 2 of every delay and energy change above 10 %, and of every change
of variant A. They miss four changes, which are listed in the following
table.

=======  ==================  =========  =========
variant  figure              predicted  simulated
=======  ==================  =========  =========
B        offset, ff 85 C     +3.0 %     +49.7 %
B        offset, tt 27 C     -6.6 %     +31.3 %
C        offset, ff 85 C     -15.7 %    -3.0 %
B        noise, ff 85 C      +13.8 %    +53.2 %
=======  ==================  =========  =========

The offset of B at tt and 27 degC is predicted in the wrong direction.

Every miss comes from the second-stage weights. Three ways of predicting
them were tried on variant B at ff and 85 degC, whose offset is simulated
at 6.48 mV.

#. The first cut's fit, linear in ln T from T0 and 1.5 T0 made by added
   capacitance: 4.47 mV. The fit gives M17 0.598 at B's T of 44.5 ps,
   where B's own runs give 0.802.
#. A fit in 1/T through T0 and the time of a copy with the input pair at
   half its width (134 ps, scratch runs of the gate-step testbench on the
   code of commit a0ba5e2): about 4.9 mV. Scaling the pair gives other
   weights than added capacitance at the same T (M17 0.300 at 134 ps
   against 0.364 at 143 ps), so the weights do not follow T alone.
#. B's own simulated weights at its own T: 5.30 mV, still 18 % low,
   against 3.42 and 4.46 mV for variants A and C (3.43 and 4.20 mV
   simulated).

The third shows that even exact weights leave B 18 % low. B doubles DP's
capacitance, so XP shares more of its charge with DP as the clock rises and
starts its integration closer to the trip (1015 against 1132 mV at ss and
85 degC in the phase run), which cuts the first-stage gain at the trip from
1.47 to 1.1. Neither T nor equation 13 sees that. Variant C raises the weight of M13 from 0.169 to 0.271,
where the fit, and the half-width copy at the same L, give 0.18 to 0.21. The
misses stood in signoff/pending under sizer:ratios until the sizer set its
own factors, all within 0.8 to 1.25 (section 9.6), which lets that row go.
They stay named here.

9 Sizing procedure
==================

``sizer/wavefront-sizer size`` (``make size``) runs the procedure of the
architecture's section 3.3, revision 4, in sizer/procedure.tcl and
sizer/search.tcl. It works on the free sizes of the design (the input
pair's width, length and unit count, the unit count of M17, M18, M9 and
M10, the unit counts of M11, M12 and of M13, M14, and the width of M7 and
M8), every other size being the unit size of its role, so that every
device's parameters come from its role's unit run. The input pair takes its
figures from device runs at each of its four lengths (1.30, 1.60, 2.00 and
2.50 um), scaled to its width. Its current, transconductance, output
conductance and drain noise density scale with the width, so gamma stays
that of the unit run. These runs are cached like the others.

Each model of section 4 is used as the ratio table uses it, times its
factor: the three-term delay at the slowest point, the energy at the point
of highest predicted energy (ff and 85 degC), the offset with the
second-stage weights of the calibration at the design's own T at the point
of lowest first-stage gain, and the three-term noise at the noisiest of
the hottest points, whose latch density is scaled with the latch units and
whose XP-to-output transconductance is scaled with the units of M17 and
M13. The rise is integrated in 1 ps steps.

The bounds are the fallbacks of the four binding rows, listed in the
following table with their limits and the budget's targets. Kickback and
area are stretch rows and never bounds.

============  ======  ========  ==========================================
row           limit   bound     margin kept inside the limit
============  ======  ========  ==========================================
offset sigma  5.0 mV  4.43 mV   one standard error of a 40-sample sigma
noise         1.0 mV  0.92 mV   8 %, the spread of 448 decisions
delay         500 ps  475 ps    5 %, wiring shift and model error
energy        200 fJ  190 fJ    5 %, wiring shift and model error
============  ======  ========  ==========================================

9.1 Range
---------

The range holds every input length and every second stage (one to six
units of M17 to M10, of M13 and M14, and of M11 and M12), 864 groups in
all. Within a group the input pair enters through its integration time T
at the reference point (ss and 85 degC), on a ladder of 10 ps times
1.05 to a whole power, between the narrowest pair (1.20 um, two units a
side) and the widest (4.00 um, four units a side), both ends included. T
falls as a over W plus c, because C_X and the current factor both grow
linearly with the total width W a side, so two widths fix a and c, and the
width of a rung follows on the 0.01 um grid, with four units a side past
8 um. M7 and M8 take five triode time constants on C_X within half the
reset half-period at the slowest point, and M5 and M6 have ten times the
W/L of M1 and M2 at every length of the range. The range holds 29,586
designs. Along a group the four binding figures of neighbouring rungs
differ by less than 5 % wherever both lie within the delay limit
(tests/sizing.test, sizing-ladder, on the 24 groups of its reduced range).
Over the whole range the largest such change is 4.6 %, in the energy at
the widest pairs, where T changes least with the width
(tests/search_groups.tcl, outside CI, with the calibration and wiring table
of tests/cases/sizing). Past the delay limit, where no design is chosen
unless the delay is given up past it too, neighbouring rungs differ by up
to 35 % (the delay of one unit of M17 against six of M11), and the weights
there are read far beyond the T of their fit.

9.2 Choice
----------

A design is feasible where each binding figure at its own point lies
within its bound. Among the feasible designs the search takes the one whose
least margin, each margin a share of its row's limit, is greatest, then the
least energy, then the least gate area, then the lowest sizes in the order
w1, l1, n1, m, n13, n11, l13, w7. Where no design is feasible but some
design holds every limit, no row is given up. Among the designs within
every limit, the one least far past its bounds (the greatest least margin,
now below zero) is taken, so the margins that the bounds keep are shared
out and no row is pushed past its limit to hold the others at their
bounds. Only where no design holds every limit are rows given up: each
single row, then each pair, then each triple, then all four, in the row
order offset sigma, noise, delay, energy. The first set size for which
some design holds every other bound is taken, and among those designs the
one whose largest overshoot of a given-up row past its bound, as a share
of its limit, is least. The print names each row given up with its figure
and the least figure that holds every other bound.

9.3 Pruning
-----------

Every design's offset is exact and cheap, because it needs no rise. For
the delay, energy and noise a lower bound is read without the rise: the
integration time alone for the delay, the energy at a losing-output peak
of zero, and the first-stage and reset terms of the noise without the
latch term. Each term left out is zero or more, and tests/sizing.test holds
every lower bound below its figure over a reduced range
(sizing-lower-bounds). The designs are taken in the order of the best score
that their lower bounds allow, and the search stops where that allowance
falls below the best found. A design's figures are read in the order
offset, delay, noise, energy, so a design past its delay bound costs one
integration. Along a group the delay rises with T
(sizing-delay-rises-with-T on the reduced range), so its verdict against a
bound comes from a bisection along the group. After each search the
delays read along every group are checked to rise with T, and the search
stops with an error where one does not. A search without lower bounds and
without the bisection gives the same answer (sizing-unpruned).

9.4 Front
---------

The same lower bounds and figures give the front, the least energy at the
delay bound for six offset sigmas from the least reachable there to the
limit, with the delay, noise and offset of each design. It is printed with
every search.

9.5 Calibration and make size
------------------------------

``sizer/wavefront-sizer calibrate`` (``make calibrate``, not run by CI)
writes comparator/calibration.tcl. Its first round searches with every
factor at 1 and the weights and latch figures of comparator/seed.tcl, which
``sizer/wavefront-sizer seed`` writes from a ratios run of the first cut
(comparator/first_cut.tcl) with its own wiring table. The chosen design is
simulated (the ratios run of section 5, 40 offset samples a point, and the
noise at the noisiest point over seeds 1 to 4, 1,792 decisions, whose mean
the noise row takes), each factor is set to the simulated figure over the
procedure's own model of that design, and the weights and latch figures of
that run replace the seed's. Two more rounds follow from the new
calibration. Of the three designs simulated, the one whose simulated least
margin to the limits is greatest is kept (the earlier on a tie), and the
calibration that chose it is written with that design, with the committed
wiring table of comparator/wiring.tcl throughout.

``sizer/wavefront-sizer size`` (``make size``, run by CI) searches once with
the committed calibration and wiring table. The result is drawn and
extracted in a copy of the project, and the search runs again with the
table extracted from its own result until the sizes come back unchanged,
at most three times. A design seen before, or sizes that still move, stop
the command with a non-zero status. The design is then simulated once, and
beside each committed factor the factor that this simulation gives is
printed, marked where it has moved by more than 10 %. Where the search
chooses another design than the one the calibration names, it says so.

9.6 Sizing runs
---------------

``make calibrate`` on the sizer of this revision, with the committed wiring
table, kept round 3. The rounds are listed in the following table, each
simulated on the schematic with that table. The least margin is that of the
four binding rows to their limits, as a share of each limit.

=====  ==================================================  ========  ========  =======  ========  ======
round  design (M1 and M2 a unit; M7 and M8 at 0.55 um       delay     energy    offset   noise     least
       but in round 1; the first cut's second stage)       ss 85 C   ff 85 C   ff 85 C  ff 85 C   margin
=====  ==================================================  ========  ========  =======  ========  ======
1      2.65 um by 1.30 um, M7 at 0.60 um                   429.1 ps  198.6 fJ  4.82 mV  1.125 mV  -12.5 %
2      2.16 um by 1.60 um                                  474.5 ps  190.5 fJ  4.29 mV  0.985 mV  1.5 %
3      2.04 um by 1.60 um                                  487.1 ps  188.5 fJ  4.16 mV  0.955 mV  2.6 %
=====  ==================================================  ========  ========  =======  ========  ======

The four seeds of round 1 read 0.947, 1.195, 1.043 and 1.316 mV, those of
round 2 1.073, 0.924, 1.061 and 0.883 mV, and those of round 3 0.960, 1.020,
1.115 and 0.727 mV, so one 448-decision estimate spreads by about 15 %
here, twice the 8 % that the noise bound keeps (design review DR42). The run
took 2 min 0 s of wall time and 8 min 16 s of CPU time on 8 cores. A first
run, with the wiring table of commit 1c9ab0f, kept 2.03 um by 1.60 um in its
round 3, and ``make size`` then moved to 2.04 um under the table extracted
from 2.03 um and came back to 2.04 um under its own. The committed
calibration is that of the second run, which names 2.04 um.

``make size`` with that calibration chose 2.04 um under the committed
table, whose extraction equals that table, so the committed sizes are M1
and M2 at 2.04 um by 1.60 um, two units a side, M5 and M6 at 2.04 um, M7
and M8 at 0.55 um and the first cut's second stage. No design holds all
four bounds in the models, and the search gave up the noise and the delay
with both held within their limits (0.965 mV and 485.5 ps in the models).
The run took 36 s of wall time and 1 min 42 s of CPU time on 8 cores. The
factors of its final simulation lay within 2 % of the committed ones, and
its final ratio table is listed below.

============  ===========  =========  =========  =====
figure        point        predicted  simulated  ratio
============  ===========  =========  =========  =====
delay         ss, 85 C     558.5 ps   487.1 ps   1.15
energy        ff, 85 C     173.9 fJ   188.5 fJ   0.92
noise         ff, 85 C     0.96 mV    0.96 mV    1.00
offset_sigma  ff, 85 C     4.35 mV    4.16 mV    1.05
offset_sigma  tt, 27 C     3.32 mV    3.29 mV    1.01
============  ===========  =========  =========  =====

The ratio table's predictions are the models at factor 1 on the design's
own device runs, in 0.5 ps steps, and its noise is seed 1 alone. The
committed factors, against the procedure's own models, are 0.868 (delay),
1.082 (energy), 0.971 (offset) and 0.993 (noise).

Six designs were signed off on their extracted netlists while the search
and its calibration were built, each with ``signoff run
signoff/comparator.toml`` in a copy of the project, and their worst figures
are listed in the following table. Every design has two input units a side
and the first cut's second stage. "Rows met" marks a run in which every row
of the specification was met but the faults were not judged: the fault
patch for 2.03 um was still that of 2.24 um, and 2.14 um ran with ``--only
spec``.

==========================  ===========================================  ========  ========  =======  ========  ========
M1, M2 and M7               chosen by                                    delay     energy    offset   noise     verdict
==========================  ===========================================  ========  ========  =======  ========  ========
2.24 by 1.30 um, 0.55 um    greedy steps of revision 3 (commit 5e47f60)  451.5 ps  195.1 fJ  4.52 mV  0.900 mV  pass
2.15 by 1.60 um, 0.55 um    two passes of ``make size``, factors from    476.2 ps  194.4 fJ  5.09 mV  1.014 mV  fail
                            one noise seed, and round 2 of the first run
1.82 by 1.60 um, 0.55 um    a third pass calibrated on 2.15 um, before   515.7 ps  188.1 fJ  3.93 mV  0.906 mV  fail
                            a row given up was held within its limit
2.03 by 1.60 um, 0.55 um    round 3 of the first run                     488.8 ps  192.1 fJ  4.29 mV  0.976 mV  rows met
2.14 by 1.60 um, 0.55 um    2.15 um less one grid step, a probe          477.2 ps  194.2 fJ  4.41 mV  0.932 mV  rows met
2.04 by 1.60 um, 0.55 um    ``make size`` of this revision (committed)   487.7 ps  192.3 fJ  4.45 mV  0.872 mV  pass
==========================  ===========================================  ========  ========  =======  ========  ========

The designs at 2.15 and 2.14 um differ by one grid step and read 5.09 and
4.41 mV offset sigma and 1.014 and 0.932 mV noise, so near the front the
40-sample and 448-decision figures at fixed seeds spread by more than the
bounds keep, and a sign-off pass or fail of one such design says little
about its neighbours. The committed design's least sign-off margin is 2.5 %
(the delay), as the first cut's successor had 2.5 % (the energy). The front
of the search shows why it does not grow. With the committed calibration,
at the delay bound the models put the least energy for an offset sigma of
4.36 mV at 190.5 fJ with a noise of 0.985 mV, and for 5.0 mV at 183.3 fJ
with 0.999 mV, so the noise lies past its bound of 0.92 mV all along the
front, no design in the range holds all four bounds, and the rows trade
against one another by a few percent (README section 5.4).

