import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import cost  # noqa: E402

LOG = """\
Total iterations = 63300
Transient iterations = 63210
Transient timepoints = 11376
Accepted timepoints = 11376
Rejected timepoints = 4752
Total analysis time (seconds) = 75.2
Transient analysis time = 73.3
Transient load time = 44.7
Transient factor time = 16.9
"""


def test_usage_reads_the_transient_figures():
    found = cost.usage("Circuit Equations = 900\n" + LOG)
    assert found["iterations"] == 63210
    assert found["accepted"] == 11376
    assert found["rejected"] == 4752
    assert found["seconds"] == pytest.approx(73.3)


def test_per_clock_divides_by_the_clocks():
    figures = cost.per_clock(cost.usage(LOG), 18)
    assert figures["newton_per_clock"] == pytest.approx(3511.7, abs=0.1)
    assert figures["accepted_per_clock"] == pytest.approx(632.0)
    assert figures["rejected_per_clock"] == pytest.approx(264.0)
    assert figures["ms_per_iteration"] == pytest.approx(1.1596, abs=1e-4)
    assert figures["load_pct"] == pytest.approx(61.0, abs=0.1)


def test_usage_takes_the_last_report():
    found = cost.usage(LOG.replace("63210", "10") + LOG)
    assert found["iterations"] == 63210


def test_a_log_without_rusage_fails():
    with pytest.raises(ValueError):
        cost.usage("Note: Simulation executed from .control section\n")


def test_a_garbled_figure_fails():
    with pytest.raises(ValueError):
        cost.usage(LOG.replace("Accepted timepoints = 11376", "Accepted timepoints = many"))


def test_a_log_without_iterations_fails():
    with pytest.raises(ValueError):
        cost.usage(LOG.replace("Transient iterations = 63210", "Transient iterations = 0"))


def test_no_clocks_fails():
    with pytest.raises(ValueError):
        cost.per_clock(cost.usage(LOG), 0)
