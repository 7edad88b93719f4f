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

Device sizes are written once, in comparator/sizes.tcl. The netlist writer
turns that file into comparator/comparator.spice, and comparator/layout.tcl
draws the layout from the same file. The first cut is sized at an input
common mode of 0.7 V and is hand-sized until the sizer writes sizes.tcl.

The layout draws each M1 unit and its M5 unit as a two-gate stack over an
uncontacted DP diffusion. The input units form a cross-coupled quad in two
rows (A B over B A), so XP and XN get equal drain diffusion, and the routing
of XP, XN, CLK and the inputs is mirrored about the centre line. Dummies end
every matched row, a p+ ring surrounds the nmos devices and an n+ ring in
NWell surrounds the pmos devices. A bisection on the extracted netlist
without mismatch, run outside the committed testbenches while the layout was
drawn, gave a systematic offset of -0.12 mV at tt and 27 degC, +0.03 mV at ss
and 85 degC and -0.40 mV at ff and -40 degC. The offset testbench will measure
it in sign-off.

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
| `make`      | writes build/comparator/comparator.spice and draws build/comparator/comparator.gds |
| `make test` | runs the tests and ends with a line `N passed, N failed`       |

After a change of sizes, `make views` copies the fresh netlist over the
committed one. `sizer/wavefront-sizer netlist` writes the committed netlist
directly. The sizer's equation-based sizing and its ratio table are not
written yet, so `make` does not size the comparator.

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

## 4 Specification

The specification is the locked limits file signoff/comparator.limits.toml.
Every row holds on the extracted netlist at tt, ss and ff and at -40, 27 and
85 degC, with vcm at 0.7 V. The testbenches are in benches/comparator.

## 5 Results

The figures below come from `signoff run signoff/comparator.toml` on the
layout of this revision, with RC parasitics extracted by Magic, over the nine
points of the specification. The offset and noise testbenches are not written
yet, so those rows stand in signoff/pending.

| row          | limit        | worst     | where          | range            | status          |
|--------------|--------------|-----------|----------------|------------------|-----------------|
| delay        | 500 ps       | 472 ps    | ss, 85 degC    | 264 to 472 ps    | met             |
| energy       | 200 fJ       | 190 fJ    | ff, 85 degC    | 170 to 190 fJ    | met             |
| offset_sigma | 5 mV         |           |                |                  | not measured    |
| offset_band  | +/-15 mV     |           |                |                  | not measured    |
| noise        | 1.0 mV       |           |                |                  | not measured    |
| kickback     | 15 mV        | 160 mV    | ff, 85 degC    | 120 to 160 mV    | missed, stretch |
| area         | 400 um2      | 204 um2   | layout         |                  | met, stretch    |

Delay and energy are met, but above the sizing targets of 400 ps and 160 fJ.
Kickback is about ten times its stretch limit. When CLK rises and M5 turns on,
DP rises and the 5.2 um2 input device a side leaves triode, so its gate charge falls and
the step reaches the input through the 2 kOhm source. The layout is clean in
the kit's DRC deck and matches its schematic in LVS with device sizes.

## 6 Repository

The repository is laid out as follows.

| folder      | content                                                    |
|-------------|------------------------------------------------------------|
| sizer/      | Tcl package wavefront and the command wavefront-sizer      |
| comparator/ | sizes.tcl, comparator.spice, layout.tcl                    |
| benches/    | ngspice testbenches run by signoff and by the sizer        |
| signoff/    | configuration, copies of the locked limits, pending list   |
| tests/      | tcltest files, cases/ (written here), fixtures/ (taken from elsewhere) |
| doc/        | design review                                              |
