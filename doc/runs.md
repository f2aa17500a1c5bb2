# Runs

Figures and the runs that made them. Wall time in seconds; result is the verdict's last line.
Machine: the development machine of this step, 8 cores (`nproc`), 23 GiB.

| what | command | commit | machine cores | wall time | result |
|---|---|---|---|---|---|
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 7b8437f | 8 | 43 (venv and pip 28, `make test` 15) | exit 0; SIGNOFF OPEN |
| sign-off, whole | `signoff run signoff/gemel.toml` (after `make`) | 7b8437f | 8 | 12.8 | SIGNOFF OPEN gemel: 9 passed; open: routed, liberty, arcs, spec |
| pytest | `python -m pytest -q` | 7b8437f | 8 | 0.8 | 101 passed |

## gemel_maj3_1 (commit 7b8437f, `signoff run signoff/gemel.toml -v` and `make access area`)

| figure | value | source |
|---|---|---|
| drc | no violation (KLayout deck and Magic) | signoff drc |
| abutment | no violation on 15 side-by-side junctions in 6 rows | signoff abutment |
| lvs | 12 devices and 8 ports match; port order as the LEF's pins | signoff lvs |
| pex | 5.848 fF of wiring (parasitics "c") | signoff pex |
| lef | 0 pieces of metal under no PIN or OBS; 8 pins; 4.14 by 2.72 um | signoff lef |
| original | differs from all 1170 kit cells | signoff original |
| logic | 96 steps agree at tt and at ss (the functional Verilog model) | signoff logic |
| area | 9 sites, 4.14 x 2.72 = 11.2608 um2 (row gemel_maj3_1_area: at most 11.27; the kit's maj3_1 has 8 sites) | `python -m gemel.area`; hand calculation 9 x 0.46 x 2.72 = 11.2608 |
| area, signoff's spec row | 14.464 um2, the bounding box of all layers (4.52 x 3.2: n-well and rail overhang) | signoff spec; pending as a tool: row |
| pin access, own geometric count | A 3, B 5, C 3, X 6 li1/met1 track crossings (least A 3; min_access_points 3) | `python -m gemel.access build/gds/gemel_maj3_1.gds gemel_maj3_1` |

The geometric count is not yet compared with OpenROAD's pin access (routing:pin_access, the
routing check's step).
