import json
from pathlib import Path

CASES = Path(__file__).parent / "characterize"
GOOD = CASES / "maj3_tt.json"
TH22 = CASES / "th22_tt.json"
DICELAT = CASES / "dicelat_tt.json"


def good():
    return json.loads(GOOD.read_text())


def th22():
    return json.loads(TH22.read_text())


def dicelat():
    return json.loads(DICELAT.read_text())


def saved(tmp_path, result, name="maj3_tt.json"):
    path = tmp_path / name
    path.write_text(json.dumps(result))
    return path
