# wavefront-sizer

wavefront-sizer sizes a double-tail latched comparator for the IHP SG13G2
process (sg13_lv_nmos and sg13_lv_pmos at 1.2 V), writes its SPICE netlist and
draws its layout in Magic. The comparator is meant as the sense amplifier of a
small ROM read path that is powered only while it reads. The read path is not
built yet.

## 1 Design

The comparator follows the double-tail latch of *An 8-Bit 600-MSps Flash ADC
Using Interpolating and Background Self-Calibrating Techniques* (section 3.1),
with a single input pair. The clocked devices M5 and M6 sit at the drains of
the input pair to cut kickback (section 3.2.3), and the pmos pair M17 and M18,
driven by the first-stage outputs, replaces the inverted latch clock.

Device sizes are written once, in comparator/sizes.tcl, by `wavefront-sizer
size` (section 2). The netlist writer turns that file into
comparator/comparator.spice, and comparator/layout.tcl draws the layout from
the same file. The hand-sized first cut is kept as comparator/first_cut.tcl,
the seed design whose simulated weights start the sizer's first pass, and
the fixture of the tests that hold hand figures.

The layout draws each M1 unit and its M5 unit as a two-gate stack over an
uncontacted DP diffusion. The input units form a cross-coupled quad in two
rows (A B over B A), so XP and XN get equal drain diffusion, and the routing
of XP, XN, CLK and the inputs is mirrored about the centre line. Dummies end
every matched row, a p+ ring surrounds the nmos devices and an n+ ring in
NWell surrounds the pmos devices. A bisection on the extracted netlist
without mismatch, run outside the committed testbenches while the layout was
drawn, gave a systematic offset of -0.12 mV at tt and 27 degC, +0.03 mV at ss
and 85 degC and -0.40 mV at ff and -40 degC. The committed offset testbench,
run without mismatch on the extracted netlist of this revision (`signoff sim
signoff/comparator.toml offset --samples 0`), gives -0.17 mV at tt and 27 degC,
-0.14 mV at ss and 85 degC and -0.22 mV at ff and -40 degC with the
interpolating search of section 5.2 (commit 83c027d). The bisection it
replaced gave -0.24, -0.15 and -0.24 mV.

The ports are listed in the following table.

| port       | direction | function                                          |
|------------|-----------|---------------------------------------------------|
| INP, INN   | input     | differential input                                |
| CLK        | input     | evaluates when high, resets when low              |
| OUTP, OUTN | output    | decision, both low in reset, OUTP high for INP > INN |
| VDD, VSS   | supply    | 1.2 V and ground                                  |

## 2 Use

Two commands cover normal work. Both are run from the repository root with
PDK_ROOT pointing at the kit folder that holds ihp-sg13g2.

| command     | what it does                                                   |
|-------------|----------------------------------------------------------------|
| `make`      | sizes the comparator for signoff/comparator.limits.toml and prints the ratio table, takes the fresh sizes and their wiring table into comparator/, then writes build/comparator/comparator.spice, draws build/comparator/comparator.gds and writes build/comparator/wiring.tcl from its extraction |
| `make test` | runs the tests and ends with a line `N passed, N failed`       |

`make test` first runs `make test-setup`, which fills the sizer's device
cache for every point of the limits and for tt at 27 degC, draws the layout
and extracts it, and prints the time of each step. tests/all.tcl then runs
the test files two at a time, the longest first, each in its own tclsh with
its own scratch folder build/tests/FILE. The output of each file is printed
whole, in the order of the file names, with its time. A failure named in
tests/misses is a listed miss, which is counted and does not fail the run,
and a file that does not finish cleanly fails it. noise.test and wiring.test
read the extracted netlist, so run alone they need `make test-setup` first.

`make yardstick` runs a frozen copy of the delay testbench and its netlist
(tests/cases/yardstick) twice at tt and 27 degC, one ngspice thread each,
and prints their CPU seconds with the ngspice version and the revision of
the kit. CI prints it first, so that times from different machines can be
compared.

`make size` runs `sizer/wavefront-sizer size` alone. It follows the
procedure of doc/sizing.rst section 9: a search of the whole range with the
committed calibration (comparator/calibration.tcl) and wiring table, a
drawing and extraction of the result in a copy (build/sizer/size/extract_N),
and the search again with the extracted table until the sizes come back
unchanged, at most three times. It then simulates the design once and
prints the ratio table, and beside each committed model factor the factor
that this simulation gives, marked where it has moved by more than 10 %. It
writes build/comparator/sizes.tcl, whose banner names the command and the
limits file, and leaves comparator/ alone, so CI sizes from source and the
sign-off check `rebuilt` holds the committed comparator/sizes.tcl equal to
the fresh one. Each search prints the chosen design with every binding
figure beside its target, bound and limit, the rows it gave up with the
least figure that holds the others, and the front of least energy against
offset sigma at the delay bound. It exits non-zero for a failed run, or
for sizes that come back in a cycle or still move after the third repeat,
never for a figure. `size --search-only FILE` runs the search alone with
the calibration in FILE and simulates nothing.

`make calibrate`, which CI does not run, writes comparator/calibration.tcl.
It searches with every factor at 1 and the weights and latch figures of
comparator/seed.tcl, simulates the chosen design with the noise over four
seeds at its noisiest point (1,792 decisions), sets each factor to the
simulated figure over the model, and repeats this twice more from the new
factors. Of the three designs simulated, the one with the greatest
simulated least margin to the limits is kept, and the calibration that
chose it is written with that design, so that `make size` chooses it again.
It must be run after a change of a model, a testbench or the layout, and
its file committed with the sizes that `make` then writes. It takes about
2 minutes on 8 cores (about 8 CPU minutes, section 5.4).
`make adopt` copies the fresh sizes and wiring
table into comparator/ where they differ, and writes
comparator/comparator.spice from fresh sizes, which `make` does after
sizing.
Because the sizes depend on the wiring table that they were sized with,
the committed pair is a fixed point: the search under the committed table
returns the committed sizes, and the table extracted from them is the
committed one (doc/sizing.rst section 9.6).

The sizer writes sizes in the following range, and tests/layout.test draws
the smallest and the largest (layout-smallest-sizes,
layout-largest-sizes). Every other size is the unit size of its role: M5
and M6 at 0.13 um length sharing M1's width and units in the stack, M17 and
M18 at 2.00 um by 0.25 um, M9 and M10 at 1.00 um by 0.15 um, M11 to M14 at
1.50 um by 0.20 um.

| size                         | range                               |
|------------------------------|-------------------------------------|
| M1, M2 width a unit          | 1.20 to 4.00 um, on the 0.01 um grid |
| M1, M2 length                | 1.30, 1.60, 2.00 or 2.50 um         |
| M1, M2 units a side          | 2 or 4                              |
| M17, M18, M9, M10 units      | 1 to 6                              |
| M11, M12 and M13, M14 units  | 1 to 6 each                         |
| M7, M8 width                 | 0.30 to 2.00 um, on the 0.05 um grid |

After a change of layout, `make views` copies the fresh netlist and wiring
table over the committed ones. `sizer/wavefront-sizer netlist` writes the
committed netlist directly. `sizer/wavefront-sizer seed` writes
comparator/seed.tcl, the weights and latch figures of the first cut from a
ratios run on it with its own wiring table (comparator/first_cut_wiring.tcl).

The wiring table comparator/wiring.tcl holds the extracted capacitance of
XP, XN, DP, DN, TP, TN, OUTP and OUTN to every other net, in fF, and the
sizes that it was extracted from. `make` runs `signoff extract` on the layout
it has drawn and `sizer/wavefront-sizer wiring` on the extracted netlist, and
sign-off's `rebuilt` check holds the committed table equal to that build. A
node has moved when its total changes by more than the larger of 20 % and
0.5 fF, and `wiring --against FILE` names such nodes.

`sizer/wavefront-sizer ratios` evaluates the offset, noise, delay, kickback
and energy models on the current sizes.tcl, simulates the schematic netlist
with the wiring table at the points it chooses, and prints each predicted
figure beside the simulated one with their ratio and margins. A figure past
its target or limit is marked, and the verdict on every row stays with
sign-off. The command exits non-zero only for a run that failed or did not
converge, or a figure that no run gave. The delay model adds the rise of the
outputs to the reference paper's equation 15, which stays in the table as
delay_eq15, and the noise estimate adds the latch. The offset weights of the
second stage are simulated at two integration times and written to fit.tcl
in the run's folder, and `ratios --fit FILE` predicts the offset of other
sizes from such a fit. `wavefront-sizer mismatch` and `wavefront-sizer
devices` print the kit's mismatch coefficients and the device parameters
that the models use. doc/sizing.rst describes the models and holds the ratio
table of this revision and the predicted and simulated changes of three
variants of the first cut.

`sizer/wavefront-sizer noise-sources` runs the static noise cases on a
netlist at every point and writes the random source sizes of the noise
testbench to build/noise. `sizer/wavefront-sizer noise` measures the noise of
one point, and `noise --signoff` is the command that sign-off runs at each
point (section 5.3). Without `--netlist`, `noise` and `noise-sources` write
the netlist from `--sizes` into their folder and name it, so the sources
are sized for the devices simulated. A netlist whose devices differ from
the sizes file in model, width, length or count is refused, under sign-off
too.

`sizer/wavefront-sizer cost` runs a testbench on mismatch samples 1 to N,
one after another with one thread each, and prints the CPU seconds of every
sample with its figures and the median. It is how the cost of the offset
testbench in section 5.2 was measured.

## 3 Tools

The project needs the following tools on PATH, with the ihp-sg13g2 kit
under PDK_ROOT. .ci/run installs the Debian packages it uses (tcl, make,
patch, coreutils) where they are missing, and stops with a message
where one of the EDA tools is absent.

| tool     | use                                                          |
|----------|--------------------------------------------------------------|
| tclsh    | the sizer, the netlist writer and the tests (tcltest)        |
| ngspice  | every simulation, with the kit's OSDI models                 |
| magic    | layout drawing and extraction                                |
| klayout  | the kit's DRC deck, run by signoff                           |
| netgen   | LVS, run by signoff                                          |
| signoff  | the project's sign-off: DRC, LVS, extraction, testbenches on the extracted netlist, faults, committed views |

`signoff run signoff/comparator.toml` signs off the comparator. Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending, the list of unmet items,
which CI prints after each run.

.ci/run prints the yardstick of section 2 first and then the time of each
part. Commit 398567c and commit 16edb6a, the last one before the cheaper
testbenches, were run side by side on one machine, each on a clean clone
with an empty HOME and pinned to its own two cores (`taskset -c 0,1` and
`taskset -c 2,3`). Their times are listed in the following table, with the
yardstick of commit 398567c run on the same cores first.

| part      | 16edb6a | 398567c | ratio |
|-----------|---------|---------|-------|
| yardstick | 9.18 CPU s | 8.40 CPU s |    |
| tests     | 403 s   | 133 s   | 0.33  |
| spec rows | 1395 s  | 760 s   | 0.54  |
| faults    | 636 s   | 429 s   | 0.67  |
| total     | 2438 s  | 1331 s  | 0.55  |

The tests part of commit 398567c includes 5 s of set-up (device runs,
layout and extraction). Its total includes 9 s for the yardstick, which
the older commit lacks. The noise row took 707 CPU seconds over its nine
points (the sum of `noise_cpu_s`), against 1,753 in the run of commit
16edb6a. The yardstick read 9.37 and 8.25 CPU seconds on the two pairs of
cores right after both runs, so the machine drifted by about 10 % while
they ran.

The models of the sizer added 36 gate-step runs and six latch noise cases
to each `ratios` run, and a current grid to every device run. The delay,
energy and kickback testbenches now step at 3 ps instead of 1 ps, which
moves their figures by at most 0.04 ps, 0.02 % and 0.1 mV and takes about a
third of their CPU time. Commit f028cd0 and commit 4d97e06 were run side by
side in the same way, as listed in the following table.

| part      | f028cd0 | 4d97e06 | ratio |
|-----------|---------|---------|-------|
| yardstick | 8.36 CPU s | 8.94 CPU s |    |
| tests     | 184 s   | 179 s   | 0.97  |
| spec rows | 942 s   | 769 s   | 0.82  |
| faults    | 552 s   | 542 s   | 0.98  |
| total     | 1689 s  | 1499 s  | 0.89  |

Both runs end with SIGNOFF PASS and the same sign-off figures to within
those steps (delay 472.47 and 472.51 ps at ss and 85 degC, energy 190.49 fJ
at ff and 85 degC in both).

The sizer joined CI with commit ee1eaf1: `make size` now runs after the
tests, and the sign-off check `rebuilt` holds the committed sizes to its
output. That commit's .ci/run, on a clean clone with an empty HOME pinned
to two cores (`taskset -c 0,1`), ended with SIGNOFF PASS in 1735 s: yardstick
10 s (9.57 CPU s), tests 210 s, sizing 199 s, build 0 s and sign-off 1316 s
(spec rows 836 s, faults 478 s). Other work ran on the machine's other cores
meanwhile (the `make` benchmark below and two whole sign-off runs of copies),
so the parts are an upper bound for this machine.

The noise testbench of commit 9099a33 (section 5.3) was run in CI beside
commit 5e47f60, each on a clean clone with an empty HOME and pinned to its
own two cores (`taskset -c 0,1` and `taskset -c 2,3`) while the machine ran
nothing else. Both ended with SIGNOFF PASS, and their times are listed in
the following table.

| part      | 5e47f60 | 9099a33 | ratio |
|-----------|---------|---------|-------|
| yardstick | 4.40 CPU s | 4.67 CPU s |    |
| tests     | 96 s    | 93 s    | 0.97  |
| sizing    | 98 s    | 96 s    | 0.98  |
| spec rows | 378 s   | 276 s   | 0.73  |
| faults    | 248 s   | 248 s   | 1.00  |
| total     | 824 s   | 719 s   | 0.87  |

The noise row's nine points took 470 and 267 CPU seconds (the sum of
`noise_cpu_s`), a ratio of 0.568. The yardstick read half of the 9.57 CPU
seconds of the run of commit ee1eaf1 above, so the machine ran about twice
as fast as it did then.

The search of revision 4, the calibration outside CI and the sizes it
chose (commit 6b3658f) were run in CI beside commit 1c9ab0f, each on a
clean clone with an empty HOME and pinned to its own two cores (`taskset -c
0,1` and `taskset -c 2,3`) while the machine ran nothing else. Both ended
with SIGNOFF PASS, and their times are listed in the following table.

| part      | 1c9ab0f | 6b3658f | ratio |
|-----------|---------|---------|-------|
| yardstick | 5.16 CPU s | 5.53 CPU s |    |
| tests     | 94 s    | 79 s    | 0.84  |
| sizing    | 90 s    | 50 s    | 0.56  |
| spec rows | 262 s   | 248 s   | 0.95  |
| faults    | 228 s   | 226 s   | 0.99  |
| total     | 679 s   | 609 s   | 0.90  |

The sizing part now runs one search, one drawing and extraction and one
ratios run, against two passes of the steps with two ratios runs, and
tests/procedure.test fell from 59 s to 0.7 s because it no longer runs the
steps, while tests/sizing.test added 17 s in its lane.

`make` on a fresh clone with an empty build/, pinned to two cores
(`taskset -c 2,3`, with an empty HOME) on commit ee1eaf1, took 228 s of wall
time and 395 CPU s (user and system, ngspice included). It made 36 device
runs for the sizer's library and 9 for each pass's own sizes, two
ratios runs of 144 testbench runs and 4 static noise runs each (one for each
pass), one drawing and extraction of the sized design in a copy, and its own
netlist, layout, extraction and wiring table. It wrote the committed sizes
and wiring table again, so `make adopt` changed nothing.

## 4 Specification

The specification is the locked limits file signoff/comparator.limits.toml.
Its testbenches drive and load the comparator as listed in the following
table.

| pin        | drive or load                                                              |
|------------|----------------------------------------------------------------------------|
| INP, INN   | ideal voltage sources, each through 2 kOhm in the kickback testbench alone |
| CLK        | ideal source at 500 MHz, 50 % duty and 50 ps edges                         |
| OUTP, OUTN | 10 fF to ground on each                                                    |

The offset and noise testbenches run one evaluation phase of that clock from
the reset state for each decision. Every row holds on the extracted netlist
at tt, ss and ff and at -40, 27 and 85 degC, with vcm at 0.7 V. The
testbenches are in benches/comparator.

Other drive conditions can fail binding rows. Through 2 kOhm at each input,
the kick at the clock edge still sits on the input gates while the first
stage integrates, and the difference between its two sides is integrated as
input. The offset sigma then fails its limit at the ff corner, and the noise
fails its limit at ff and 85 degC. A CLK edge slower than 50 ps lengthens
the delay, so with the kit's sg13g2_buf_2 driving CLK the first decision
after a long reset fails the delay limit at ss and 85 degC. Neither case has
a testbench in benches/comparator.

## 5 Results

### 5.1 Specification rows

The figures below come from `signoff run signoff/comparator.toml` in CI on
commit 6b3658f, pinned to two cores (section 3), with RC parasitics
extracted by Magic, over the
nine points of the specification. The sizes are those that
`wavefront-sizer size` wrote with the committed calibration (doc/sizing.rst
section 9.6): M1 and M2 at 2.04 um by 1.60 um, two units a side, M7 and M8
at 0.55 um, and the first cut's second stage. The run ends with SIGNOFF
PASS for the comparator. The offset rows hold 40 fixed-seed mismatch
samples at each point, and the noise row 448 decisions at each point. The
last two columns give the worst figures of commit 5e47f60 (M1 and M2 at
2.24 um by 1.30 um, written by the greedy steps of revision 3) and of the
first cut (CI on commit 398567c).

| row          | limit        | worst     | where          | range               | status          | 5e47f60   | first cut |
|--------------|--------------|-----------|----------------|---------------------|-----------------|-----------|-----------|
| delay        | 500 ps       | 487.7 ps  | ss, 85 degC    | 269 to 488 ps       | met             | 451.5 ps  | 472 ps    |
| energy       | 200 fJ       | 192.3 fJ  | ff, 85 degC    | 170 to 192 fJ       | met             | 195.1 fJ  | 190 fJ    |
| offset_sigma | 5 mV         | 4.45 mV   | ff, 85 degC    | 2.72 to 4.45 mV     | met             | 4.52 mV   | 4.45 mV   |
| offset_band  | +/-15 mV     | -13.91 mV | ff, 85 degC    | -13.91 to +12.78 mV | met             | -13.74 mV | +14.09 mV |
| noise        | 1.0 mV       | 0.872 mV  | ff, 85 degC    | 0.389 to 0.872 mV   | met             | 0.900 mV  | 0.769 mV  |
| kickback     | 15 mV        | 166 mV    | ff, 85 degC    | 124 to 166 mV       | missed, stretch | 163 mV    | 160 mV    |
| area         | 400 um2      | 205 um2   | layout         |                     | met, stretch    | 210 um2   | 204 um2   |

No row meets its sizing target (400 ps, 160 fJ, 4.0 mV, 0.7 mV). The least
margin to a limit is 2.5 % (the delay), where commit 5e47f60 had 2.5 % (the
energy): the longer input pair and its longer integration time (153.5 ps at
ss and 85 degC against 119 ps) spend 36 ps of delay for 3 fJ of energy. The
search's front shows why the least margin does not grow (section 5.4). Note
that the offset and noise figures near the front spread by more than their
margins at fixed seeds (doc/sizing.rst section 9.6). Kickback is about ten
times its stretch limit. When CLK rises and M5 turns on, DP rises and the
6.5 um2 input device a side leaves triode, so its gate charge falls and the
step reaches the input through the 2 kOhm source. The layout is clean in
the kit's DRC deck and matches its schematic in LVS with device sizes.

The same run plants two faults in copies of the project, built with `make
netlist layout` and not sized again. Both are caught, as listed in the
following table.

| fault            | planted in the copy                          | item             | figure in the copy                                  |
|------------------|----------------------------------------------|------------------|-----------------------------------------------------|
| half_width_input | both M1 units at 1.02 um instead of 2.04 um  | spec:offset_band | band from +148.7 to +246.0 mV, outside at all nine points |
| long_tail        | M17 at 0.50 um length instead of 0.25 um     | spec:delay       | 1000 ps, a wrong +10 mV decision at all nine points |

The layout script cannot draw a 1.02 um input island, so the half-width patch
keeps the islands at M2's width and erases the diffusion along both edges of
each M1 gate. The copy fails DRC there, which that fault does not judge. Both
patches lift, in the copy only, the pair checks of the sizes reader that
their unequal pair meets.

### 5.2 Offset testbench

The offset testbench (benches/comparator/offset.sp) finds the differential
input at which the decision flips, in one ngspice run per sample. Every
decision is its own short transient that starts from the reset state, with
the inputs set by `alter`, so the deck is parsed once and the sample keeps
its mismatch. A decision is OUTP when OUTP is above OUTN and above half the
supply, read when either output passes half the supply or at the end of a
500 MHz evaluation phase.

The testbench decides at plus and minus 10 mV, widens only the end that
disagrees to 0.1, 0.2, 0.4 and 0.6 V, and then interpolates. Every decision
also gives the time at which the leading output crossed half the supply and
the output split at that time. Because the latch regenerates exponentially,
the distance from the trip point is close to k * split * exp(-t / tau) on
either side, and the next estimate is the zero of that figure between the
two bracket ends. tau is taken as 0.15 of the mean decision time at plus and
minus 10 mV until each side has two decided ends. From then on tau drops out,
because both sides must give the same tau, and the estimate no longer needs
OUTP and OUTN decisions to be equally fast. Each trial is placed half the
resolution from the estimate, away from the side of the last decision, so an
exact estimate closes the bracket in two decisions. Illinois weights, and a
midpoint after four trials on one side, keep a poor estimate from stalling.
The result is the midpoint of a decided bracket no wider than 0.1 mV. The
360 sign-off samples took 4 to 8 decisions, 5.3 on average, against 12 for
the bisection it replaced.

A sample with no flip within 0.6 V prints offset_mv = +600 or -600 with
offset_clamped = 1. Swapped outputs, and outputs that never rise, are
clamped at +600 mV.

The decisions before interpolation run with a maximum step of 30 ps in place
of 10 ps. In a trial this moved the trip point by up to 0.2 mV, which matters
only when the trip point lies near a bracket end. An end decided with the
coarse step is therefore decided again with the 10 ps step once the estimate
lies within 0.5 mV of it. If the two decisions differ, the widening resumes
beyond that end.

The cost of one sample on the extracted netlist is listed in the following
table. Both testbenches were run with `sizer/wavefront-sizer cost --bench
benches/comparator/offset.sp --netlist build/extracted/comparator.spice
--params "vdd 1.2 vcm 0.7" --corner C --temp T --samples 9`, the bisection
from a copy of commit 16edb6a and the interpolation of commit 0877d04, after
`make netlist layout` and `signoff extract signoff/comparator.toml`. Each run
was pinned to one core (`taskset -c 0`), the two testbenches took turns at
each point, and six rounds were run. The CPU figures are medians over the
rounds of the median over samples 1 to 9. Other jobs shared the machine, and
the ratio of single rounds spread from 0.36 to 0.58. The Newton iterations
do not depend on the load. They are the mean over the same samples, counted
by ngspice with `rusage all` added at the end of each deck.

| point        | CPU s, 16edb6a | CPU s, 0877d04 | ratio | decisions | Newton iterations |
|--------------|----------------|----------------|-------|-----------|-------------------|
| tt, 27 degC  | 1.84           | 0.86           | 0.47  | 12 -> 4.9 | 3109 -> 1029      |
| ss, 85 degC  | 1.93           | 0.93           | 0.48  | 12 -> 5.0 | 3608 -> 1235      |
| ff, -40 degC | 1.62           | 0.80           | 0.50  | 12 -> 5.0 | 2636 -> 920       |

Parsing the deck and the kit's model libraries took 0.25 to 0.45 CPU
seconds of every sample in these runs, whatever the search does, so the
ratio of whole samples stays above the ratio of iterations.

The two testbenches were also run through sign-off, `signoff sim
signoff/comparator.toml offset -j 2` on cores 0 and 1, on the project and on
a copy with tests/faults/half_width_input.patch applied. Each pair was run
twice, once with the bisection first and once with the interpolation first,
because the load of the machine drifted between runs. The results are listed
in the following table, with the largest difference in offset_mv between the
two testbenches over the 360 samples (tests/offset_compare.tcl). No
sample clamped in either copy, and both runs of a testbench gave the same
figures.

| sign-off run       | run first     | CPU s, 16edb6a | CPU s, 0877d04 | ratio | largest difference |
|--------------------|---------------|----------------|----------------|-------|--------------------|
| specification      | bisection     | 554            | 277            | 0.50  | 0.097 mV           |
| specification      | interpolation | 487            | 319            | 0.66  | 0.097 mV           |
| half_width_input   | bisection     | 753            | 588            | 0.78  | 0.094 mV           |
| half_width_input   | interpolation | 627            | 377            | 0.60  | 0.094 mV           |

The sign-off decks also load the kit's other model libraries, which adds
to the fixed parsing time of every sample and so raises the ratio.

The fault copy reads 145 to 235 mV, so each of its samples first widens to
0.2 or 0.4 V, far from the offsets near zero for which the rule for tau was
set. Its offset_band row still fails.

Three further choices keep a sample cheap. Every ngspice run is held to one
thread, because ngspice starts two OpenMP threads by default whatever
OMP_NUM_THREADS says. The deck uses the KLU solver, which took about 30 %
less time and gave the same offset in all 360 samples of the nine points. A
nodeset holds both outputs at ground, which saves a fifth of the Newton
iterations of each operating point. Note that a stop met on the last point
of a window stays pending in ngspice and ends the next transient at its
first point, so the testbench runs such a window again.

A second method holds the testbench on the real comparator. With both M1
units made 5 % wider, the schematic reads -16.9 mV at tt and 27 degC. A
staircase input in 0.1 mV steps, clocked at 500 MHz in one transient
(tests/cases/offset/staircase.sp), trips at -17.1 mV upward and -17.0 mV
downward. Near the trip point the staircase decisions alternate for two or
three cycles, because a 1 ns reset phase leaves a trace of the previous
decision. With a 5 ns reset phase they stopped alternating, and the trip
point still sat 0.15 mV below the bisection of commit 16edb6a at a 2 ps
step. The test offset-staircase holds the two methods within 0.4 mV.

### 5.3 Noise testbench

ngspice devices make no noise in a transient, so the noise testbench
(benches/comparator/noise.sp) injects held random sources sized from .noise
on static cases of the netlist under test. Sign-off runs it at each point as
the command `sizer/wavefront-sizer noise --signoff`. The command runs the
static cases on the extracted netlist that signoff names, writes the source
sizes beside the deck as noise_sources.inc (its banner names the command),
runs the deck and fits its decisions. The static cases are listed in the
following table. Sources on the hierarchical names xdut.xp and xdut.xn hold
the internal nodes.

| case        | bias                                                        | figure                                                |
|-------------|-------------------------------------------------------------|-------------------------------------------------------|
| first stage | CLK high, XP and XN at VDD minus V_th of M17                 | input-referred density, mean from 100 MHz to 10 GHz   |
| latch       | as above, OUTP and OUTN held at V_th of M11                  | density of the difference of the output currents, also referred to XP and XN |
| reset       | CLK low, XP and XN free                                     | variance of XP minus XN, integrated up to 10 GHz      |
| capacitance | CLK low                                                     | capacitance of XP from its admittance at 1 MHz        |

The sample interval T_s is two fifths of the delay model's integration time,
rounded to 0.1 ps. Each input gets a held Gaussian voltage (trrandom type 2)
of sigma = sqrt(S / (2 T_s) / (1 - T_s / (3 T_int))) from half the
first-stage density, and each output a held current of the same form from
half the latch density. XP and XN each receive a charge pulse of 2 ps in
every decision, 5 ps after CLK passes VDD minus V_th of M7, of sigma C_X
times the root of half the reset variance. The random values drive B
sources, so the control script can set every gain to zero without a
reparse.

Each decision is a short transient from the reset state, as in the offset
testbench, with CLK rising 5 ps into the window. The window stops once OUTP
and OUTN are 20 mV apart, and never before the split of XP and XN after the
reset step has been read. A window that ends short of 20 mV counts as a
zero. In traces of 1,344 decisions at five points, the output split never
fell back once it had passed 10 mV, and its sign at 20 mV matched the
later decision in every one. trrandom keeps drawing across the
transients of one run, so every decision sees new noise while the run
repeats under its seed. The noiseless trip point is bisected to 0.05 mV
within plus and minus 50 mV, then 7 levels are placed about it, 0.7 times
the predicted sigma apart, with 64 decisions each. The probit fit
(sizer/probit.tcl) gives offset and sigma by maximum likelihood with their
standard errors. It refuses fewer than three mixed levels and a sigma below
a tenth of the step, and the command then exits with 1, so the run fails.

The standard error that the fit prints is held by tests/probit.test. It
fits 400 sets of 448 decisions, drawn with Gaussian noise of 1 mV at a
fixed seed, and compares the mean printed error with the standard
deviation of the fitted sigmas. That deviation is known to about
1 / sqrt(2 x 400), so the two must agree within 10.6 %. The results are
listed in the following table.

| level step | sets fitted | refused | printed error over spread |
|------------|-------------|---------|---------------------------|
| 0.7 sigma  | 400         | 0       | 0.961                     |
| 1.4 sigma  | 398         | 2       | 0.998                     |

ngspice hazards set the timing of a window. A first sample within 2.4 ps
of the start made the transient about ten times slower, and a sample on a
corner of the reset step's pulse stopped a run at ss and 85 degC with
'Timestep too small'. The first sample is therefore placed at 3 ps or
later, with every corner of the clock and of the step at least 1 ps off the
grid. In the idle reset state ngspice cuts its step again and again, and a
lead of 20 ps before the clock edge took up to 60 % of the Newton
iterations of a window, so CLK rises at 5 ps. Every sample edge is a
breakpoint after which ngspice restarts at a tenth of the step, and a T_s
of two fifths of T_int in place of a fifth cuts the Newton iterations of a
decision by 30 to 55 %. trrandom in a current source does not start when
given a delay, so the output currents are B sources driven by held voltages.

The solver setting and the reset step were changed after a design inside
the sizer's range failed the bench (doc/design_review.rst, DR40). On that
design, M1 and M2 at 2.73 um by 2.00 um in two units a side
(tests/cases/noise/held_out_offset.tcl), the bench of commit 5e47f60
stopped 41 fs into its first window at ss and -40 degC with 'Timestep too
small'. The cause was KLU's default relative pivot threshold of 1e-3. The
same window ran in 210 time points and 535 Newton iterations with
ngspice's sparse solver, and with KLU at a threshold of 0.1 or 1. The
committed design ran at 1e-3, but eight of its windows at ff and 85 degC
took 6,750 Newton iterations against 3,047 with the sparse solver, so the
cost of a point followed the numerical condition of the design. At a
threshold of 1, KLU takes the largest pivot of each column. Eight windows
at each of the nine points of four designs (the committed and held-out
designs, and the smallest and largest of the sizer's range) then took the
sparse solver's Newton iterations exactly. At 0.1, 10 of those 36 took up
to 46 % more. The bench now sets `pivrel=1`. KLU stays, because on the
largest design it took less time than the sparse solver at all nine points.

The reset charge now passes through 1 aF from a voltage ramp, in place of
a current pulse. The ramp has two corners where the pulse had four, and
each corner restarts the time step at a tenth. This took 6.6 % fewer time
points in eight windows at tt and -40 degC. In a window with fixed charges
at tt and 27 degC, the split of XP and XN 1 ps after the step was within
0.3 % of a run held to 0.1 ps steps, and from 4 ps after the step on it
equalled the pulse's within 0.1 %. The capacitors add 1 aF to the 13 fF or
more of XP and XN. tests/noise_held_out.test draws and extracts
the held-out design at test time and runs its ss and -40 degC point with
its whole bisection and 16 decisions at one level. The earlier bench fails
that test.

The committed design's nine points before and after the change are listed
in the following table. Both columns come from `signoff sim
signoff/comparator.toml noise -j 2` on the extracted netlist with seed 1.
The first ran on commit 5e47f60 pinned to cores 0 and 1 (`taskset -c
0,1`), and the second on this revision pinned to cores 2 and 3, at the same
time on the eight-core machine. The largest and the held-out designs ran
on cores 4 to 7 alongside them. The bound is three times the root of the
sum of the squared errors.

| point          | noise, 5e47f60 | error    | CPU s | noise, now | error    | CPU s | difference | bound    |
|----------------|----------------|----------|-------|------------|----------|-------|------------|----------|
| tt, -40 degC   | 0.523 mV       | 0.043 mV | 81    | 0.523 mV   | 0.043 mV | 49    | -0.000 mV  | 0.184 mV |
| tt, 27 degC    | 0.680 mV       | 0.056 mV | 109   | 0.738 mV   | 0.059 mV | 50    | +0.058 mV  | 0.244 mV |
| tt, 85 degC    | 0.847 mV       | 0.071 mV | 98    | 0.742 mV   | 0.066 mV | 48    | -0.104 mV  | 0.292 mV |
| ss, -40 degC   | 0.483 mV       | 0.039 mV | 74    | 0.500 mV   | 0.040 mV | 57    | +0.017 mV  | 0.167 mV |
| ss, 27 degC    | 0.609 mV       | 0.049 mV | 72    | 0.619 mV   | 0.049 mV | 50    | +0.010 mV  | 0.208 mV |
| ss, 85 degC    | 0.701 mV       | 0.058 mV | 50    | 0.636 mV   | 0.055 mV | 48    | -0.064 mV  | 0.239 mV |
| ff, -40 degC   | 0.658 mV       | 0.054 mV | 76    | 0.679 mV   | 0.055 mV | 47    | +0.021 mV  | 0.230 mV |
| ff, 27 degC    | 0.715 mV       | 0.065 mV | 69    | 0.748 mV   | 0.067 mV | 47    | +0.033 mV  | 0.280 mV |
| ff, 85 degC    | 0.900 mV       | 0.088 mV | 106   | 0.898 mV   | 0.088 mV | 47    | -0.002 mV  | 0.374 mV |
| all nine       |                |          | 735   |            |          | 442   |            |          |

Every point moved by less than its bound, and the nine points take 0.60 of
their earlier CPU time. Seeds 1 to 8 at ff and 85 degC
(`sizer/wavefront-sizer noise --netlist build/extracted/comparator.spice
--corner ff --temp 85 --seed N`, one core each) read 0.900, 0.975, 0.919,
1.123, 0.954, 1.124, 0.951 and 0.835 mV on commit 5e47f60, and 0.898,
0.910, 0.892, 1.124, 1.030, 1.124, 0.997 and 0.836 mV now. The means of
0.973 and 0.976 mV differ by +0.004 mV, against a standard error of
0.015 mV for the paired differences, so the change shows no bias. Seeds 4
and 6 read 1.12 mV on both benches, above the row's limit of 1 mV. The row
is met at this point by seed 1, which sign-off runs, and by the mean of
eight seeds, but not by every seed.

The same command, run side by side with one core each on seed 1, gave the
CPU seconds a point listed in the following table. The cost that followed
the design was the pivot threshold, and the first cut and the committed
design now cost about the same.

| design    | bench   | ff, 85 degC | tt, 27 degC | ss, 85 degC |
|-----------|---------|-------------|-------------|-------------|
| first cut | 5e47f60 | 33.4        | 34.4        | 37.1        |
| first cut | now     | 33.0        | 33.4        | 30.9        |
| committed | 5e47f60 | 90.5        | 82.4        | 35.6        |
| committed | now     | 41.2        | 34.0        | 33.0        |

The CPU seconds of one run on this machine moved by up to a third between
sessions: the nine points of commit 5e47f60 took 852 and 735 CPU seconds in
the two pinned sessions of the table above, and the first cut's three
points took 49 to 55 s in an earlier session and 33 to 37 s in this one.
So the change is measured by its ratio within one session. In the two
runs that DR40 cites, the committed design's nine points took 1,231 and
1,319 CPU seconds on commit 5e47f60. The ratio was 0.568 in CI (section
3), which puts those runs at 699 and 749 CPU seconds, under the bound of
750, and 0.602 in the table above, which puts them at 741 and 794.

The bench now gives a figure at every point on the held-out design and on
the smallest and largest designs of the sizer's range
(`wavefront::procedure::smallest` and `largest`), each drawn and extracted
in a copy of the project and run with `signoff sim signoff/comparator.toml
noise -j 2` pinned to two cores. The CPU seconds of each point are given
in the following table with their ratio to the committed design's at that
point. The held-out and largest designs ran alongside the committed
design's run of the table above. The smallest ran later on its own, while
other work used the remaining cores. Such sessions differ: the nine points
of commit 5e47f60 took 852 and 735 CPU seconds in two of them.

| point          | held-out noise | CPU s | ratio | smallest noise | CPU s | ratio | largest noise | CPU s | ratio |
|----------------|----------------|-------|-------|----------------|-------|-------|---------------|-------|-------|
| tt, -40 degC   | 0.616 mV       | 48    | 0.98  | 0.766 mV       | 63    | 1.29  | 0.618 mV      | 106   | 2.18  |
| tt, 27 degC    | 0.873 mV       | 43    | 0.87  | 0.949 mV       | 50    | 1.01  | 0.874 mV      | 102   | 2.04  |
| tt, 85 degC    | 1.048 mV       | 41    | 0.85  | 0.959 mV       | 35    | 0.72  | 0.862 mV      | 109   | 2.26  |
| ss, -40 degC   | 0.586 mV       | 50    | 0.89  | 0.618 mV       | 36    | 0.64  | 0.504 mV      | 120   | 2.11  |
| ss, 27 degC    | 0.730 mV       | 45    | 0.90  | 0.745 mV       | 36    | 0.71  | 0.691 mV      | 102   | 2.04  |
| ss, 85 degC    | 0.828 mV       | 44    | 0.92  | 0.876 mV       | 33    | 0.69  | 0.792 mV      | 85    | 1.77  |
| ff, -40 degC   | 0.729 mV       | 43    | 0.93  | 0.845 mV       | 33    | 0.71  | 0.725 mV      | 110   | 2.37  |
| ff, 27 degC    | 1.102 mV       | 36    | 0.78  | 1.089 mV       | 30    | 0.65  | 1.262 mV      | 101   | 2.16  |
| ff, 85 degC    | 1.329 mV       | 38    | 0.81  | 1.241 mV       | 28    | 0.59  | 1.318 mV      | 90    | 1.89  |
| all nine       |                | 390   | 0.88  |                | 344   | 0.78  |               | 925   | 2.09  |

Every figure is there. The held-out design costs less than the committed
design at every point, and the smallest at most 1.29 times as much. The
largest design costs 1.8 to 2.4 times as much a point, past the 1.5 times
that this repair set as its bound, and that bound is open. In eight
windows at tt and 27 degC, run one after the other on one core with no
other run on the machine, it took 0.65 of the committed design's Newton iterations (1,870 against
2,893), but each iteration cost 2.9 times as much (0.58 against 0.20 ms),
because its extracted netlist holds 74 devices and 678 resistors against
30 and 345. The bench sets the iterations, and no change to it that keeps
the decisions lowers the cost of one iteration.

The tests that hold the sources against .noise are listed in the following
table (tests/noise_rc.test and tests/noise.test, tt and 27 degC on the
schematic of the committed design, M1 and M2 at 2.04 um by 1.60 um, in
`make test` of this revision).

| test                      | holds                                                            | result                  |
|---------------------------|------------------------------------------------------------------|-------------------------|
| noise-rc-analysis         | .noise of a 10 kOhm, 1 pF RC against k T / C                     | 0.9998                  |
| noise-rc-held             | a held source sized from 4 k T R, 3,200 RC, against k T / C      | 1.006, within 10 %      |
| noise-reset-steps-charge  | the drawn step charges, 448 decisions, against the reset .noise  | 0.937, within 10 %      |
| noise-reset-steps-variance | XP minus XN 1 ps after each step, pooled within the levels, against the reset .noise | 0.883, listed miss      |
| noise-latch-sigma         | output sources alone against the latch density over T_int and the trip-point gain | 0.895 against 1.391 mV, listed miss |
| noise-reset-steps-sigma   | reset steps alone against sqrt(2 k T / C_X) over that gain       | 0.319 against 1.537 mV, listed miss |

The drawn charges come out 0.937 of the reset .noise over 448 decisions,
where one sigma of such a variance is 6.7 %. The voltage that they leave on
XP minus XN 1 ps after each step is 0.883 of it, which is 0.942 of the drawn
charges, because M5 is already on and XP shares the step with DP. trrandom
draws follow the solver's time points, so each change of the bench or the
design gives another draw under the same seed. On the design of commit
9099a33 (M1 and M2 at 2.24 um by 1.30 um) the same test read 0.880, the
bench of commit 5e47f60 gave 0.986 against drawn charges of 1.030, and that
of the earlier sample grid 0.864 against 0.905, so
noise-reset-steps-variance stays in tests/misses. A fit
of the split at the read against the draw, over the 448 windows of each
bench at this point (both at `pivrel=1`), gave 0.655 mV a unit draw with
the current pulse of commit 5e47f60 and 0.663 mV with the ramp through
1 aF, within 1.3 % of each other, on the design of commit 9099a33. In a
trial outside the committed runs, the AC capacitance of XP at 1 GHz was
13.0 fF with CLK low and 44.4 fF with CLK held at 0.89 V. The reset steps
alone and the output sources alone both read far below the figure that the
trip-point gain gives (0.21 and 0.64 of it), so a step on XP and a current
at the outputs reach the decision through more gain than the trip point
has. On the design of commit 9099a33 the output sources alone read 0.850
against 0.954 mV, within 25 %, and the reset steps alone left mixed
decisions at only 2 of 7 levels. The cause is not established, and both
cases stand in tests/misses. On that design the input sources alone gave
0.616 mV against 0.581 mV for the
first-stage density over T_int, with a sample interval of a fifth of T_int
(a run with unseeded sources, outside the committed tests).

The noise of every point is listed in the following table, before and after
the changes of commit b926bab (CLK at 5 ps, the 20 mV stop and T_s of two
fifths of T_int). Both columns come from `signoff sim
signoff/comparator.toml noise -j 3` (extracted netlist, seed 1), the first
on commit 16edb6a and the second on commit b926bab, each pinned to three
cores (`taskset -c 2,3,4`) of the eight-core machine with no other run of
this project on them. Other work ran on the remaining cores. The error is
the standard error of the fitted sigma, the CPU seconds are noise_cpu_s
(the testbench run alone, three runs at a time), and the bound is three
times the root of the sum of the squared errors.

| point          | noise, 16edb6a | error    | CPU s | noise, b926bab | error    | CPU s | difference | bound    |
|----------------|----------------|----------|-------|----------------|----------|-------|------------|----------|
| tt, -40 degC   | 0.510 mV       | 0.043 mV | 169   | 0.575 mV       | 0.046 mV | 92    | +0.065 mV  | 0.188 mV |
| tt, 27 degC    | 0.726 mV       | 0.058 mV | 152   | 0.630 mV       | 0.053 mV | 60    | -0.096 mV  | 0.237 mV |
| tt, 85 degC    | 0.767 mV       | 0.067 mV | 139   | 0.764 mV       | 0.067 mV | 54    | -0.003 mV  | 0.284 mV |
| ss, -40 degC   | 0.465 mV       | 0.038 mV | 247   | 0.439 mV       | 0.037 mV | 59    | -0.026 mV  | 0.159 mV |
| ss, 27 degC    | 0.503 mV       | 0.044 mV | 127   | 0.556 mV       | 0.046 mV | 59    | +0.053 mV  | 0.190 mV |
| ss, 85 degC    | 0.576 mV       | 0.052 mV | 314   | 0.769 mV       | 0.061 mV | 57    | +0.193 mV  | 0.240 mV |
| ff, -40 degC   | 0.662 mV       | 0.054 mV | 179   | 0.616 mV       | 0.051 mV | 67    | -0.047 mV  | 0.223 mV |
| ff, 27 degC    | 0.671 mV       | 0.062 mV | 187   | 0.685 mV       | 0.063 mV | 89    | +0.014 mV  | 0.266 mV |
| ff, 85 degC    | 0.833 mV       | 0.084 mV | 138   | 0.754 mV       | 0.079 mV | 61    | -0.079 mV  | 0.346 mV |
| all nine       |                |          | 1,653 |                |          | 599   |            |          |

Every point moved by less than its bound, and the nine points now take 0.36
of their earlier CPU time (0.37 for the whole signoff sim process, 1,689
against 631 CPU seconds). The worst point is now ss and 85 degC, at
0.769 mV, which moved by 2.4 standard errors of the difference.
Seeds 1 to 4 at that point, run as in the seed table below with `--corner
ss --temp 85`, read 0.576, 0.726, 0.705 and 0.759 mV on commit 16edb6a and
0.769, 0.609, 0.687 and 0.662 mV on commit b926bab. Their means of 0.691
and 0.682 mV agree, so the move at seed 1 is the spread of a single fit.

The noise figures of commit 16edb6a equal those of the CI run on commit
afef829 (section 3). The reset-state nodesets of that commit had left six
points as they were on commit 886e210 and moved three by less
than one standard error (tt and -40 degC from 0.553 mV, tt and 85 degC from
0.796 mV, ss and -40 degC from 0.422 mV).

At ff and 85 degC the earlier bench was run again with one group of sources
at a time (`sizer/wavefront-sizer noise --netlist` on the extracted netlist
of that corner, with `--params`, outside CI). These runs were not repeated
on commit b926bab. With all sources it gave 0.833 mV. The output sources
alone gave 0.703 mV (standard error 0.077 mV), the input sources alone
0.500 mV (0.038 mV) and the reset steps alone 0.313 mV (0.028 mV), the last
two with a level step of 0.35 mV, because the sized step of 1.19 mV left one
mixed level. Of the sum of their variances, the latch takes 59 %, the first
stage 30 % and the reset 12 %. The schematic netlist, without the wiring at
XP, gives 1.34 mV at the same point (doc/sizing.rst section 6.3). Note that
the level step follows the predicted sigma, which at ff and 85 degC is
1.69 mV, twice the measured one. The levels there lie 1.4 measured sigma
apart and only 3 of 7 are mixed, the least that the fit accepts.

The sign-off figure is one seed. The changes were checked for bias at ff
and 85 degC with seeds 1 to 8 on each side, by `sizer/wavefront-sizer noise
--netlist build/extracted/comparator.spice --corner ff --temp 85 --seed N`
on commits 16edb6a and b926bab. signoff sim takes no seed, so this command
sets it in its own header, and its seed 1 gives the sign-off figure at that
point. The runs are listed in the following table.

| seed               | noise, 16edb6a | error    | noise, b926bab | error    |
|--------------------|----------------|----------|----------------|----------|
| 1                  | 0.833 mV       | 0.084 mV | 0.754 mV       | 0.079 mV |
| 2                  | 0.784 mV       | 0.081 mV | 0.720 mV       | 0.078 mV |
| 3                  | 0.942 mV       | 0.089 mV | 0.862 mV       | 0.085 mV |
| 4                  | 0.858 mV       | 0.085 mV | 0.962 mV       | 0.090 mV |
| 5                  | 0.899 mV       | 0.087 mV | 0.940 mV       | 0.089 mV |
| 6                  | 0.926 mV       | 0.088 mV | 0.946 mV       | 0.089 mV |
| 7                  | 0.787 mV       | 0.081 mV | 0.665 mV       | 0.075 mV |
| 8                  | 0.809 mV       | 0.082 mV | 1.003 mV       | 0.092 mV |
| mean               | 0.855 mV       |          | 0.857 mV       |          |
| standard deviation | 0.062 mV       |          | 0.127 mV       |          |

The means differ by +0.002 mV. The standard error of that difference, from
the spread of the seeds, is 0.050 mV, so the two benches agree well within
two standard errors. The spread of eight seeds is itself known only to about
27 %, so both spreads lie within two such steps of the printed errors of
0.075 to 0.092 mV. Note that seed 8 reads 1.003 mV on commit b926bab, above
the row's limit of 1 mV, while the earlier bench stayed below 0.95 mV in all
eight seeds. The row is
therefore met at this point by the mean of the seeds with a margin of about
0.14 mV, and a single seed can miss it.

Every decision window starts from the reset state, and a nodeset on XP, XN,
TP, TN and the outputs lets its operating point converge without gmin or
source stepping. The error screen of the sizer's runs passes a gmin
stepping that failed when a later method completed, and fails an operating
point where every method failed.

### 5.4 Sizing search

The search of doc/sizing.rst section 9 was timed on each of the project's
specifications with `sizer/wavefront-sizer size --search-only
comparator/calibration.tcl --limits FILE`, one after another on one core
(`taskset -c 3`) of an otherwise idle machine, with the committed wiring
table. `make yardstick` on the same core read 6.78 CPU s before and 4.77 CPU s
after, so the machine's speed drifted while they ran. The runs are listed in
the following table. Each range holds 29,616 designs.

| specification (tests/cases/sizing) | designs read | rise integrations | CPU s | one evaluation | rows given up, held within their limits |
|-----------------------------------|--------------|-------------------|-------|----------------|------------------------------------------|
| locked (signoff/comparator.limits.toml) | 6,710  | 1,120 | 15.7 | 7.1 ms | noise, delay (yes)     |
| offset sigma 3.5 mV (offset)            | 7,253  | 1,328 | 16.2 | 7.0 ms | energy at 260 fJ (no)  |
| delay 430 ps (delay)                    | 13,597 | 2,770 | 29.4 | 7.6 ms | energy at 241 fJ (no)  |
| noise 0.8 mV (noise)                    | 8,531  | 2,298 | 23.7 | 7.3 ms | energy at 249 fJ (no)  |
| offset sigma 4.0 mV and delay 450 ps (offset_delay) | 11,410 | 2,160 | 23.3 | 7.6 ms | energy at 261 fJ (no) |

On every tightened specification no design holds all four limits, and the
energy alone goes past its limit while the other three rows hold their
bounds. The committed calibration chose the committed design on the locked
limits. `tclsh tests/evaluation_reference.tcl OUT`, which evaluates three
designs at all nine points, took 8.9 ms an evaluation with this sizer and
36.6 ms with the sizer of commit 1c9ab0f, whose rise loop it replaced, on the
same core with the yardstick at 5.36 CPU s. Scaled by the yardstick of
machine A (11.2 CPU s, ../shared/architecture.md section 9), the older
figure comes to about 76 ms against the 82 ms measured there, and this
sizer's to about 18 ms an evaluation and 57 CPU s for the slowest search.

The front that the search on the locked limits printed is listed in the
following table: at the delay bound of 475 ps, the least energy in the
models for each offset sigma from the least reachable to the limit. Along
the whole front the noise lies past its bound of 0.92 mV, and below 4.4 mV
of offset sigma the energy lies past its bound of 190 fJ, so no design
holds all four bounds, and the committed design's least sign-off margin
(2.5 %, section 5.1) cannot grow by much without a looser limit.

| offset sigma at most | energy  | delay    | noise    | offset sigma | M1, M2 a unit and units, second stage (m, n13, n11) |
|----------------------|---------|----------|----------|--------------|------------------------------------------------------|
| 1.82 mV              | 515.7 fJ | 465.3 ps | 0.465 mV | 1.82 mV     | 3.52 by 2.50 um, 4; 6, 6, 6                          |
| 2.45 mV              | 331.7 fJ | 468.2 ps | 0.598 mV | 2.42 mV     | 2.33 by 2.50 um, 4; 4, 3, 2                          |
| 3.09 mV              | 259.6 fJ | 472.2 ps | 0.716 mV | 3.01 mV     | 3.08 by 2.00 um, 2; 3, 2, 2                          |
| 3.73 mV              | 224.5 fJ | 474.3 ps | 0.894 mV | 3.57 mV     | 2.54 by 2.00 um, 2; 3, 1, 1                          |
| 4.36 mV              | 190.5 fJ | 474.4 ps | 0.985 mV | 4.29 mV     | 2.16 by 1.60 um, 2; 2, 1, 1                          |
| 5.00 mV              | 183.3 fJ | 473.7 ps | 0.999 mV | 4.61 mV     | 1.76 by 1.30 um, 2; 2, 1, 1                          |

`tclsh tests/search_unpruned.tcl` searches the whole range on the offset
specification without lower bounds and without the bisection along the
groups, and then with both. Without pruning it read all 29,616 designs in
48,862 rise integrations and 342 CPU s, and chose the same design with the
same row given up (the energy) as the pruned search, which read 7,253.
tests/sizing.test holds the same on a reduced range (sizing-unpruned).

`make size` with the committed calibration took 36 s of wall time and
1 min 42 s of CPU time on 8 cores: one search, one drawing and extraction
whose table equalled the committed one, and one ratios run. `make calibrate`
took 2 min 0 s of wall time and 8 min 16 s of CPU time (three searches and
three ratios runs with the noise over four seeds).

## 6 Repository

The repository is laid out as follows.

| folder      | content                                                    |
|-------------|------------------------------------------------------------|
| sizer/      | Tcl package wavefront and the command wavefront-sizer      |
| comparator/ | sizes.tcl, comparator.spice, wiring.tcl, layout.tcl        |
| benches/    | ngspice testbenches run by signoff and by the sizer        |
| signoff/    | configuration, copies of the locked limits, pending list   |
| tests/      | tcltest files, cases/ (written here), fixtures/ (taken from elsewhere) |
| doc/        | design review, sizer models and ratio table                |
