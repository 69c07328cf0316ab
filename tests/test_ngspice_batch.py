import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngspice_batch  # noqa: E402


class DeckError(Exception):
    pass


def deck(message):
    return f"* one line of output\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho {message}\n.endc\n.end\n"


def test_clean_run_keeps_deck_and_log(tmp_path):
    log = ngspice_batch.run(deck("figure 1.5"), tmp_path, "stub", DeckError, ("fatal",))
    assert "figure 1.5" in log
    assert (tmp_path / "stub.sp").read_text() == deck("figure 1.5")
    assert (tmp_path / "stub.log").read_text() == log


def test_failure_phrase_raises_the_bench_error(tmp_path):
    with pytest.raises(DeckError, match="stub: timestep too small"):
        ngspice_batch.run(deck("timestep too small"), tmp_path, "stub", DeckError, ("fatal", "timestep too small"))


def test_error_lines_only_where_asked(tmp_path):
    with pytest.raises(DeckError, match="Error here"):
        ngspice_batch.run(deck("Error here"), tmp_path, "stub", DeckError, ())
    log = ngspice_batch.run(deck("Error here"), tmp_path, "stub", DeckError, (), error_lines=False)
    assert "Error here" in log


def test_nonzero_exit_raises(tmp_path):
    with pytest.raises(DeckError, match="exited with"):
        ngspice_batch.run("* bad\n.control\nsource no_such_deck.sp\nquit 3\n.endc\n.end\n",
                          tmp_path, "stub", DeckError, ())
