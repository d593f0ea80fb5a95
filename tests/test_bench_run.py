"""The command benches' shared runner: signoff's variables and one ngspice run."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import bench_run  # noqa: E402


def test_environment_gives_the_value(monkeypatch):
    monkeypatch.setenv("LAWTUNE_TEST_VARIABLE", "/some/folder")
    assert bench_run.environment("cal", "LAWTUNE_TEST_VARIABLE") == "/some/folder"


@pytest.mark.parametrize("value", [None, ""])
def test_environment_missing_or_empty_fails_naming_bench_and_variable(monkeypatch, value):
    if value is None:
        monkeypatch.delenv("LAWTUNE_TEST_VARIABLE", raising=False)
    else:
        monkeypatch.setenv("LAWTUNE_TEST_VARIABLE", value)
    with pytest.raises(SystemExit, match="model bench: LAWTUNE_TEST_VARIABLE is not set"):
        bench_run.environment("model bench", "LAWTUNE_TEST_VARIABLE")


def test_ngspice_runs_the_deck_in_its_folder_and_returns_the_log(tmp_path):
    # a 1 V source across 1 kohm and 3 kohm: the divider gives 0.75 V
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    log = bench_run.ngspice("cal", str(tmp_path), "divider", deck)
    assert (tmp_path / "divider.sp").read_text() == deck
    assert (tmp_path / "divider.log").read_text() == log
    value = float(log.split("vb = ")[1].split()[0])
    assert value == pytest.approx(0.75, rel=1e-6)


def test_ngspice_failure_names_bench_and_log(tmp_path):
    deck = "* missing include\n.include nokit_models_that_do_not_exist.spice\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
    with pytest.raises(SystemExit, match=r"cal: ngspice failed \(1\), see .*broken\.log"):
        bench_run.ngspice("cal", str(tmp_path), "broken", deck)


def test_without_faults_keeps_benches_and_rows():
    config = ('[[bench]]\nname = "cal"\n\n[[spec]]\nname = "q"\n\n'
              '# a fault\n[[fault]]\npatch = "a.patch"\n\n# another\n[[fault]]\npatch = "b.patch"\n')
    kept = bench_run.without_faults(config)
    assert "[[fault]]" not in kept and "a.patch" not in kept
    assert '[[bench]]\nname = "cal"' in kept and '[[spec]]\nname = "q"' in kept


def test_without_faults_refuses_a_configuration_without_faults():
    with pytest.raises(ValueError):
        bench_run.without_faults('[[bench]]\nname = "cal"\n')
