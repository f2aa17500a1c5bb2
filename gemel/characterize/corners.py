from dataclasses import dataclass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def conditions(self):
        temp = f"n{-self.temp:02.0f}" if self.temp < 0 else f"{self.temp:03.0f}"
        volts = f"{self.vdd:.2f}".replace(".", "v")
        return f"{self.process}_{temp}C_{volts}"

    @property
    def library(self):
        return f"gemel_{self.conditions}"


# tt and ss as the specification's [[corner]] rows; ff as its note on the fast corner
CORNERS = {
    "tt": Corner("tt", "tt", 1.80, 25),
    "ss": Corner("ss", "ss", 1.60, 100),
    "ff": Corner("ff", "ff", 1.95, -40),
}


def corner(name):
    if name not in CORNERS:
        raise KeyError(f"no corner '{name}' (have: {' '.join(CORNERS)})")
    return CORNERS[name]
