# Ophel-Sizer

Ophel-Sizer sizes a current-mode gm-C filter channel on the SKY130 process: a tunable CFTA biquad and a five-way output mux with secondary ESD. It sizes the blocks from equations and its own gm/ID tables, writes their schematics and layouts, and proves them on the extracted layouts at tt, ss and ff.

The first landing holds the two ZC-CFTA cells of the biquad (`cfta1`, lossless, and `cfta2`, lossy). They are built from a hand-chosen first-cut sizing record (`specs/cfta_first_cut.json`) that the sizing tool will replace. Design notes are in `doc/`.

## Set-up on a fresh machine

```
make        # builds the cells: cell netlists, xschem schematics and netlists, Magic layouts (GDS)
make test   # pytest, then signoff run signoff/biquad.toml
```

`make` creates a Python environment in `build/venv` and installs the package with numpy, scipy, sympy, pandas, matplotlib, pytest, jinja2 and klayout from PyPI. Every one of them is served, so no substitute was needed.

## Tools the project needs

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC (Magic and the kit's KLayout deck), LVS (Magic and netgen), extraction, the spec rows on the extracted netlists at every corner, goals and faults |
| ngspice 45 | benches and the sizing runs |
| xschem | schematic netlists for LVS |
| Magic | layout, with the kit's device generators |
| KLayout (Python module) | the guard ring check |
| the sky130A PDK in `$PDK_ROOT` | models, symbols, device generators and rules |

Only a sign-off run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`), which `make test` prints through the run.

## Layout of the repository

| Folder | Contents |
|---|---|
| `src/ophel_sizer/` | the package: cell netlists from the sizing record, schematic generator |
| `specs/` | sizing record |
| `xschem/` | generated schematics (do not edit, run `make`) |
| `layout/` | Magic Tcl layout generator and the KLayout guard ring check |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configuration, locked limits, pending list |
| `doc/` | design notes and the design review table |
| `tests/` | pytest; `tests/cases/` holds our own inputs, `tests/faults/` the planted faults |
