# backstep-cells

backstep-cells is a layout-generator library, the Python package `bac`, for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos), and the analog blocks built with it. Device templates and placement and routing grids come from laygo2. Device geometry, boolean operations and GDS writing use klayout.db. Every device is drawn by the library on its own grid, and no kit PCell or kit cell is used.

The first block is the 4-bit bitwise-ELD feedback DAC of a continuous-time delta-sigma modulator: 15 NMOS current-steering units of 20 uA in binary groups of 8, 4, 2 and 1, whose groups are released at 0.25, 0.5 and 0.75 of the 2.5 ns frame. The whole block (bitwise_dac) is laid out: its unit array (release_array, one unit cell for each bit with balanced trees for the phases and the data lines, a ring of dummies, a p+ guard ring and the bias mirror), whose unit cell (release_unit) holds the current source, the cascode, the switch pair and its own release stage (release_pair), and an input inverter for each bit above the array. The block and its cells are signed off. The cells of the first layout of the block (unit_source, switch_pair, centroid_array and the ringed cells) are still built by `bac gds`, and are no longer signed off, because the block does not use them. Its full-scale and compliance rows are met. With both outputs at 0.6 V the timing row phase_bit2 is met with a few picoseconds to spare, phase_msb lies on its limit at ss on the MSB's step from 8 to 0 (39.7 ps to 41.2 ps late from the phase pins over four extractions of the layout), and phase_lsb fails on the steps in which bits 1 and 0 move in opposite directions (code 1 to 2 crosses 82 ps early at tt and 92 ps early at ff). Toward the ends of the 0.4 V to 0.8 V output range the timing rows fail for every group (the own rows range_msb, range_bit2 and range_lsb), because the delay of the release path follows the output voltage. Its settling and power rows are measured on the extracted block and missed, and its linearity rows are not measured on the whole block yet. The datasheet is doc/datasheet.rst and the project's design review table is doc/design_review.rst. The behavioural model of the second-order CIFB modulator that the DAC serves, with its bitwise ELD coefficients, is the package bac.model (doc/model.rst).

## Set-up and use

Two commands cover the project, each from a fresh clone:

| Command | What it does |
| --- | --- |
| `make signoff` | makes the virtual environment, builds every layout and netlist from source, and runs the sign-off |
| `make test` | makes the virtual environment and runs the tests (pytest) |

`make gds` builds the layouts into build/gds and the netlists into build/netlists, and `make rules` checks release_array and the block with `bac rules`, as `make signoff` does before the sign-off. `make sizing`, `.venv/bin/python benches/release/run.py` (attempt 1) and `.venv/bin/python benches/release/study.py --jobs 7` (attempt 2, about 15 minutes on 7 cores) rerun the schematic studies of the documents Unit sizing and Release path. Attempt 3 of Release path runs the same study on release_array as signoff extracted it: `.venv/bin/python benches/release/study.py --candidates extracted fast --array build/signoff/bitwise_dac/netlists/release_array.spice --phb-shifts --kinds timing power setup --jobs 7` (about 8 minutes of one core a run, 12 runs a candidate), and `python3 benches/release/edits.py EDIT NETLIST` writes the edited netlist of a candidate. `.venv/bin/python benches/release/variant.py build/variants/NAME KEY=VALUE ...` draws release_pair, release_unit and release_array with other stage widths (KEY one of ReleaseSizes' widths or finger) and writes the configuration `build/variants/NAME/stage_NAME.toml` for `signoff run ... --only drc,lvs,pex`, whose extraction the study then reads with `--array`. Attempt 4 of Release path edits copies of the block as a sign-off run extracted it and runs the timing, timing_range, full-scale and compliance decks on them at tt, ss and ff: `.venv/bin/python benches/release/block_study.py --candidates NAME [--vsw tt=V ss=V ff=V] [--vco tt=V ss=V ff=V] --jobs 4` (about 5 minutes of one core a timing run, nine a candidate).

The transient benches (timing, timing_range, settle, glitch, power, setup) share the clock generator of benches/clock.sp, and benches/transient.py turns their waveforms into figures. After a sign-off run, `.venv/bin/python benches/lead.py build/signoff/bitwise_dac/spec/timing --ran-at PS --setup PS` prints the clock lead that centres the run's errors, from the lead that the run used (benches/clock.sp), and with the set-up time at ss (the setup bench's figure) each group's data deadline, and `.venv/bin/python doc/spec_table.py build/signoff/bitwise_dac "NAME OF THE RUN"` writes the datasheet's table of rows. After `bac pex release_array`, `python3 benches/wiring.py build/extracted/release_array.spice NET ...` prints each net's extracted wiring capacitance, `--between NET NET` the capacitance between two nets, and `--resistance NET` the least, median and largest resistance from the net's pin to its pieces. `.venv/bin/python doc/kick_picture.py build/signoff/bitwise_dac "NAME OF THE RUN" doc/array_kick.png` draws the output kick of release_array at every held code and corner from a full sign-off run. `bac rules FILE.gds` checks what signoff does not judge: a closed p+ guard ring tied to VSS around the unit array, and a tap in every n-well.

A session in Python, from the project's root after `make signoff` has run once:

```python
import bac
lib = bac.open('sg13g2')
cs = lib.unit_source(i=20e-6, dummies=2)
arr = lib.centroid_array(cs, weights=[8, 4, 2, 1])
ring = lib.guard_ring(arr, kind='ptap')
dac = lib.bitwise_dac(fs=400e6, groups=[[3], [2], [1, 0]], phases=[0.25, 0.5, 0.75])
dac.gds(); dac.lvs(); dac.pex(); dac.bench('settle', corner='ss')
```

Each cell writes its views with `gds()` to build/gds/NAME.gds and build/netlists/NAME.spice, each through a temporary name, so a failed write leaves the previous views whole. `lvs()`, `pex()`, `bench(name, corner)` and `mc(runs, vdd, bench)` call signoff on the views that `gds()` wrote and return its exit status, with its output passed through. Each writes to a folder of its own under build/signoff (NAME.lvs, NAME.pex, NAME.BENCH.CORNER, NAME.BENCH.mc), so the last full run's build/signoff/bitwise_dac stays as it was. lvs and pex check the cell alone, through a configuration of the cell that they write to build/signoff/NAME.cell.toml. The layout routes three phase pins, so `bitwise_dac` takes three groups and refuses any other number, and it refuses a grouping whose trees release_array cannot order (such as [[3, 2], [1], [0]]). In this session `unit_source`, `centroid_array` and `guard_ring` still give the cells of the first layout, which the block does not use: `bitwise_dac` builds its own release_array, and the layout and netlist do not depend on fs or the phases, which the benches do not take yet.

The command line has the same steps:

| Command | What it does |
| --- | --- |
| `bac gds [CELL ...]` | writes the views of the named cells, or of all |
| `bac lvs [CELL]`, `bac pex [CELL]` | signoff's LVS or extraction of one cell, bitwise_dac when none is named |
| `bac bench NAME --corner C` | one bench of signoff/bitwise_dac.toml at one corner, on the cell its rows measure |
| `bac mc --runs 40 --vdd 1.08 --bench B` | a bench's mismatch samples at one supply; the default bench, linearity, is not in the configuration yet |
| `bac rules FILE.gds ...` | the library's own ring and tap check |
| `bac model swing` | the behavioural model's integrator swings for every ELD case (doc/model.rst), histograms into build/model; `make model` runs it |
| `bac model msa` | the MSA of every case and order, beside the paper's Table I for comparison |
| `bac model delays` | the loop run with the extracted group delays of the last full sign-off run |

An unknown kit, cell, bench or corner, fewer than one run, or a supply outside the corners' 1.08 V to 1.32 V gets a message and exit status 2, and nothing is written.

## Tools

The project needs these tools on the machine, beside Python 3.11 and the packages of pyproject.toml:

| Tool | Use |
| --- | --- |
| signoff | the sign-off: the kit's DRC, LVS (Magic and netgen), parasitic extraction, and the benches on the extracted netlists at every corner |
| ngspice 45 | simulation, with the kit's models and OSDI devices |
| KLayout, Magic, netgen | run by signoff |
| IHP SG13G2 kit | under $PDK_ROOT/ihp-sg13g2 |

`signoff run signoff/bitwise_dac.toml` judges what `make gds` built against the locked specification (signoff/bitwise_dac.limits.toml). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending, the list of open items with their reasons, and no release is cut while that list holds a row.

## Layout of the repository

| Path | Contents |
| --- | --- |
| bac/ | the library: technology, templates, primitives, netlists, command line |
| benches/ | ngspice testbenches, and benches/sizing with the schematic sizing runs |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, with inputs in tests/cases and files from elsewhere in tests/fixtures |
| doc/ | datasheet, design review table, sizing report |
| .ci/run | the CI script |
