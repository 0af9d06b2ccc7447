# Ophel-Sizer

Ophel-Sizer sizes a current-mode gm-C filter channel on the SKY130 process: a tunable CFTA biquad and a five-way output mux with secondary ESD. It sizes the blocks from equations and its own gm/ID tables, writes their schematics and layouts, and proves them on the extracted layouts at tt, ss and ff.

The biquad block (`biquad`: the two ZC-CFTA cells, C1 and C2 as MIM plates, a constant-gm bias with its start-up, and the `vcm` and `vref` references) and its two cells (`cfta1`, lossless, and `cfta2`, lossy) are built from the sizing record `specs/biquad.json`, which the sizing tool writes from the biquad's targets (f0, Q, the tuning range, a current budget and the input level) and which sign-off compares with the tool's output. The tool builds its own device tables of the kit's 1.8 V devices (`doc/tables.md`), derives the biquad's output table, f0, Q and BW from a netlist of ideal CFTAs (`doc/equations.md`), sizes the cells and the capacitors from both, and predicts Gm, f0, Q, the input noise, the 1 % level, the supply and the headroom, which it checks against ngspice on the cell netlists (`doc/sizing.md`). Design notes are in `doc/`.

## Set-up on a fresh machine

```
make        # builds the device tables, sizes the targets into build/specs/, and builds the cells from specs/biquad.json
make test   # pytest, then signoff run signoff/biquad.toml
```

`ophel-sizer size --f0 1e6 --q 1 --range 0.5e6 2e6 --idd 200e-6 --input-peak 5e-6` sizes the biquad and writes the record (`--out` for another file than `specs/biquad.json`, `--k` for the low-pass scale), and prints each step. `make record` copies the sizing of the Makefile's targets over the committed record. `ophel-sizer predict specs/biquad.json` (`make predict`) prints the predictions at tt, ss and ff, and `ophel-sizer check-predictions specs/biquad.json` (`make check-predictions`) sets them beside ngspice on the schematic netlists at tt and fails when one lies outside its bound. `make sizing-doc` rewrites the sizing note from a committed tree.

The block is described in `doc/biquad.md`. `python -m ophel_sizer.biquad specs/biquad.json OUT.json` writes its netlist from the record, and `python -m ophel_sizer.blockschem` types it out as a hierarchical xschem schematic over generated symbols of the cells and netlists it for LVS (`make cells` does both into `build/`). Its testbenches (`benches/tune.sp`, `ac.sp`, `supply.sp`, `startup.sp`, `thd_short.sp`, `noise.sp`, `dr_short.sp`, `mc.sp` and `quiet.sp`) find the 1 MHz setting by a search over the IS code at each corner and run under `signoff`. The `quiet` bench runs the block over the extracted cells: `python -m ophel_sizer.pexblock` writes that netlist for plain runs, and `python -m ophel_sizer.signoffbench` runs the bench as a sign-off command on the cells that sign-off extracts. `benches/quiet_dip.sp` reads the same swing after a dip of the supply, in runs outside CI (`doc/biquad.md`, Benches). The THD and dynamic-range benches have a long form for the datasheet (`signoff run signoff/biquad.toml -D form=long`), and `python -m ophel_sizer.spectrum` is the post script that takes their FFT and integrates the noise. `scripts/biquad_results.py` writes the note's results table from a sign-off report, and `scripts/noise_shares.py` its table of noise by device group from the noise bench's logs.

`make tables` builds only the device tables into `build/tables/`, for each corner of the locked limits and the ss-cold crossing, all corners at once. `make tables-doc` and `make tables-slice` rewrite the committed tables note and the unit-test slice from them. `ophel-sizer look-up nfet_01v8 tt id_w --gm-id 10 --l 1 --vds 0.5 --vsb 0.2` reads one value.

`ophel-sizer outputs` prints the biquad's output table from the bench model `models/biquad_ideal.spice` (`--json` for the same as JSON, `--nonideal` to keep the alpha, beta and gamma factors, `--netlist` for another netlist). `make equations-doc` rewrites the equations note from it.

`make` creates a Python environment in `build/venv` and installs the package with numpy, scipy, sympy, pandas, matplotlib, pytest, jinja2 and klayout from PyPI. The tools below are the machine's own, and `.ci/run` installs python3-venv from Debian's packages where the interpreter lacks it. `make` stops at once when `PDK_ROOT` is unset or holds no sky130A kit, and it writes the kit include that plain ngspice runs of the benches need into `build/spice/`.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC (Magic and the kit's KLayout deck), LVS (Magic and netgen), extraction, the spec rows on the extracted netlists at every corner, goals and faults |
| ngspice 45 | benches, the device tables and the sizing runs |
| xschem | schematic netlists for LVS |
| Magic | layout, with the kit's device generators |
| KLayout (Python module) | the guard ring check |
| the sky130A PDK in `$PDK_ROOT` | models, symbols, device generators and rules |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which `make test` prints through the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/ophel_sizer/` | the package: ngspice runner, device tables and look-up, biquad equations, sizing, predictions and their check, cell and block netlists from the sizing record, schematic and symbol generators, the FFT and noise post scripts of the benches, the added body noise of the res_xhigh_po resistors, and the block netlist over the extracted cells |
| `models/` | bench models with ideal elements, never signed off |
| `specs/` | the sizing record that the tool wrote |
| `xschem/` | committed copies of the generated schematics and symbols; `make` writes them into `build/xschem/`, sign-off compares the two, and `make views` copies them here |
| `layout/` | Magic Tcl layout generator and the KLayout guard ring check |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design notes and the design review table |
| `scripts/` | `time_tables.sh`, a clean `make tables` with one core for each corner, and the results-table generators of the design notes |
| `tests/` | pytest; `tests/cases/` holds our own inputs (a slice of the tt table, the hand first cut and a record sized for Q = 2 and k = 2 among them), `tests/faults/` the planted faults |
