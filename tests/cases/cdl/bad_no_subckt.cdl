* comments only: no subcircuit
*.PININFO A:I Y:O
