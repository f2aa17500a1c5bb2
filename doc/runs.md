# Runs

Every figure quoted in the project comes from a run listed here, with its commit and command.
Wall time is in seconds and the result is the last line of the run.

## Sign-off and CI

| what | command | commit | cores | wall time | result |
|---|---|---|---|---|---|
| CI on a clean clone, empty HOME | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME= CI=true bash .ci/run` | 28884c2 | 8 | 30 (venv and pip included) | exit 0; SIGNOFF OPEN (lock N/A: no ../shared beside the clone) |
| `make test` on a fresh clone, bare environment | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk make test` | 28884c2 | 8 | 28 | exit 0; SIGNOFF OPEN |
| `make` on a fresh clone, bare environment | `env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=$(mktemp -d) PDK_ROOT=/opt/pdk make` | 28884c2 | 8 | not timed | exit 0 |
| sign-off, whole | `signoff run signoff/gemel.toml` (after `make`) | 28884c2 | 8 | 10.8 | SIGNOFF OPEN gemel: 9 passed (lock among them); open: routed, liberty, arcs, spec |
| pytest | `make pytest` | 28884c2 | 8 | 0.6 | 96 passed |

## Cells

| cell | sites | area in sites (um2) | width, bounding box (um) | kit cell | kit area (um2) |
|---|---|---|---|---|---|
| gemel_maj3_1 | 9 | 11.261 | 4.52 (row gemel_maj3_1_width: at most 4.52) | sky130_fd_sc_hd__maj3_1, 8 sites | 10.01 |

The area is lvs's figure gemel_maj3_1.area_um2 and the width is the spec row's figure, both from
`signoff run signoff/gemel.toml -v` at 28884c2. The stretch row gemel_maj3_1_width_kit (at most
4.06 um, the kit's 8 sites) is missed by one site.

## gemel_maj3_1

Figures from `signoff run signoff/gemel.toml -v` and `python -m gemel.access
build/gds/gemel_maj3_1.gds gemel_maj3_1`, commit 28884c2.

| figure | value | source |
|---|---|---|
| drc | no violation | signoff drc |
| abutment | no violation on 15 side-by-side junctions in 6 rows | signoff abutment |
| lvs | 12 devices and 8 ports match; port order as the LEF's pins | signoff lvs |
| pex | 5.848 fF of wiring (parasitics "c") | signoff pex |
| lef | 0 pieces of metal under no PIN or OBS; 8 pins; 4.14 by 2.72 um | signoff lef |
| original | differs from all 1170 kit cells | signoff original |
| logic | 96 steps agree at tt and at ss (the functional Verilog model) | signoff logic |
| width | 4.52 um, 9 sites plus the n-well's 0.19 um past each side (hand: 9 x 0.46 + 0.38) | signoff spec, row gemel_maj3_1_width |
| pin access, geometric count | A 3, B 5, C 3, X 6 li1/met1 track crossings (least A 3; min_access_points 3) | gemel.access |

The geometric count is not yet compared with OpenROAD's pin access (routing:pin_access, the
routing check's step).
