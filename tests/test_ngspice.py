import json
import subprocess
import sys
import textwrap

import numpy as np
import pytest

from gemel.characterize.ngspice import Session, SessionError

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


class EndStepSession(Session):
    """ngspice's failures on the last step, scripted: `failures` runs fail at that share of
    their end."""

    def __init__(self, share, failures=1):
        self.deck = "nokit.cir"
        self.share, self.failures = share, failures
        self.commands = []

    def command(self, text):
        self.commands.append(text)
        if text.startswith("tran") and self.failures:
            self.failures -= 1
            stop = float(text.split()[2])
            raise SessionError(f"nokit.cir: '{text}' failed: doAnalyses: TRAN:  Timestep too "
                               f"small; time = {stop * self.share:.6g}, timestep = 6.25e-24")

    def vector(self, name):
        stop = float([text for text in self.commands if text.startswith("tran")][-1].split()[2])
        return np.linspace(0.0, stop, 11) if name == "time" else np.zeros(11)


def test_a_run_that_fails_on_its_last_step_is_made_once_half_a_step_longer():
    session = EndStepSession(1.0)
    data = session.transient(5e-12, 6.64e-9, ["v(q)"])
    assert [text for text in session.commands if text.startswith("tran")] == [
        "tran 5e-12 6.64e-09", "tran 5e-12 6.6425e-09"]
    assert data["time"][-1] == pytest.approx(6.6425e-9)


def test_a_run_that_fails_before_its_end_or_twice_stops():
    with pytest.raises(SessionError, match=r"time = 3.32e-09"):
        EndStepSession(0.5).transient(5e-12, 6.64e-9, ["v(q)"])
    with pytest.raises(SessionError, match=r"tran 5e-12 6.6425e-09"):
        EndStepSession(1.0, failures=2).transient(5e-12, 6.64e-9, ["v(q)"])
