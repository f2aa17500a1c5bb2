import os
import subprocess
import sys

from gemel.characterize.deck import corner_lines
from gemel.characterize.run import fresh_folder


class BenchRunError(Exception):
    pass


def header_text(corner):
    return "\n".join([f"* {corner.name}", *corner_lines(corner), ".option seed=1"]) + "\n"


def run_command_bench(module, cell, corner, netlist, folder, arguments=()):
    """A sign-off command bench at one corner outside sign-off, on the combined models, in a
    fresh folder: its printed lines that are not comments."""
    folder = fresh_folder(folder)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    environment = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder.resolve()), SIGNOFF_VDD=f"{corner.vdd:g}",
                       SIGNOFF_CORNER=corner.name)
    done = subprocess.run([sys.executable, "-m", module, cell, *arguments], env=environment,
                          capture_output=True, text=True)
    (folder / "bench.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchRunError(f"{module} at {corner.name} failed: {done.stderr.strip()}")
    return [line for line in done.stdout.splitlines() if not line.startswith("*")]
