name = "cases"

[library]
cells = ["gemel_th22_1"]

[[bench]]
name = "kitcmp_th22_1"
cell = "gemel_th22_1"
command = ".venv/bin/python -m gemel.kitcmp gemel_th22_1"
