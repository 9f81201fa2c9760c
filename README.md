# backstep-cells

backstep-cells is a layout-generator library, the Python package `bac`, for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos), and the analog blocks built with it. Device templates and placement and routing grids come from laygo2. Device geometry, boolean operations and GDS writing use klayout.db. Every device is drawn by the library on its own grid, and no kit PCell or kit cell is used.

The first block is the 4-bit bitwise-ELD feedback DAC of a continuous-time delta-sigma modulator: 15 NMOS current-steering units of 20 uA in binary groups of 8, 4, 2 and 1, whose groups are released at 0.25, 0.5 and 0.75 of the 2.5 ns frame. The whole block is laid out: the unit cell (current source, cascode and switch pair), the bias mirror, the common-centroid unit array with its guard ring, and a retiming latch with its driver for each bit. Its full-scale and compliance rows are met; its linearity rows on the whole block and its transient rows are still open. The datasheet is doc/datasheet.rst and the project's design review table is doc/design_review.rst.

## Set-up and use

Two commands cover the project, each from a fresh clone:

| Command | What it does |
| --- | --- |
| `make signoff` | makes the virtual environment, builds every layout and netlist from source, and runs the sign-off |
| `make test` | makes the virtual environment and runs the tests (pytest) |

`make gds` builds the layouts into build/gds and the netlists into build/netlists, and `make rules` checks the array and the block with `bac rules`, as `make signoff` does before the sign-off. `make sizing` and `.venv/bin/python benches/release/run.py` rerun the schematic studies of doc/unit_sizing.rst and doc/release_path.rst. `bac rules FILE.gds` checks what signoff does not judge: a closed p+ guard ring tied to VSS around the unit array, and a tap in every n-well.

A session in Python:

```python
import bac
lib = bac.open('sg13g2')
cs = lib.unit_source(i=20e-6, dummies=2)
arr = lib.centroid_array(cs, weights=[8, 4, 2, 1])
ring = lib.guard_ring(cs, kind='ptap')
dac = lib.bitwise_dac(fs=400e6, groups=[[3], [2], [1, 0]], phases=[0.25, 0.5, 0.75])
dac.gds()
```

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
