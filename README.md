# blquad

A four-level (quaternary) voltage-mode CMOS Schmitt trigger on IHP SG13G2 thick-oxide devices,
with the two capless source/sink LDOs that make its 2 V and 1 V rails from 3.3 V.

On a fresh machine (Debian with the tools of the `chip` image: ngspice 45, KLayout 0.30, the
ihp-sg13g2 kit under `$PDK_ROOT`), two commands do everything; both create the Python venv
(`.venv`) and install what they need:

```sh
make            # the whole flow (CI corners, tt/27 C typical): netlists, benches, spec check, datasheet/datasheet.md
make test       # what CI runs: unit tests, netlist regeneration check, short benches, spec check, planted faults
```

`make release` runs the full form (every process corner x -40/27/125 C x rails +-5 %, 200 Monte
Carlo samples) into run `release`.  No Debian package beyond the image is needed.

## Layout of the project
- `blquad/pdk.py` kit paths, corners, supplies (the one place for them); `blquad/spec.yaml` the
  specification table; `blquad/spec.py` the checker; `blquad/sim.py` runs ngspice decks in
  parallel; `blquad/measure.py` the measurements; `blquad/datasheet.py` the datasheet.
- A folder per block, with its sizing, netlist, benches (ngspice control scripts) and views:
  `blquad/qst/` the trigger core, `blquad/ldo/` the LDOs, `blquad/top/` the whole block,
  `blquad/layout/` the device generators and the kit DRC/LVS glue.
- `tests/fixtures/` files copied from elsewhere (the reference deck, by `make`'s rule);
  `tests/cases/` inputs the project writes itself.

## Packages
numpy, matplotlib, spicelib 1.6.4 (netlists and raw files), PyYAML, gdstk 1.0.2 (layout),
klayout (layout pictures, result databases), pytest.  The kit's DRC/LVS scripts run with
`$PYTHON_EXE`, the image's Python that has klayout.
