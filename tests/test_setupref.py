import pytest

from gemel import setupref


def run(stored, delay_ps):
    return {"gap_ps": 0.0, "stored": stored, "delay_ps": delay_ps, "worst": "q 0 mV off"}


def test_stores_past_the_setup_and_not_short_of_it():
    assert setupref.verdict({"far": run(True, 95.0), "past": run(True, 125.0),
                             "short": run(False, None)}) == []


def test_short_of_the_setup_a_late_store_passes_and_one_just_in_time_fails():
    late = 95.0 * (1 + setupref.PUSH_OUT) * 1.001
    on_time = 95.0 * (1 + setupref.PUSH_OUT) * 0.999
    assert setupref.verdict({"far": run(True, 95.0), "past": run(True, 125.0),
                             "short": run(True, late)}) == []
    faults = setupref.verdict({"far": run(True, 95.0), "past": run(True, 125.0),
                               "short": run(True, on_time)})
    assert faults == [f"short of the setup the latch stores in {on_time:.1f} ps, against 95.0 ps "
                      "far from it"]


@pytest.mark.parametrize("failing", ["far", "past"])
def test_a_latch_that_does_not_store_past_the_setup_fails(failing):
    figures = {"far": run(True, 95.0), "past": run(True, 125.0), "short": run(False, None)}
    figures[failing] = run(False, None)
    assert setupref.verdict(figures) == [f"{failing} of the setup the latch does not store: "
                                         "q 0 mV off"]


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert setupref.main(["gemel_dicelat_1", "--netlists", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err
