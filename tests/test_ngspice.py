import json
import subprocess
import sys
import textwrap

import pytest

RC = """* rc step
R1 in out 1k
C1 out 0 1p
V1 in 0 pwl(0 0 1n 0 1.001n 1)
.end
"""

SESSION = textwrap.dedent("""
    import json, math, sys
    from gemel.characterize import measure
    from gemel.characterize.ngspice import Session, SessionError
    deck, folder, what = sys.argv[1:4]
    try:
        session = Session(deck, folder, *sys.argv[4:])
        if what == "rc":
            data = session.transient(5e-12, 5e-9, ["v(out)"])
            half = measure.crossing(data["time"], data["v(out)"], 0.5, True) - 1.0005e-9
            print(json.dumps({"half": half, "tau_ln2": 1e-9 * math.log(2)}))
        elif what == "vector":
            session.transient(5e-12, 5e-9, ["v(nowhere)"])
        elif what == "twice":
            Session(deck, folder)
    except SessionError as err:
        print(json.dumps({"error": str(err)}))
""")


def run(tmp_path, deck_text, what, *extra):
    deck = tmp_path / "rc.cir"
    deck.write_text(deck_text)
    done = subprocess.run([sys.executable, "-c", SESSION, str(deck), str(tmp_path), what, *extra],
                          capture_output=True, text=True, check=True)
    return json.loads(done.stdout.strip().splitlines()[-1])


def test_rc_half_time_against_hand_calculation(tmp_path):
    result = run(tmp_path, RC, "rc")
    assert result["half"] == pytest.approx(result["tau_ln2"], rel=0.01)
    assert (tmp_path / "replay.cir").read_text().startswith("* replay of the session on rc.cir")


def test_garbled_deck_fails(tmp_path):
    result = run(tmp_path, RC.replace("R1 in out 1k", "R1 in out 1k 7 junk ="), "rc")
    assert "rc.cir" in result["error"]


def test_missing_vector_fails(tmp_path):
    assert "no vector v(nowhere)" in run(tmp_path, RC, "vector")["error"]


def test_missing_library_fails(tmp_path):
    assert "cannot load libngspice_nokit.so" in run(tmp_path, RC, "rc", "libngspice_nokit.so")["error"]


def test_second_session_in_one_process_fails(tmp_path):
    assert "already holds" in run(tmp_path, RC, "twice")["error"]
