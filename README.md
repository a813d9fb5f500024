# leantank

leantank is a sizing tool for NMOS cross-coupled LC VCOs on the IHP SG13G2
1.2 V devices. It reads a tank specification (band, supply, current budget,
spiral geometry and the unit sizes of the varactor, the cap_cmim bank cell and
the sg13_lv_nmos pair finger), characterises the unit cells with ngspice at the
locked corners, sizes the block, and writes its schematic netlist and its layout
through an array compiler that places the kit's SG13_dev PCells in KLayout. The
first block is a 2.4 GHz ISM-band VCO described by `specs/ism_2g4.toml`.

## 1 Commands

Two commands cover normal use. Each installs what it needs into `build/venv`
(a virtual environment that reuses the system's klayout and numpy).

| Command | Result |
|---|---|
| `make` | sizes the block from `specs/ism_2g4.toml`, draws `leantank_core`, `leantank_tune` and `leantank_spiral`, extracts the spiral, runs the spiral's own LVS, prints the tool's predictions beside a schematic ngspice run at typical, and runs the design check |
| `make test` | runs the tests |

`make SPEC=specs/other.toml` does the same for another specification. Every
output of one specification goes under `build/<name>/`, with `name` taken from
the specification. The unit characterisation is cached in `build/cache/` and
shared by every build, and each build runs its ngspice decks in a run folder of
its own under `build/runs/`, so two builds can run side by side.

The kit ships the inductor3 symbol and deck rules but no simulation model, so
`models/inductor3.lib` gives the spiral's lumped model (four ports LA, LC, LB
and B with the symbol's w, s, d and nr_r). A schematic drawn with the kit's
own inductor3 symbol simulates with it. The project's own LVS of the spiral
runs a copy of the kit's KLayout deck made at build time under `build/<name>/`
with the one rule file in `rules/lvs/` added.

The tool itself is `leantank COMMAND [SPEC]`, with the commands below.

| Command | Result |
|---|---|
| `check` | reads and validates the specification |
| `build` | sizes the block, draws the core, the tuning cell and the spiral, and extracts the spiral |
| `lvs` | runs the spiral's own LVS on the built design |
| `report` | prints the predictions at every corner and beside ngspice at typical |
| `folder` | prints the build folder of the specification |

A specification with an unknown or missing key, a wrong unit, a value out of
range or a file that is not UTF-8 TOML is refused with one line that names the
file and the key, and nothing is written. A specification that the sizing
cannot meet (a current budget too small for the swing, for example) is refused
with one line naming the figure, and no build folder is written for it,
although the unit cache may have been filled. `report` and `lvs` refuse a build
folder whose sizing record was made from other values than the specification
given, and name the command that rebuilds it.

## 2 Sizing

The core is sized on the parallel resistance of the whole tank at each corner:
the spiral with its tank routes in series, its substrate branch, and the
tuning capacitance with its loss. A tank-capacitance budget gives, for each
corner, the capacitance on each node that each band end needs, split into the
pair's capacitance (CNM), the wiring and spiral capacitance (Cpar) and the
output load (Cbuf), and the least and greatest capacitance that the tuning
cell must add. The tuning cell's range is taken wide enough for every corner,
with each cap_cmim moving by the kit's capacitor corner, and the band ends are
widened by 1%.

Because the spiral's parallel resistance grows about as the square of the
frequency, the swing and the start-up margin are taken at the lowest frequency
of each tail state, and the pair's peak voltages at the highest. The tail
mirror has a segment that B1 switches on for bank codes 2 and 3. The settings
are listed below, with the tuning capacitance as a share of its span above the
least.

| Setting | Code | VCTRL (V) | B1 | Share of the span | Held |
|---|---|---|---|---|---|
| lowest | 3 | 0.2 | high | 1.0 | swing at least 0.70 Vpp, start-up margin at least 0.60 |
| b1_top | 2 | 1.0 | high | 0.4 | gate-drain and drain-source peaks at most 1.5 V |
| b0_low | 1 | 0.2 | low | 0.6 | swing and start-up margin as for lowest |
| highest | 0 | 1.0 | low | 0.0 | peaks as for b1_top |

The start-up margin is (gm/2) / (1/Rp + gds/2) - 1 with gm and gds of one pair
device at half the tail current. The gate-drain peak is the uncapped
differential amplitude (2/pi) Itail Rp, and the drain-source peak the greater
of VDD plus half of it less the tail's DC level, and the amplitude itself. The
peaks are also printed with the lower series resistance of a two-sided skin
effect, as a bound, and are not held there.

Until the block's routes and the bank's plates are extracted, the sizing uses
the stated estimates below, which `leantank report` prints with their basis.

| Estimate | Value |
|---|---|
| tank route resistance | 0.20 ohm on each side |
| core wiring capacitance | 20 fF on each node |
| share of the budget's tuning span swept by VCTRL | 0.40 |
| bank unit plate and bus | 3 fF on its tank node |
| bank wiring | 12 fF a bit on each tank node |
| tuning cell's tank buses and array groups | 130 fF on each tank node |

The extracted cells add more capacitance than these estimates, so the predicted
frequencies read high by more than the specification's 5% (see
`signoff/pending`).

`leantank report` prints the targets, the corner table, the settings with the
parts of Rp, the budget, the spiral's inductance by the current-sheet model and
by Greenhouse's summation over the drawn path, and the designed tuning range's
coverage at both inductances. The design check (`make design-check`,
`doc/study/design_check.py`) simulates the sized core with the spiral's model,
the routes, a tuning stand-in with the setting's own tuning loss and the loads
at slow_hot code 3, typical at 2.45 GHz, and fast_cold at codes 0 and 2, and
prints each figure beside its prediction. Its output for the default design is kept in
`doc/study/design_check.out`.

### 2.1 Varactor arrays

The fine tuning comes from two to four arrays of sg13_lv_pmos varactor units,
each unit with its gate on VCTRL, its n-well on VDD, and its joined source and
drain (the channel node) coupled to a tank node through cap_cmim and biased
through rhigh from a level of its array. The unit is characterised in that
circuit at every corner: its large-signal capacitance at the tank node from a
transient driven at 2.45 GHz, over VCTRL 0 to 1.2 V, channel levels 0.5 to
1.3 V, tank-node amplitudes up to 0.8 V and three coupling sizes, with the
channel's extremes, and its small-signal admittance. The unit is taken from a
device of eight fingers, as the arrays are drawn, and the table is cached in
`build/cache/varactor/`.

The tool picks the levels (on a 50 mV grid up to VDD less 50 mV), the coupling
size and the unit counts so that the predicted KVCO deviation over VCTRL 0.3 to
0.9 V stays within 28% at typical at the least and the greatest amplitude
over the corners, codes and VCTRL, with every channel under 0.3 V of forward
bias over its n-well and every gate-to-channel peak under 1.5 V at each
corner's uncapped peak amplitude. At slow_cold the prediction misses the
specification's 30% (51%, see `signoff/pending`). Two arrays are used only
where two also hold 28% at every corner's own amplitudes. The unit counts give
the VCTRL share of the tuning span from the budget, and each array's rhigh is
the shortest that keeps its Q at 2.45 GHz at least 100 at VCTRL 1.0 V at every
corner, with the resistor's own admittance counted. The arrays' characterised
loss replaces the tuning estimate for their share in Rp, and the tail is sized
again with it.

Each level comes from a diode-connected sg13_lv_pmos replica of four unit
widths, fed from VDD through rppd, standing on the tap of its own rppd
divider, so that the level follows the varactor's threshold. Every level and
the bank drivers' 0.7 V level VBS are decoupled to VSS by MIM, and the
generator's current replaces the allowance in the core current.

### 2.2 Bank

The coarse tuning is a 2-bit bank of cap_cmim units of the specification's
size. Each bit has its units on both tank nodes, bottom plate on the tank, and
an sg13_lv_nmos switch between the two top plates, whose gate is the bit.
Both switch nodes are biased through rhigh by an inverter whose PMOS source is
the generator's 0.7 V level VBS, so a set bit has VGS equal to VDD and a clear
bit's nodes sit near 0.7 V, keeping the off switch off under the swing. A
fixed cap_cmim between OSCP and OSCM places the band.

The bank unit is characterised at every corner with switches of 5 to 80 um a
unit: each node's capacitance and the bit's loss, set and clear, the set
switch's VGS, and the clear switch node's extremes under the tank swing. The
tool takes the narrowest switch, on whole fingers, that keeps each set bit's
Q at 2.45 GHz at least 40 at every corner, the fewest LSB units (the MSB has
twice as many) whose four sub-bands cover 2.40 to 2.50 GHz at every corner in
the prediction at the model's L, on the estimated wiring capacitance, with
neighbouring sub-bands overlapping by at least 10 MHz, and the fixed
capacitance that balances the worst margins at the two band ends. After
extraction the band is not covered, and band_high fails at every corner (see
`signoff/pending`).
The codes' sub-bands take the arrays' large-signal capacitance at the
amplitudes of the tail state of each code. The bank's own loss at each code
stands for it in Rp, and the clear switch nodes' peaks join the peak-voltage
check. A specification whose band no bank covers is refused, naming
cover_low_ghz, cover_high_ghz or sub_band_overlap.

`leantank report` prints the arrays and, for every corner, the levels, the
KVCO deviation at that corner's least and greatest amplitude beside the 30%
row, the amplitudes, the forward bias, the gate peak, the arrays' Q and the
predicted small-signal span. `doc/study/tune_check.py` drives the sized arrays
in an ideal tank with a limited negative conductance and prints the frequency
at each VCTRL step, the KVCO deviation and the arrays' Q beside the tool's.

## 3 Cells

The build draws three cells, each with its schematic netlist, and the ports of
each are listed below in the order of its `.subckt` line.

The core holds the cross-coupled pair in its guard ring, the tail mirror with
its segment switched by B1, and the reference with its power-down switch.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V, reference current |
| VSS | supply | ground and substrate |
| PD | input | power-down, active high; cuts the reference current |
| B1 | input | bank bit 1 (MSB), 1.2 V logic; high adds the tail segment for codes 2 and 3 |
| OSCP | output | tank node, positive (pair drain) |
| OSCM | output | tank node, negative (pair drain) |

The tuning cell holds the varactor arrays with their couplings and bias
resistors, the bias generator, the bank with its switches and drivers, and the
fixed capacitance.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 1.2 V, the arrays' n-wells, the bias generator and the drivers |
| VSS | supply | ground, substrate and decoupling |
| VCTRL | input | tuning voltage, 0.2 to 1.0 V, on every varactor gate |
| B0 | input | bank bit 0 (LSB), 1.2 V logic, high adds capacitance |
| B1 | input | bank bit 1 (MSB), 1.2 V logic, high adds capacitance |
| OSCP | inout | tank node, positive (coupling and bank bottom plates) |
| OSCM | inout | tank node, negative (coupling and bank bottom plates) |

The spiral is one inductor3 device, with its centre tap on VDD.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | centre tap (LC) |
| VSS | supply | substrate (B) and the guard ring around the marker |
| OSCP | inout | lead LA |
| OSCM | inout | lead LB |

## 4 Sign-off

The project needs the sign-off command `signoff`, which is installed on the
design machines. It runs the kit's DRC and LVS, extracts parasitics, runs the
benches under `benches/` on the extracted netlists at the locked corners, and
holds every figure to the specification in `signoff/leantank.limits.toml`.

    signoff run signoff/leantank.toml

The varactor bench (`benches/varactor.sp`) runs .op and .ac of leantank_tune
with both bank bits clear at VCTRL 0.2 and 1.0 V, and its post script `benches/span_ratio.py` divides the
small-signal span at OSCP by the tool's prediction in the sizing record, which
the row predicted_cvar_span holds to 0.8 to 1.25 at every corner.

Only a run whose last line is `SIGNOFF PASS` is signed off. Items that are not
met or not built yet are listed in `signoff/pending`, which CI prints. The
specification and the locked pending list are copied from the project's lock
by hand, never by CI:

    rsync -rl --exclude pending ../shared/lock/ .

## 5 Tools

The flow uses the tools below, all found on the design machines.

| Tool | Use |
|---|---|
| Python 3.11 with klayout and numpy | the tool and its tests |
| KLayout (`klayout -zz`) | the tiler, with KLAYOUT_PATH at the kit's klayout folder |
| ngspice | characterisation, predictions and benches, with PDK=ihp-sg13g2 |
| signoff | DRC, LVS, extraction, benches and planted faults |

## 6 Layout of the repository

The repository is laid out as follows.

| Path | Content |
|---|---|
| leantank/ | specification reader, equations, spiral model, characterisation, sizing, own LVS and extraction, command line |
| leantank/layout/ | array compiler: plan, netlister and tiler, and the spiral generator |
| specs/ | tank specifications |
| benches/ | ngspice benches run by signoff |
| models/ | the inductor3 subcircuit |
| rules/ | own layout checks and the rule added to the LVS deck copy |
| signoff/ | signoff configuration, the copied specification and the pending list |
| tests/ | pytest; `tests/cases` holds own inputs and `tests/faults` the planted faults |
| views/ | committed small views, checked against the build by signoff |
| doc/ | design review table, and the study decks it names |
