import subprocess
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[1]


class ProvenanceError(Exception):
    pass


def commit():
    """The short hash of HEAD, marked when the work tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=PROJECT_ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=PROJECT_ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise ProvenanceError(f"cannot read the commit: {err}") from None
    return head + (" with uncommitted changes" if dirty else "")
