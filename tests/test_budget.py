import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("budget", Path(__file__).parent.parent / "budget" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)


def test_signal_power_of_a_minus_1_dbfs_tone():
    # 0.8 V peak at full scale, -1 dB: 0.713 V peak, 0.254 V^2
    assert budget.signal_power() == pytest.approx(0.2542, rel=1e-3)


def test_quantization_is_lsb_squared_over_twelve():
    assert budget.quantization() == pytest.approx(1.85e-3**2 / 12)


def test_sndr_adds_every_source():
    rows = budget.table()
    assert budget.sndr_db(rows) == pytest.approx(53.6, abs=0.1)
    doubled = [(name, 2 * power) for name, power in rows]
    assert budget.sndr_db(doubled) == pytest.approx(budget.sndr_db(rows) - 3.01, abs=0.01)


def test_budget_meets_the_sndr_row():
    assert budget.main() == 0
