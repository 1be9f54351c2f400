# Bias study: seeds and headroom

import pytest

from study.bias import headroom, mismatch, simulate


def fake_runs(monkeypatch, swings):
    """Answer the three runs of the seed check with the given swings, in order."""
    def parallel(function, jobs):
        assert [job[3] for job in jobs] == [1, 1, 2]
        return [(*job[:4], swing) for job, swing in zip(jobs, swings)]
    monkeypatch.setattr(simulate, "parallel", parallel)


def test_seed_check_passes_when_repeat_agrees_and_seeds_differ(monkeypatch):
    fake_runs(monkeypatch, [0.3087, 0.3087, 0.3075])
    assert mismatch.reproducible() == (0.3087, 0.3087, 0.3075)


@pytest.mark.parametrize("swings", [[0.3087, 0.30871, 0.3075], [0.30871, 0.3087, 0.3075]])
def test_seed_check_fails_when_repeat_differs(monkeypatch, swings):
    fake_runs(monkeypatch, swings)
    with pytest.raises(simulate.SimulationError, match="not reproducible"):
        mismatch.reproducible()


def test_seed_check_fails_when_seeds_agree(monkeypatch):
    fake_runs(monkeypatch, [0.3087, 0.3087, 0.3087])
    with pytest.raises(simulate.SimulationError, match="same draw"):
        mismatch.reproducible()


def test_seed_check_refuses_one_seed_twice():
    with pytest.raises(simulate.SimulationError, match="two different seeds"):
        mismatch.reproducible(seeds=(3, 3))


def test_seed_goes_under_the_title_line():
    assert simulate.seeded("* title\n.temp 25\n", 7).splitlines()[:2] == ["* title", ".option seed=7"]
    with pytest.raises(simulate.SimulationError):
        simulate.seeded(".temp 25\n", 7)


LINES = {"mar": "1e-6 0.20 0.15 0.25", "map": "1e-6 0.21 0.15 0.25", "msb3": "1e-8 0.6 0.1 0.1",
         "mat": "2e-6 0.6 0.3 0.5", "mlr": "-1e-6 -0.4 -0.2 -0.4", "mlp": "-1e-6 -0.4 -0.2 -0.4"}


def test_headroom_parse_reads_every_device():
    found = headroom.parse("\n".join(f"device {name} {values}" for name, values in LINES.items()))
    assert found["mlp"]["vds"] == pytest.approx(0.4)
    assert found["msb3"]["ids"] == pytest.approx(1e-8)


def test_headroom_parse_fails_on_a_missing_device():
    with pytest.raises(simulate.SimulationError, match="mat"):
        headroom.parse("\n".join(f"device {name} {values}" for name, values in LINES.items() if name != "mat"))


def test_headroom_parse_fails_on_a_garbled_line():
    with pytest.raises(simulate.SimulationError, match="garbled"):
        headroom.parse("device mar 1e-6 0.2\n")


@pytest.mark.parametrize("first, second", [("mar", "map"), ("map", "mar")])
def test_headroom_takes_the_lesser_margin_of_the_pair(first, second):
    found = headroom.parse("\n".join(f"device {name} {values}" for name, values in LINES.items()))
    found[first]["vds"], found[second]["vds"] = 0.14, 0.20
    assert headroom.summary(found)["margin"] == pytest.approx(-0.01)


def test_headroom_share_of_the_boost():
    found = headroom.parse("\n".join(f"device {name} {values}" for name, values in LINES.items()))
    assert headroom.summary(found)["share"] == pytest.approx(0.005)
