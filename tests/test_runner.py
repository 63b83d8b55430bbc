import subprocess
from pathlib import Path

import pytest

from shallowsupply.spice import runner
from shallowsupply.spice.runner import Failure, Job, Runner, RunError

DIVIDER = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
print half
.endc
.end
"""

BROKEN = DIVIDER.replace("r2 b 0 1k", "x1 b 0 nosuch")


def cached(build):
    return sorted((build / "cache").rglob("*.json"))


@pytest.fixture
def ngspice_calls(monkeypatch):
    runner.ngspice_version()
    calls = []
    real = subprocess.run

    def counted(command, *args, **options):
        calls.append(command)
        return real(command, *args, **options)

    monkeypatch.setattr(runner.subprocess, "run", counted)
    return calls


# template and output

def test_render_refuses_a_missing_field():
    with pytest.raises(RunError, match="deck arc.sp needs .*model.*netlist"):
        runner.render("arc.sp", cell="INVx1_ASAP7_75t_L", arc="A->Y negative_unate")


def test_render_fills_every_field():
    fields = ("cell", "arc", "state", "edge", "model", "netlist", "temp", "vdd", "ramp", "sides", "copies", "steps")
    text = runner.render("arc.sp", **{name: f"<{name}>" for name in fields})
    assert "{" not in text and "<netlist>" in text


def test_parse_reads_name_value_lines():
    text = """
d_0_0               =  2.818851e-11 targ=  5.068851e-11 trig=  2.250000e-11
half = 5.000000e-01
Q_RISE = -1.5E-16
count = 3
d_0_1               =  failed
v(b) = 5.000000e-01
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
"""
    assert runner.parse(text) == {"d_0_0": 2.818851e-11, "half": 0.5, "q_rise": -1.5e-16, "count": 3.0}


@pytest.mark.spice
def test_key_follows_the_deck_and_the_inputs(tmp_path):
    card = tmp_path / "card.pm"
    card.write_text("* first\n")
    first = runner.key(Job("a", DIVIDER, (card,)))
    assert runner.key(Job("b", DIVIDER, (card,))) == first
    assert runner.key(Job("a", DIVIDER + "* changed\n", (card,))) != first
    assert runner.key(Job("a", DIVIDER)) != first


@pytest.mark.spice
def test_key_follows_a_rewritten_input(tmp_path):
    card = tmp_path / "card.pm"
    card.write_text("* first\n")
    first = runner.key(Job("a", DIVIDER, (card,)))
    card.write_text("* second\n")
    assert runner.key(Job("a", DIVIDER, (card,))) != first


@pytest.mark.spice
def test_key_does_not_follow_where_the_inputs_lie(tmp_path):
    decks = []
    for folder in ("one", "two/deeper"):
        card = tmp_path / folder / "card.pm"
        card.parent.mkdir(parents=True)
        card.write_text("* first\n")
        decks.append(Job("a", f".include {card}\n" + DIVIDER, (card,)))
    assert runner.key(decks[0]) == runner.key(decks[1])
    Path(decks[1].inputs[0]).write_text("* second\n")
    assert runner.key(decks[0]) != runner.key(decks[1])


@pytest.mark.spice
def test_key_keeps_an_input_whose_path_extends_another(tmp_path):
    short, long = tmp_path / "card", tmp_path / "card.pm"
    short.write_text("* short\n")
    long.write_text("* long\n")
    one = Job("a", f".include {long}\n.include {short}\n" + DIVIDER, (short, long))
    other = Job("a", f".include {short}\n.include {long}\n" + DIVIDER, (short, long))
    assert runner.key(one) != runner.key(other)


# runs and cache

@pytest.mark.spice
def test_passing_run_is_cached_and_read_back(tmp_path, ngspice_calls):
    job = Job("divider", DIVIDER, (), ("half",))
    assert Runner(tmp_path, 1, progress=False).run([job]) == [{"half": 0.5}]
    assert len(cached(tmp_path)) == 1
    assert not list((tmp_path / "cache").rglob("*.part"))

    again = Runner(tmp_path, 1, progress=False).run([job])
    assert again == [{"half": 0.5}]
    assert len([call for call in ngspice_calls if "-b" in call]) == 1


@pytest.mark.spice
def test_ngspice_error_keeps_the_log_and_caches_nothing(tmp_path, ngspice_calls):
    job = Job("broken", BROKEN, (), ("half",))
    for attempt in range(2):
        found = Runner(tmp_path, 1, progress=False).run([job])[0]
        assert isinstance(found, Failure)
        assert found.reason.startswith("ngspice exited")
        assert "unknown subckt" in found.log.read_text()
    assert cached(tmp_path) == []
    assert len([call for call in ngspice_calls if "-b" in call]) == 2


@pytest.mark.spice
def test_failed_check_is_not_cached(tmp_path, ngspice_calls):
    job = Job("divider", DIVIDER, (), ("half",), lambda result: "output not settled" if result["half"] < 1 else None)
    for attempt in range(2):
        found = Runner(tmp_path, 1, progress=False).run([job])[0]
        assert isinstance(found, Failure) and found.reason == "output not settled"
        assert "half = 5.000000e-01" in found.log.read_text()
    assert cached(tmp_path) == []
    assert len([call for call in ngspice_calls if "-b" in call]) == 2


@pytest.mark.spice
def test_missing_measure_fails(tmp_path):
    found = Runner(tmp_path, 1, progress=False).run([Job("divider", DIVIDER, (), ("half", "whole"))])[0]
    assert isinstance(found, Failure) and found.reason == "measures not found: whole"
    assert cached(tmp_path) == []


@pytest.mark.spice
def test_run_all_names_the_failed_job_and_its_log(tmp_path):
    jobs = [Job("divider", DIVIDER, (), ("half",)), Job("broken deck", BROKEN, (), ("half",))]
    with pytest.raises(RunError, match=r"broken deck: ngspice exited 1 \(deck and log in .*failed.*\.log\); 1 run"):
        Runner(tmp_path, 2, progress=False).run_all(jobs)
    assert len(cached(tmp_path)) == 1
