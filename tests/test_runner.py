import json
import math
import os
import subprocess
import sys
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
CASES = Path(__file__).parent / "cases" / "runner"
SOURCE = Path(runner.__file__).resolve().parents[2]


def cached(build):
    return sorted((build / "cache").rglob("*.json"))


def divider(volts):
    return Job(f"divider at {volts} V", (CASES / "divider.sp").read_text().replace("{volts}", str(volts)), (), ("half",))


def entry(build, job):
    name = runner.key(job)
    return build / "cache" / name[:2] / f"{name}.json"


def plant(build, job, data):
    path = entry(build, job)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(data)
    return path


def runs(calls):
    return len([call for call in calls if "-b" in call])


@pytest.fixture
def ngspice_calls(monkeypatch):
    runner.ngspice_version()
    calls = []

    class Counted(subprocess.Popen):
        def __init__(self, command, *args, **options):
            calls.append(command)
            super().__init__(command, *args, **options)

    monkeypatch.setattr(runner.subprocess, "Popen", Counted)
    return calls


# template and output

def test_render_refuses_a_missing_field():
    with pytest.raises(RunError, match="deck arc.sp needs .*model.*netlist"):
        runner.render("arc.sp", cell="INVx1_ASAP7_75t_L", arc="A->Y negative_unate")


def test_render_fills_every_field():
    fields = ("cell", "arc", "state", "edge", "model", "netlist", "temp", "vdd", "ramp", "sides", "copies", "power_up", "steps")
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


def test_key_follows_the_start_up_file(monkeypatch):
    first = runner.key(Job("a", DIVIDER))
    monkeypatch.setattr(runner, "spiceinit", lambda: "set ngbehavior=hs\nset num_threads=2\n")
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
        assert found.reason.startswith("ngspice exited") and not found.checked
        assert "unknown subckt" in found.log.read_text()
    assert cached(tmp_path) == []
    assert len([call for call in ngspice_calls if "-b" in call]) == 2


@pytest.mark.spice
def test_failed_check_is_not_cached(tmp_path, ngspice_calls):
    job = Job("divider", DIVIDER, (), ("half",), lambda result: "output not settled" if result["half"] < 1 else None)
    for attempt in range(2):
        found = Runner(tmp_path, 1, progress=False).run([job])[0]
        assert isinstance(found, Failure) and found.reason == "output not settled" and found.checked
        assert "half = 5.000000e-01" in found.log.read_text()
    assert cached(tmp_path) == []
    assert len([call for call in ngspice_calls if "-b" in call]) == 2


@pytest.mark.spice
def test_missing_measure_fails(tmp_path):
    found = Runner(tmp_path, 1, progress=False).run([Job("divider", DIVIDER, (), ("half", "whole"))])[0]
    assert isinstance(found, Failure) and found.reason == "measures not found: whole"
    assert cached(tmp_path) == []


@pytest.mark.spice
def test_run_all_names_the_failed_job_its_last_error_and_its_log(tmp_path):
    jobs = [Job("divider", DIVIDER, (), ("half",)), Job("broken deck", BROKEN, (), ("half",))]
    message = (r'broken deck: ngspice exited 1, last error "Error: unknown subckt: x1 b 0 nosuch" '
               r"\(deck and log in .*failed.*\.log\); 1 run")
    with pytest.raises(RunError, match=message):
        Runner(tmp_path, 2, progress=False).run_all(jobs)
    assert len(cached(tmp_path)) == 1


# ngspice's own error line, on logs kept as ngspice wrote them for decks of earlier versions

@pytest.mark.parametrize("case, line", [
    ("stalled.txt", 'doAnalyses: TRAN: Timestep too small; time = 5.0471e-14, timestep = 1.11519e-23: '
                    'trouble with node "x0.n_c_4"'),
    ("missing_include.txt", "Error: Could not find include file build/netlists/L/NOPExp33_ASAP7_75t_L.sp"),
    ("unknown_model.txt", "Error on line 4 or its substitute: q1 a b c foo"),
    ("no_operating_point.txt", "doAnalyses: Too many iterations without convergence"),
    ("truth_without_operating_point.txt", "doAnalyses: Too many iterations without convergence"),
])
def test_last_error_is_the_cause_and_not_what_follows_it(case, line):
    assert runner.last_error((CASES / case).read_text()) == line


def test_log_without_an_error_line_has_none():
    assert runner.last_error("Note: Compatibility modes selected: hs\nhalf = 5.000000e-01\n") is None


@pytest.mark.spice
def test_run_counts_new_runs_and_hits_apart(tmp_path):
    first = Runner(tmp_path, 2, progress=False)
    first.run([divider(1), divider(2)])
    assert (first.made, first.hits) == (2, 0)

    second = Runner(tmp_path, 2, progress=False)
    assert second.run([divider(1), divider(2), divider(3)]) == [{"half": 0.5}, {"half": 1.0}, {"half": 1.5}]
    assert (second.made, second.hits, second.done) == (1, 2, 3)


@pytest.mark.spice
def test_failed_run_counts_as_made(tmp_path):
    broken = Runner(tmp_path, 1, progress=False)
    broken.run([Job("broken", BROKEN, (), ("half",))])
    assert (broken.made, broken.hits) == (1, 0)


@pytest.mark.spice
def test_entry_holds_the_result_and_its_digest(tmp_path):
    job = divider(1)
    Runner(tmp_path, 1, progress=False).run([job])
    stored = json.loads(entry(tmp_path, job).read_text())
    assert stored == {"digest": runner.entry_digest(runner.key(job), {"half": 0.5}), "result": {"half": 0.5}}


# entries that are not taken

@pytest.mark.spice
@pytest.mark.parametrize("case, reason", [
    ("cut.json", "does not parse"),
    ("empty.json", "is empty"),
    ("utf16.json", "cannot be read as text"),
    ("list.json", "is not a JSON object"),
    ("old_format.json", "has no digest or no result"),
    ("extra_key.json", "holds more than a digest and a result"),
    ("text_value.json", "holds a value that is not a finite number"),
])
def test_garbled_entry_is_named_removed_and_run_again(tmp_path, capsys, ngspice_calls, case, reason):
    job = divider(1)
    path = plant(tmp_path, job, (CASES / case).read_bytes())
    assert Runner(tmp_path, 1, progress=False).run([job]) == [{"half": 0.5}]
    assert f"cache entry {path} {reason}" in capsys.readouterr().err
    assert runs(ngspice_calls) == 1

    assert Runner(tmp_path, 1, progress=False).run([job]) == [{"half": 0.5}]
    assert capsys.readouterr().err == ""
    assert runs(ngspice_calls) == 1


@pytest.mark.spice
@pytest.mark.parametrize("edit", [lambda value: 2 * value, lambda value: math.nextafter(value, 1.0)],
                         ids=["doubled", "last digit"])
def test_edited_value_fails_the_digest(tmp_path, capsys, ngspice_calls, edit):
    job = divider(1)
    Runner(tmp_path, 1, progress=False).run([job])
    path = entry(tmp_path, job)
    stored = json.loads(path.read_text())
    stored["result"]["half"] = edit(stored["result"]["half"])
    path.write_text(json.dumps(stored))

    assert Runner(tmp_path, 1, progress=False).run([job]) == [{"half": 0.5}]
    assert f"cache entry {path} does not match its digest" in capsys.readouterr().err
    assert runs(ngspice_calls) == 2


@pytest.mark.spice
def test_entry_laid_out_anew_is_still_taken(tmp_path, capsys, ngspice_calls):
    job = divider(1)
    Runner(tmp_path, 1, progress=False).run([job])
    path = entry(tmp_path, job)
    stored = json.loads(path.read_text())
    path.write_text(json.dumps({"result": stored["result"], "digest": stored["digest"]}, indent=4))

    assert Runner(tmp_path, 1, progress=False).run([job]) == [{"half": 0.5}]
    assert capsys.readouterr().err == ""
    assert runs(ngspice_calls) == 1


@pytest.mark.spice
def test_entry_of_another_job_fails_the_digest(tmp_path, capsys, ngspice_calls):
    one, other = divider(1), divider(3)
    Runner(tmp_path, 1, progress=False).run([one])
    path = plant(tmp_path, other, entry(tmp_path, one).read_bytes())

    assert Runner(tmp_path, 1, progress=False).run([other]) == [{"half": 1.5}]
    assert f"cache entry {path} does not match its digest" in capsys.readouterr().err
    assert runs(ngspice_calls) == 2


@pytest.mark.spice
def test_entry_lacking_a_measure_is_run_again(tmp_path, capsys, ngspice_calls):
    Runner(tmp_path, 1, progress=False).run([divider(1)])
    wider = divider(1)
    wider.expect = ("half", "whole")
    path = entry(tmp_path, wider)

    found = Runner(tmp_path, 1, progress=False).run([wider])[0]
    assert f"cache entry {path} lacks measures whole" in capsys.readouterr().err
    assert isinstance(found, Failure) and found.reason == "measures not found: whole"
    assert cached(tmp_path) == []
    assert runs(ngspice_calls) == 2


def near_half(result):
    return None if abs(result["half"] - 0.5) < 0.01 else f"half is {result['half']:g}, not 0.5"


@pytest.mark.spice
@pytest.mark.parametrize("stored, taken", [(0.9, False), (0.511, False), (0.509, True)])
def test_entry_failing_the_check_is_run_again(tmp_path, capsys, ngspice_calls, stored, taken):
    job = divider(1)
    job.check = near_half
    name = runner.key(job)
    path = plant(tmp_path, job, json.dumps({"digest": runner.entry_digest(name, {"half": stored}),
                                            "result": {"half": stored}}).encode())

    assert Runner(tmp_path, 1, progress=False).run([job]) == [{"half": stored if taken else 0.5}]
    err = capsys.readouterr().err
    if taken:
        assert err == "" and runs(ngspice_calls) == 0
    else:
        assert f"cache entry {path} fails the check of divider at 1 V (half is {stored:g}, not 0.5)" in err
        assert runs(ngspice_calls) == 1


# run folders

def test_each_runner_has_run_folders_of_its_own(tmp_path):
    first, second = Runner(tmp_path, 2, progress=False), Runner(tmp_path, 2, progress=False)
    assert first.runs != second.runs
    for each in (first, second):
        assert each.runs.parent == tmp_path / "runs" and each.runs.name.startswith(f"{os.getpid()}-")
        assert sorted(folder.name for folder in each.runs.iterdir()) == ["w0", "w1"]


@pytest.mark.spice
def test_old_run_folder_is_left_alone(tmp_path):
    old = tmp_path / "runs" / "w0"
    old.mkdir(parents=True)
    (old / "deck.sp").write_text("* an older layout\n")
    assert Runner(tmp_path, 1, progress=False).run([divider(1)]) == [{"half": 0.5}]
    assert (old / "deck.sp").read_text() == "* an older layout\n"


CHILD = """
import json, sys
from shallowsupply.spice.runner import Failure, Job, Runner

build, template, first = sys.argv[1], open(sys.argv[2]).read(), int(sys.argv[3])
jobs = [Job(f"divider at {volts} V", template.replace("{volts}", str(volts)), (), ("half",))
        for volts in range(first, first + 12)]
runs = Runner(build, 3, progress=False)
print("ready", flush=True)
sys.stdin.readline()
results = runs.run(jobs)
print(json.dumps([result.reason if isinstance(result, Failure) else result["half"] for result in results]))
"""


@pytest.mark.spice
def test_two_processes_on_one_build_folder(tmp_path, ngspice_calls):
    environment = dict(os.environ, PYTHONPATH=str(SOURCE))
    firsts = (1, 101)
    children = [subprocess.Popen([sys.executable, "-c", CHILD, str(tmp_path), str(CASES / "divider.sp"), str(first)],
                                 stdin=subprocess.PIPE, stdout=subprocess.PIPE, text=True, env=environment)
                for first in firsts]

    # both are held until both have made their runners, so that their runs overlap
    for child in children:
        assert child.stdout.readline() == "ready\n"
    for child in children:
        child.stdin.write("go\n")
        child.stdin.flush()
    for child, first in zip(children, firsts):
        output, _ = child.communicate()
        assert child.returncode == 0
        assert json.loads(output) == [volts / 2 for volts in range(first, first + 12)]

    again = Runner(tmp_path, 3, progress=False).run([divider(volts) for first in firsts for volts in range(first, first + 12)])
    assert again == [{"half": volts / 2} for first in firsts for volts in range(first, first + 12)]
    assert runs(ngspice_calls) == 0
